# Input-power window, -10 to +2 dBm

The division must hold from -10 to +2 dBm available at the band edges after
trim. The level is a numeric condition of a row, `pin_dbm`, which the spurs
and stress benches read from `$SIGNOFF_PIN_DBM` (-4 dBm where it is unset)
and turn into the peak EMF of the 50 ohm source, 2 sqrt(2 x 50 ohm x P):
0.200 V at -10 dBm, 0.399 V at -4 dBm and 0.796 V at +2 dBm. A level that is
not a finite number stops the bench with its reason before any simulation.

Every run below is the whole circuit with the extracted enf_ppf and
enf_gilbert (couplings under 0.3 fF grounded) and the other blocks as
schematics. The circuit is spice/ as at commit ad0825e, before the fin/3
selector and the power-down circuits were added.

## 1. Window runs, outside CI

The spurs bench ran once at each corner, level and band edge from commit
0849068, one run at a time per folder and two at once:

```
SIGNOFF_PIN_DBM=LEVEL signoff sim signoff/ennfrac.toml spurs --corner CORNER \
    --at point=POINT --samples 0 --out /tmp/window_spurs_CORNER_POINT_LEVEL -j 1
```

The rows had not been written yet, so the level came from the environment.
The figures are listed below (codes CI/CQ from the AC trim search; CPU is
the ngspice time of the trim search and the transient together).

| corner | point | dBm | ratio error (%) | fin/3 (dBc) | fin (dBc) | 4/3 fin (dBc) | pout (dBm) | code | lock (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | low4.5 | -10 | 3.06e-05 | -56.2 | -46.9 | -34.1 | -14.13 | 4/4 | 1.05 | 76 |
| tt | low4.5 | +2 | 0.000114 | -45.7 | -50.7 | -29.5 | -13.68 | 4/4 | 1.05 | 84 |
| tt | high9.2 | -10 | 0.000111 | -41.6 | -42.6 | -40.1 | -14.73 | 4/4 | 1.09 | 59 |
| tt | high9.2 | +2 | 0.000102 | -43.3 | -49.4 | -47.0 | -14.18 | 4/4 | 0.77 | 65 |
| ss_cold | low4.5 | -10 | 6.95e-05 | -54.2 | -50.0 | -32.4 | -13.81 | 3/2 | 1.28 | 86 |
| ss_cold | low4.5 | +2 | 0.000112 | -44.6 | -45.3 | -33.7 | -13.66 | 3/2 | 0.84 | 99 |
| ss_cold | high9.2 | -10 | 0.000145 | -38.3 | -40.5 | -31.6 | -14.43 | 2/3 | 0.88 | 68 |
| ss_cold | high9.2 | +2 | 0.000121 | -39.8 | -45.0 | -33.0 | -14.25 | 2/3 | 0.88 | 79 |
| ff_hot | low4.5 | -10 | 1.16e-05 | -44.5 | -42.0 | -27.0 | -15.47 | 7/4 | 1.26 | 66 |
| ff_hot | low4.5 | +2 | 0.000117 | -46.1 | -47.2 | -30.1 | -14.44 | 7/4 | 1.49 | 71 |
| ff_hot | high9.2 | -10 | 8.5e-05 | -47.0 | -41.7 | -28.2 | -15.83 | 7/4 | 0.97 | 60 |
| ff_hot | high9.2 | +2 | 0.000109 | -50.2 | -48.2 | -29.0 | -14.62 | 7/4 | 0.98 | 64 |

Every run divides, with the ratio error at least 69 times under the
0.01 % limit, and every spur and output power figure also meets the
specification's limits at both levels. The worst 4/3 fin image of the
window is -27.0 dBc (ff_hot, 4.5 GHz, -10 dBm). The output power moves by
at most 1.2 dB over the 12 dB of input range, because enf_s2d limits.

## 2. Rows

Each window row runs at one corner, with its reason in the row. The ratio
errors above all lie between 1e-5 and 1.5e-4 %, near the floor of the
measurement, so they rank the corners only weakly. Each row takes the
corner whose ratio error was worst, except at -10 dBm and 4.5 GHz, where
ff_hot has the least level margin (section 5). The worst corners differ
between the band edges, so each level has a row per point.

| row | point | dBm | corner | ratio error there (%) |
|---|---|---|---|---|
| window_low_low4.5 | low4.5 | -10 | ff_hot | 1.16e-05 |
| window_low_high9.2 | high9.2 | -10 | ss_cold | 0.000145 |
| window_high_low4.5 | low4.5 | +2 | ff_hot | 0.000117 |
| window_high_high9.2 | high9.2 | +2 | ss_cold | 0.000121 |

At +2 dBm and 4.5 GHz the three corners lie within 5e-6 % of one another,
so the choice of ff_hot there is by the figure alone. The four runs add
about 4.7 CPU-minutes to the sign-off (284 s in the runs above), and the
three stress_overdrive runs about 4.3 (261 s, section 3).

The rows' own path was run once at commit e083a74, `signoff sim
signoff/ennfrac.toml spurs --corner ff_hot --at point=low4.5 --samples 0
--out /tmp/window_rows_ff_hot_low4.5 -j 2`: signoff set pin_dbm from the
rows, and window_low_low4.5 and window_high_low4.5 read 1.1599e-05 % and
0.00011735 %, the figures of the runs above to the last digit.

## 3. Overdrive stress

The stress bench (power-up at 3.3 V, 6.0 GHz, low range, code 4/4) ran at
+2 dBm at the three corners from commit 2f85dea, and at -4 dBm at tt from
commit 31fd3c0 for comparison:

```
SIGNOFF_PIN_DBM=2 signoff sim signoff/ennfrac.toml stress --corner CORNER --at vdd=3.3 \
    --samples 0 --out /tmp/window_stress_CORNER_p2 -j 1
```

signoff ran each stress row's setting, so the same command also gave the
high9.2_i0q0 setting at +2 dBm. The figures are listed below, with the
device that sets each. The input pair's own Vbc (xs2d.xq1) is given beside
the largest, which the Gilbert gm pair (xgi, the extracted x35 to x42 on ca
and RFP) sets.

| corner | dBm | setting | vce_max_v | vbc_max_v | vce_min_v | lv_max_v (limit) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | -4 | 6.0 GHz, 4/4 | 1.266 (xs2d.xq1) | 0.578 (gm pair, xgi; xs2d.xq1 0.241) | 0.519 (xdiv.xm.xtp) | 1.177 (1.2) | 71 |
| tt | +2 | 6.0 GHz, 4/4 | 1.274 (xs2d.xq1) | 0.581 (gm pair, xgi; xs2d.xq1 0.465) | 0.438 (xs2d.xq1) | 1.178 (1.2) | 79 |
| tt | +2 | high9.2_i0q0 | 1.276 (xs2d.xq1) | 0.581 (gm pair, xgi; xs2d.xq1 0.487) | 0.420 (xs2d.xq1) | 1.180 (1.2) | 105 |
| ss_cold | +2 | 6.0 GHz, 4/4 | 1.383 (xs2d.xq1) | 0.641 (gm pair, xgi; xs2d.xq1 0.497) | 0.473 (xs2d.xq1) | 1.062 (1.08) | 98 |
| ss_cold | +2 | high9.2_i0q0 | 1.385 (xs2d.xq1) | 0.641 (gm pair, xgi; xs2d.xq1 0.521) | 0.453 (xs2d.xq1) | 1.063 (1.08) | 134 |
| ff_hot | +2 | 6.0 GHz, 4/4 | 1.170 (xs2d.xq1) | 0.523 (gm pair, xgi; xs2d.xq1 0.437) | 0.404 (xs2d.xq1) | 1.293 (1.32) | 84 |
| ff_hot | +2 | high9.2_i0q0 | 1.173 (xs2d.xq1) | 0.524 (gm pair, xgi; xs2d.xq1 0.454) | 0.390 (xs2d.xq1) | 1.295 (1.32) | 114 |

The overdrive raises the largest Vce by at most 9 mV and the lv terminal
voltage by at most 1.3 mV over the -4 dBm figures of the sign-off (README,
section 2), so the
stress_overdrive rows (Vce at most 1.5 V at every corner, lv at most the
corner's vlogic) are met at every corner. At +2 dBm the input pair's Vbc
rises from 0.24 V to 0.44-0.52 V and its least Vce after the ramp falls to
0.39-0.47 V, as the design review's hand estimate (M5) expected. The
largest Vbc of the circuit is not the input pair's but that of the Gilbert
gm pairs, 0.52-0.64 V, and it is already 0.578 V at -4 dBm (tt, 3.3 V). That
is the unmet +0.3 V level budget of doc/notes/gm-vbc.md, which no row holds
and which the input level does not move.

## 4. Input sensitivity

`make sensitivity` (benches/sensitivity.toml, benches/sensitivity.py) finds
the least available power at which the divider divides, at every 0.5 GHz of
both ranges at tt (and at 9.2 GHz). Each range is trimmed once by the AC
search, at its code for the whole range. A trial runs the whole circuit from
its operating point for SETTLE_NS (16 ns) and 24 periods of fin/3 with the
power-up step (24 steps an input period). It divides when the settle test
holds before the window and the ratio error is at most 0.01 %. The level is
bisected between -62 and +2 dBm to 1 dB, two trials at once. The run at
commit dcddf87 below (96 trials, 48 CPU-minutes of trials and 22 s of trim
searches, no trial crashed) wrote doc/sensitivity.csv and
doc/plots/sensitivity.png.

```
make sensitivity SENSITIVITY_CIRCUIT="main at ad0825e, before the fin/3 selector and power-down circuits"
```

Its figures are listed below.

| range | fin (GHz) | code | least dividing level (dBm) |
|---|---|---|---|
| low | 4.5 | 4/4 | -23 |
| low | 5.0 | 4/4 | -24 |
| low | 5.5 | 4/4 | -25 |
| low | 6.0 | 4/4 | -27 |
| low | 6.5 | 4/4 | -28 |
| high | 6.5 | 4/4 | -29 |
| high | 7.0 | 4/4 | -31 |
| high | 7.5 | 4/4 | -33 |
| high | 8.0 | 4/4 | -37 |
| high | 8.5 | 4/4 | -47 |
| high | 9.0 | 4/4 | -44 |
| high | 9.2 | 4/4 | -39 |

The least margin under the window's -10 dBm is 13 dB, at 4.5 GHz. The curve
falls to -47 dBm at 8.5 GHz because the loop free-runs near that equivalent
input frequency and the RF only has to injection-lock it
(doc/notes/free-running-loop.md). Note that a trial that takes longer than
its 16 ns to lock reads as failing, so each figure is an upper bound for a
longer observation. The bisection assumes that division holds at every
level above the least one, which only the trials themselves show.

A first search, at commit 2f85dea with its bottom at -30 dBm
(/tmp/window_sensitivity_bottom30), gave the same low-range figures and
ended at that bottom from 7.0 GHz up. The bottom was moved to -62 dBm, so
that every high-range point gets a figure, and the run above replaced it.

## 5. Weak drive at 4.5 GHz

Below its sensitivity at 4.5 GHz the loop can hold fin/2, a stray ratio
(doc/notes/free-running-loop.md). A weak, slow clock toggles the divider
most easily on fast hot silicon, so the spurs bench also ran at 4.5 GHz
under -10 dBm at ff_hot and ss_cold. The rows were in the configuration by
then, so these runs used a configuration of the locked rows alone
(`include = ["signoff/ennfrac.limits.toml", "benches/whole.toml"]` in
/tmp/window_jobs/locked_only.toml), from commit 9180431:

```
SIGNOFF_PIN_DBM=LEVEL signoff sim /tmp/window_jobs/locked_only.toml spurs --corner CORNER \
    --at point=low4.5 --samples 0 --out /tmp/window_spurs_CORNER_low4.5_LEVEL -j 1
```

The results are listed below (the -22 dBm run at ff_hot came from
signoff/ennfrac.toml at commit dcddf87, in /tmp/window_spurs_ff_hot_low4.5_-22).

| corner | dBm | result | ratio error (%) | 4/3 fin (dBc) | pout (dBm) |
|---|---|---|---|---|---|
| ff_hot | -16 | divides | 6.72e-05 | -21.4 | -18.76 |
| ff_hot | -19 | holds fin/2 (every LO period 2.000/fin) | | | |
| ff_hot | -22 | pulled, LO periods 1.3-1.55/fin | | | |
| ss_cold | -16 | divides | 1.27e-05 | -28.5 | -14.90 |
| ss_cold | -19 | divides | 9.25e-05 | -25.1 | -16.42 |

At ff_hot the division at 4.5 GHz therefore has only 6 to 9 dB of margin
under the window's -10 dBm, against 9 dB or more at ss_cold and 13 dB at tt.
The row window_low_low4.5 runs at ff_hot for this reason, although its
ratio error at -10 dBm was the least of the three corners.

A power-up also passes through fin/2 as the loop walks to its lock, so a
one-off power-up at ff_hot, 4.5 GHz, code 7/4 (the trimmed code there) ran
at -10 and -16 dBm (benches/enfbench.py's circuit() with start = "ramp",
100 ns, the startup bench's step and window, script
/tmp/window_jobs/powerup.py under /tmp/window_jobs/powerup.toml, outside the
project). Both lock: 0.000486 % and lock at 35.7 ns at -10 dBm, 0.000605 %
and 40.6 ns at -16 dBm (64 and 59 CPU-s).
