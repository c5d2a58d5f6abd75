# Solver, step and run length of the whole-circuit benches

Seen: in every whole-circuit transient the accepted time points equal the
run's length over its largest step (20010 points for 40 ns at 2 ps), so the
error control never asks for a smaller step. The CPU time follows the step
count and the Newton iterations per step (about 3.5, at about 1 ms each with
2272 equations).

## Settings compared

Each setting ran the spurs bench at 9.2 and 4.5 GHz and the stress bench at
3.3 V (6.0 GHz, code 4/4, and the high9.2_i0q0 setting) at the three
sign-off corners, on the re-centred filter, with `signoff sim
signoff/ennfrac.toml spurs|stress --corner tt,ss_cold,ff_hot`, six to eight
runs sharing the 8-core machine. The reference is gear, reltol 1e-4, the
sparse solver, 2 ps and 40 ns (spurs) or 100 ns (stress).

| setting | effect on figures | effect on CPU |
|---|---|---|
| reltol 1e-3 (2 ps) | within 0.004 dB | 9 to 12 % fewer iterations |
| KLU in place of the sparse solver | equal to every printed digit | about 10 % less time an iteration |
| trap in place of gear (3 ps) | within 0.3 dB | same iterations, no gain |
| 36 steps an input period in spurs (6.2 ps at 4.5 GHz) | fin and image at 4.5 GHz move up to 0.81 dB | half the steps at 4.5 GHz |
| couplings under 1 fF grounded, not 0.3 fF | trim codes change at tt and ff_hot, image at tt -47.3 to -44.6 dBc | none measurable |
| noopiter in the trim search | AC results equal to the last digit | 26 % fewer iterations |

The direct Newton attempt at the whole circuit's operating point fails in
every trim search (raising itl1 to 1000 did not help), and dynamic gmin
stepping finds the point, so noopiter only skips the failing attempt.
Source stepping took more iterations.

## Chosen

Gear, reltol 1e-3 and KLU for every whole-circuit bench (`benches/whole.toml`;
the noise bench of the datasheet goes back to the sparse solver, since KLU
breaks .noise, and the model's front run keeps the sparse solver and reltol
1e-4, because its operating point, with the quads held balanced, failed under
KLU and reltol 1e-3 in sample 2 at tt and ff_hot). Spectra (spurs,
neighbours, ripple, agree, the model's loop runs) take a 3 ps largest step. A
power-up (startup, stress, function) reads only the ratio, lock time and
device voltages, and takes 24 steps an input period: 9.3 ps at 4.5 GHz,
6.9 ps at 6.0 GHz, 4.5 ps at 9.2 GHz (table at the end).

Runs from the operating point end 16 ns (three self-heating time constants)
plus the 48-period window after it, at most at 40 ns: 32 ns at 9.2 GHz. The
spurs waveforms of the b7d3ac4 sign-off cut at 32 ns gave every figure at
9.2 GHz (three corners, six samples) within 0.07 dB of the 40 ns ones.

The comparison of the chosen setting against the reference (`before` /
`after`, dBc, dBm, %, V and CPU seconds of the run, trim search included; the
CPU seconds are ngspice's analysis time, taken with six to eight runs on the
8 cores):

| run | fin/3 | fin | image | pout | ratio error | CPU s |
|---|---|---|---|---|---|---|
| tt, 9.2 GHz | -42.27 / -42.26 | -45.54 / -45.54 | -47.42 / -47.32 | -14.06 / -14.08 | 2.0e-5 / 2.7e-5 | 113 / 55 |
| ss_cold, 9.2 GHz | -38.83 / -38.86 | -41.79 / -41.83 | -30.31 / -30.14 | -14.13 / -14.14 | 2.9e-5 / 1.8e-4 | 99 / 63 |
| ff_hot, 9.2 GHz | -47.77 / -47.70 | -45.79 / -45.86 | -29.91 / -30.06 | -14.56 / -14.59 | 1.8e-5 / 8.8e-5 | 86 / 41 |
| tt, 4.5 GHz | -51.41 / -51.38 | -48.34 / -48.38 | -32.24 / -32.24 | -13.69 / -13.69 | 4.3e-5 / 3.2e-5 | 102 / 59 |
| ss_cold, 4.5 GHz | -47.17 / -47.39 | -47.67 / -47.51 | -32.21 / -32.15 | -13.67 / -13.67 | 6.8e-5 / 6.3e-5 | 93 / 60 |
| ff_hot, 4.5 GHz | -51.76 / -51.78 | -43.74 / -43.84 | -38.75 / -38.74 | -14.52 / -14.52 | 6.8e-5 / 8.1e-5 | 77 / 43 |

The largest change is 0.23 dB (fin/3 at ss_cold, 4.5 GHz, 47 dB under the
carrier), and every ratio error stays under 0.001 %. The FFT floor rises
from -102 to -117 dBc to -99 to -108 dBc, still 50 dB or more under every
tone that a row reads.

| stress run (3.3 V) | largest Vce | largest lv voltage | CPU s |
|---|---|---|---|
| tt, 6.0 GHz | 1.2644 / 1.2650 | 1.1775 / 1.1773 | 152 / 54 |
| ss_cold, 6.0 GHz | 1.3738 / 1.3748 | 1.0615 / 1.0613 | 166 / 63 |
| ff_hot, 6.0 GHz | 1.1601 / 1.1606 | 1.2927 / 1.2925 | 154 / 51 |
| tt, 9.2 GHz, code 0/0 | 1.2692 / 1.2695 | 1.1792 / 1.1785 | 161 / 92 |
| ss_cold, 9.2 GHz, code 0/0 | 1.3783 / 1.3789 | 1.0628 / 1.0621 | 170 / 104 |
| ff_hot, 9.2 GHz, code 0/0 | 1.1646 / 1.1650 | 1.2946 / 1.2941 | 164 / 87 |

These stress runs took 36 steps an input period, and every figure moved 1.0
mV or less; the 24 steps chosen at the end move them 2.0 mV at most (last
section). Stress also ends at 80 ns in
place of 100: its largest Vce comes at the end of the supply ramp (49.8 ns,
input pair, ss_cold), and the run still holds 30 ns of locked operation.

## Power-up length

Lock (the settle test) comes 34.8 to 40.8 ns after the ramp starts, so a
run of 80 ns was tried for startup. It failed: ratio errors of 0.05 to
3.5 % at 80 ns (tt, ss_cold, ff_hot; low4.5_i0q7 and high9.2_i7q7). The
window then opened at 48 ns, before the 50 ns ramp ends, and the delays
still settle after lock. Cutting the 24 startup waveforms of the b7d3ac4
sign-off (100 ns, 2 ps) at earlier times gave, at worst over the 12 runs of
each point:

| point | run ends at | window opens at | worst ratio error |
|---|---|---|---|
| 4.5 GHz | 80 ns | 48.0 ns | 3.0 % |
| 4.5 GHz | 88 ns | 56.0 ns | 0.0066 % |
| 4.5 GHz | 96 ns | 64.0 ns | 0.0026 % |
| 4.5 GHz | 100 ns | 68.0 ns | 0.0019 % |
| 9.2 GHz | 64 ns | 48.3 ns | 0.094 % |
| 9.2 GHz | 74 ns | 58.3 ns | 0.0089 % |
| 9.2 GHz | 82 ns | 66.3 ns | 0.0022 % |
| 9.2 GHz | 86 ns | 70.3 ns | 0.0012 % |
| 9.2 GHz | 100 ns | 84.3 ns | 0.00043 % |

The window of a power-up now opens at 68 ns, 18 ns after the ramp, as it
did at 4.5 GHz in the 100 ns runs: startup ends at 100 ns at 4.5 GHz and 84
ns at 9.2 GHz, function (6.0 GHz) at 92 ns with its supply current taken
from 72 to 92 ns. The settle test is unchanged. The ripple bench, which runs
from the operating point, ends 16 ns after its 16 ns window opens, at 32 ns
in place of 44: its sidebands moved 0.02 dB or less at the three corners
(-47.44, -46.33, -47.03 dBc before; -47.45, -46.33, -47.04 dBc after). A
stress run of 70 ns was tried and left out: its largest lv voltage fell by up
to 1.6 mV, because those peaks come during locked operation.

## Power-up step

Power-ups were run at 36 and at 24 steps an input period, against the 2 ps
runs (startup of the b7d3ac4 sign-off, whose startup runs have no trim, and
stress and function of the reference above). Startup at the three corners,
settings low4.5_i0q7, low4.5_i7q7, high9.2_i7q7 and high9.2_i0q7 (ratio error
in %, lock in ns, CPU s):

| corner, setting | 2 ps | 36 an input period | 24 an input period |
|---|---|---|---|
| tt, low4.5_i0q7 | 0.00041, 37.72 | 0.00077, 38.16, 49 s | 0.00103, 37.94, 37 s |
| tt, low4.5_i7q7 | 0.00063, 37.72 | 0.00070, 38.16, 50 s | 0.00092, 37.94, 35 s |
| tt, high9.2_i7q7 | 0.00017, 38.37 | 0.00108, 37.83, 80 s | 0.00137, 38.05, 58 s |
| tt, high9.2_i0q7 | 0.00009, 38.37 | 0.00068, 38.37, 81 s | 0.00097, 38.05, 60 s |
| ss_cold, low4.5_i0q7 | 0.00186, 40.84 | 0.00273, 40.84, 59 s | 0.00253, 40.84, 42 s |
| ss_cold, low4.5_i7q7 | 0.00181, 40.84 | 0.00263, 40.84, 56 s | 0.00321, 40.84, 43 s |
| ss_cold, high9.2_i7q7 | 0.00043, 40.23 | 0.00104, 40.23, 90 s | 0.00110, 40.23, 68 s |
| ss_cold, high9.2_i0q7 | 0.00032, 40.23 | 0.00101, 40.23, 95 s | 0.00121, 40.23, 67 s |
| ff_hot, low4.5_i0q7 | 0.00005, 34.82 | 0.00044, 35.71, 47 s | 0.00041, 35.04, 37 s |
| ff_hot, low4.5_i7q7 | 0.00016, 34.82 | 0.00025, 35.49, 46 s | 0.00015, 35.04, 35 s |
| ff_hot, high9.2_i7q7 | 0.00002, 35.98 | 0.00022, 35.87, 83 s | 0.00030, 36.09, 56 s |
| ff_hot, high9.2_i0q7 | 0.00001, 36.19 | 0.00024, 36.08, 88 s | 0.00031, 35.98, 55 s |

Every ratio error stays at 0.0033 % or less, under the 0.01 % row, and lock
moves 0.9 ns at most. At 24 an input period the stress figures move 2.0 mV
at most from the 2 ps runs (largest Vce 1.2657, 1.3758, 1.1613 V at 6.0 GHz
and 1.2706, 1.3799, 1.1655 V at 9.2 GHz, code 0/0, for tt, ss_cold and
ff_hot; largest lv voltage within 0.8 mV), and function reads ratio errors of
0.0010, 0.0019 and 0.0002 % and supply currents of 27.911, 26.230 and 29.265
mA (27.906, 26.227 and 29.262 mA at 2 ps). The step was set at 24.
