# ennfrac: divide-by-1.5 LO generator on IHP SG13G2

ennfrac turns a 4.5 to 9.2 GHz synthesizer output into a tone at exactly 2/3 of
its frequency. It is a semidynamic (regenerative) fractional divider: an
image-rejection mixer multiplies the input, split into I and Q by a tunable RC
polyphase filter, with fout/2 in quadrature from a static divide-by-2 that the
mixer output clocks. The mixer keeps the lower sideband, fin - fout/2 = fout,
so fout = 2 fin/3. The filter's resistors are switched per branch for the two
input ranges and its capacitors are trimmed by a 3-bit I code and a 3-bit Q
code, both with sg13_lv NMOS switches on a filter island held near 0.3 V.
Everything is hand-written SPICE on the kit's npn13G2, sg13_hv_nmos,
sg13_lv_nmos, rppd and cap_cmim devices.

## 1. Block diagram

```
 RFIN ──50Ω──► enf_s2d ──AC──► enf_ppf (0.3 V island) ──AC──► enf_gilbert I ─┐
 single-ended   diff pair       R: range (switched)            enf_gilbert Q ─┤ summed in
                + followers     C: I/Q trim (CI, CQ)              ▲ LO I ▲ LO Q ▼ enf_mixload
                                                                  │      │   (loads, followers)
                                              enf_latch M ──► enf_latch S ◄──┤ clock = fout
                                              └───── enf_div2 (fin/3) ◄──────┘
                                                                             ▼
 IBIAS ─► enf_bias: gate line vbn, vb_in, vb_gm, vppf                 enf_outbuf ─► RFOUT
```

The leaf blocks are `spice/enf_*.spice`, one subcircuit a file; `enf_irm`,
`enf_div2` and `enf_top` only wire them.

## 2. Results

The table below is signoff's `spec/table.md` from `signoff run
signoff/ennfrac.toml` at commit 38bd534 (2026-12-22, verdict SIGNOFF OPEN).
Every figure comes from the schematic: no block is drawn or extracted yet, so
rows whose title says "extracted core" ran on the schematic, as their status
says, and no figure comes from the model, which is not built. The supply
current is 26.5 mA at 3.0 V, typical. Two rows are open: fin/3 under mismatch
reads -18.8 dBc in one of six samples, and the model's agreement cannot be
measured yet. The fin/3 row has since been met with the gm devices drawn as
eight Nx=1 instances each: -34.0 dBc at worst of the six samples, in a spurs
run on the schematic that doc/notes/third-mismatch-source.md names; the
table below is not rerun.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Divides by 1.5 from power-up (6.0 GHz, low range, mid code), typical | at most 0.01 | 9.8322e-05 | % | tt | 9.8322e-05 | 9.8322e-05 | met on the schematic |
| Divides by 1.5 from power-up (6.0 GHz, low range, mid code) | at most 0.01 | 0.00041032 | % | ss_cold | 6.3014e-06 | 0.00041032 | met on the schematic |
| Supply current at 3.0 V, typical, dividing | at most 40 | 26.451 | mA | tt | 26.451 | 26.451 | met on the schematic |
| Correct division at -4 dBm, after trim (extracted core) | at most 0.01 | 5.4712e-05 | % | ff_hot point=low4.5 | 1.3169e-05 | 5.4712e-05 | met on the schematic |
| 1/3 fin tone at the output (extracted core) | at most -20 | -40.322 | dBc | ss_cold point=high9.2 | -59.88 | -40.322 | met on the schematic |
| fin tone at the output (extracted core) | at most -20 | -42.579 | dBc | ff_hot point=low4.5 | -54.623 | -42.579 | met on the schematic |
| 4/3 fin image at the output | at most -10 | -23.573 | dBc | ff_hot point=low6.5 | -42.788 | -23.573 | met on the schematic |
| Output power into 50 ohm at 9.2 GHz in | at least -17 | -15.011 | dBm | ff_hot point=high9.2 | -15.011 | -14.401 | met on the schematic |
| Sidebands at fout +- 250 MHz, 30 mVpp 250 MHz on the supply, 6.0 GHz in (extracted core) | at most -35 | -46.051 | dBc | ss_cold | -46.785 | -46.051 | met on the schematic |
| Model against transistors on 1/3 fin suppression, 9.2 GHz, 2 samples a corner | at most 3 |  | dB |  |  |  | not measured |
| Locks from power-up with the input present, at extreme codes and band edges | at most 0.01 | 0.0019143 | % | ss_cold setting=low4.5_i7q7 | 9.0816e-06 | 0.0019143 | met on the schematic |
| Largest collector-emitter voltage of any npn13G2, 3.3 V supply | at most 1.5 | 1.3743 | V | ss_cold vdd=3.3 | 1.1613 | 1.3743 | met on the schematic |
| Correct division, 6 mismatch samples, 9.2 GHz, typical | at most 0.01 | 0.00013271 | % | tt point=high9.2 sample 1 | 3.9518e-06 | 0.00013271 | met on the schematic |
| 1/3 fin tone, 6 mismatch samples, 9.2 GHz, typical | at most -20 | -18.822 | dBc | tt point=high9.2 sample 4 | -48.315 | -18.822 | missed on the schematic |
| fin tone, 6 mismatch samples, 9.2 GHz, typical | at most -20 | -26.895 | dBc | tt point=high9.2 sample 4 | -45.294 | -26.895 | met on the schematic |
| 4/3 fin image, 6 mismatch samples, 9.2 GHz, typical | at most -10 | -24.435 | dBc | tt point=high9.2 sample 3 | -46.211 | -24.435 | met on the schematic |
| 1/3 fin tone, typical (stretch) | at most -30 | -44.995 | dBc | tt point=high9.2 | -59.88 | -44.995 | met on the schematic (stretch) |
| fin tone, typical (stretch) | at most -30 | -47.306 | dBc | tt point=high9.2 | -54.623 | -47.306 | met on the schematic (stretch) |
| 4/3 fin image, typical (stretch) | at most -20 | -29.533 | dBc | tt point=low4.5 | -36.122 | -29.533 | met on the schematic (stretch) |
| Largest sg13_lv_nmos terminal voltage, 3.3 V supply, typical (vlogic 1.2 V) | at most 1.2 | 1.1774 | V | tt vdd=3.3 | 1.1774 | 1.1774 | met on the schematic |
| Largest sg13_lv_nmos terminal voltage, 3.3 V supply, slow cold (vlogic 1.08 V) | at most 1.08 | 1.0614 | V | ss_cold vdd=3.3 | 1.0614 | 1.0614 | met on the schematic |
| Largest sg13_lv_nmos terminal voltage, 3.3 V supply, fast hot (vlogic 1.32 V) | at most 1.32 | 1.2926 | V | ff_hot vdd=3.3 | 1.2926 | 1.2926 | met on the schematic |
| Gate-line loop peaking (2.3 dB is 45 degrees of phase margin) | at most 2.3 | 0 | dB | tt | 0 | 0 | met on the schematic |
| Worst I/Q error over the range's band after the AC trim search | at most 0.25 | 0.17139 |  | tt point=low4.5 | 0.15576 | 0.17139 | met on the schematic |

## 3. Use

`make` runs the function testbench (power-up with 6.0 GHz present, low range,
code 4/4) at the typical corner and prints its figures. `make test` is the
project's test: the Python measurement tests, then `signoff run
signoff/ennfrac.toml` whole, then the open items of `signoff/pending`. CI runs
`.ci/run`, which installs what the tests import and calls `make test`.

The project needs `signoff`, the sign-off command of this machine, with
ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. The last line that `signoff`
prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

While designing, one bench runs at one corner with
`signoff sim signoff/ennfrac.toml BENCH --corner tt` (add `--at point=high9.2`
or `--at setting=low4.5_i0q7` where the rows name one). The block benches
`blk_frontend`, `blk_mixer`, `blk_divider`, `blk_outbuf` and `blk_third`
under `benches/blocks/` are run this way by hand; no row uses them, so
sign-off does not run them. `blk_third` takes `--samples N` and sets each
device group of the mixer and divider loop to that sample's draw in turn
(doc/notes/third-mismatch-source.md).

## 4. Pins

The pins and their levels are listed below.

| pin | function | level |
|---|---|---|
| VCC, GND | supply | 2.7 to 3.3 V, -40 to 85 C |
| RFIN | input, 50 ohm terminated on chip | -4 dBm from 50 ohm, 0 V DC |
| RFOUT | output, 50 ohm back-terminated open collector | into 50 ohm through a DC block |
| IBIAS | bias current in | 100 uA |
| RANGE | 1 = high range 6.5-9.2 GHz, 0 = low range 4.5-6.5 GHz | 0 / vlogic (1.08-1.32 V), 50 kohm pull-down |
| CI2..CI0, CQ2..CQ0 | I and Q trim codes, binary 0-7 | 0 / vlogic, 50 kohm pull-down |

## 5. Testbenches

Every whole-circuit testbench drives RFIN from a 50 ohm source (0.4 V EMF,
-4 dBm available) with a 50 fF pad estimate, RFOUT into 50 ohm through 20 pF,
IBIAS from a current source with 1 pF, and each logic pin from its level
through 1 kohm. The benches are listed below.

| bench | kind | what it runs | prints |
|---|---|---|---|
| function | deck + post | power-up (VCC ramp 50 ns) at 6.0 GHz, low range, code 4/4, 110 ns | ratio_error_pct, idd_ma, lock_ns |
| spurs | command | AC trim search over the 64 codes, then 40 ns from the operating point with the chosen code and with each code moved by one | ratio_error_pct, third_dbc, fin_dbc, image_dbc, pout_dbm, floor_dbc, code_i, code_q, image at code +-1 |
| ripple | command | trim, then 30 mVpp 250 MHz on VCC at 6.0 GHz, 16 ns window | sideband_dbc |
| startup | command | power-up at a band edge with extreme codes, no trim, 100 ns | ratio_error_pct, lock_ns |
| stress | command | power-up to lock at the row's supply, 100 ns | vce_max_v, lv_max_v, and the devices that set them |
| bias_loop | deck | closed-loop AC response of the gate-line follower loop | peaking_db |

The ratio is taken from interpolated zero crossings a whole number of fin/3
periods apart (2M periods of fout, M of the LO), after a settle test that
requires every LO period to lie within 0.2 % of 3/fin to the end of the run;
at most 48 periods are used, so one slipped cycle reads at least 1 %. Spurs
come from a transform over the same window of whole fin/3 periods.

The CPU time of each bench at the typical corner, read from the ngspice logs
of the same run by `benches/cpu_table.py`, is listed below. A spurs run holds
its AC trim search (64 codes) and five 40 ns transients, and its figure per ns
includes the search. The whole run took 14 minutes of wall time and 104
CPU-minutes on 8 cores; the 18 spurs runs cost most, then the 24 startup runs.
The figures were taken with eight runs sharing the machine, so a run alone
may be somewhat faster.

| bench | runs at tt | CPU s a run | CPU s a simulated ns |
|---|---|---|---|
| bias_loop | 1 | 0 | AC only |
| function | 1 | 101 | 0.91 |
| ripple | 1 | 49 | 1.12 |
| spurs | 4 | 213 | 1.06 |
| startup | 8 | 80 | 0.80 |
| stress | 1 | 89 | 0.89 |

## 6. Drawn Gilbert cell

`layout/enf_gilbert.tcl` draws enf_gilbert in Magic (`make
build/layout/enf_gilbert.gds`), with the kit's rppd and sg13_hv_nmos
generators and the kit's fixed npn13G2 cell. The gm halves sit in one row as
A B B A. The quad halves sit in one row as q3 q4 q4 q3 | q5 q6 q6 q5, so each
LO pair has its own centroid and the two halves of the row are mirror images
(OUTP onto OUTN, ca onto cb), apart from one crossover of the output tracks on
the axis. The tail sink lies on the axis under the degeneration resistors.
Both rows end in shorted npn13G2 dummies, and the base bias pair has a shorted
rppd dummy on each outer side. The view below is written by
`layout/plot_layout.py` (`make doc/plots/enf_gilbert_layout.png`).

![enf_gilbert layout](doc/plots/enf_gilbert_layout.png)

`signoff/enf_gilbert.toml` signs the cell off alone: DRC, LVS, capacitance
extraction, the planted fault (one quad emitter strap left out, caught by
LVS) and one row, the cell's conversion gain at 9.2 GHz from
`benches/blocks/gilbert_tb.sp`. That bench drives the extracted cell from the
filter's high-range branch impedance through its 0.5 pF coupling caps and
from latch-like LO sources (VCC - 0.35 V high, 0.23 V swing, 93 ohm, 0.40 pF),
into enf_mixload shared with a second, quiet cell, with enf_bias supplying vbn
and vb_gm. The figures of `signoff run signoff/enf_gilbert.toml` (SIGNOFF
PASS) are listed below; all come from the extracted layout.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| conversion gain, fout over fin, dB (row: at least -1.0) | 0.27 | 0.80 | -0.47 |
| RF at RFP-RFN, V pk | 0.132 | 0.119 | 0.146 |

The cell measures 2561 um2 and carries 95.2 fF of extracted wiring
capacitance. signoff/ennfrac.toml simulates this extracted netlist in place of
the schematic; the function bench at tt then reads a ratio error of
0.000114 %, 26.45 mA and lock after 38.6 ns.

## 7. Open items

Everything not met or not built yet is listed, with its reason, in
`signoff/pending`, which `make test` prints: the model and its agreement row,
fin/3 under mismatch, the drawn core of enf_ppf, the planted circuit
faults, the datasheet and the block runs at the crossings of the ranges. One
pytest case is a known miss, marked xfail: a cycle lost with the phase running
backwards is not seen by the ratio counter (doc/notes/ratio-harmonics.md). The design review and the test
that covers each finding are in `doc/design_review.rst`; design failures met
on the way, with cause and fix, are in `doc/notes/`; the Vce of every npn13G2
is tabulated in `doc/levels.md`.

## 8. Layout of the repository

The folders are described below.

| folder | contents |
|---|---|
| spice/ | the blocks, one subcircuit a file |
| benches/ | whole-circuit decks and command benches; blocks/ holds the block benches |
| enfmeas/ | Python measurements (ratio, spectrum, trim choice, stress) with their tests |
| layout/ | Magic scripts of the drawn blocks, the GDS marker step and the layout plot |
| signoff/ | the configurations (whole divider, drawn Gilbert cell), the locked limits copy and the pending list |
| doc/ | design review, levels table, design notes and plots |
| tests/cases/ | test inputs written for this project |
| tests/faults/ | planted faults, each a patch that sign-off applies to a copy |
