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
                                                     │ LO I, LO Q           ▼ clock lines
                                                     ▼                       │
                                         LO followers (I used, Q dummy)      │
                                                     └──► 2:1 selector ◄─AC──┘
                                                          RATIO: 0 clock, 1 LO I
                                                          └─► cascode ─► RFOUT   (enf_outbuf)
 IBIAS ─► enf_bias: gate line vbn, vb_in, vb_gm, vppf (switched by IBIAS; open = power-down)
```

The leaf blocks are `spice/enf_*.spice`, one subcircuit a file; `enf_irm`,
`enf_div2` and `enf_top` only wire them.

## 2. Results

The table below is signoff's `spec/table.md` from the closing `.ci/run` on a
clean clone of commit 51e7954 (2026-12-25, an 8-core machine, verdict SIGNOFF
PASS for all three configurations, section 5). The last column, which
signoff's table does not have, is added here. Every transistor row simulates
the drawn core extracted (enf_ppf and enf_gilbert, capacitance only) with the
other blocks as
schematics. signoff writes "on the schematic" in the status column because
those other blocks have no layout; the core in every run is the extracted one,
as the last column says. The filter's extraction is simulated with its
coupling capacitors under 0.3 fF tied to ground (section 6). The model rows
come from the real-number model with its parameters from block runs on the
same netlists. The supply current is 32.7 mA at 3.0 V, typical.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Divides by 1.5 from power-up (6.0 GHz, low range, mid code), typical | at most 0.01 | 0.0017182 | % | tt | 0.0017182 | 0.0017182 | met on the schematic | extracted core |
| Divides by 1.5 from power-up (6.0 GHz, low range, mid code) | at most 0.01 | 0.0023711 | % | ss_cold | 0.001047 | 0.0023711 | met on the schematic | extracted core |
| Supply current at 3.0 V, typical, dividing | at most 40 | 32.699 | mA | tt | 32.699 | 32.699 | met on the schematic | extracted core |
| Correct division at -4 dBm, after trim (extracted core) | at most 0.01 | 0.00079726 | % | ss_cold point=high9.2 | 9.7432e-05 | 0.00079726 | met on the schematic | extracted core |
| 1/3 fin tone at the output (extracted core) | at most -20 | -37.958 | dBc | ss_cold point=high9.2 | -61.071 | -37.958 | met on the schematic | extracted core |
| fin tone at the output (extracted core) | at most -20 | -38.886 | dBc | ss_cold point=high9.2 | -48.364 | -38.886 | met on the schematic | extracted core |
| 4/3 fin image at the output | at most -10 | -23.772 | dBc | ss_cold point=high6.5 | -50.799 | -23.772 | met on the schematic | extracted core |
| Output power into 50 ohm at 9.2 GHz in | at least -17 | -14.507 | dBm | ff_hot point=high9.2 | -14.507 | -14.078 | met on the schematic | extracted core |
| Sidebands at fout +- 250 MHz, 30 mVpp 250 MHz on the supply, 6.0 GHz in (extracted core) | at most -35 | -43.516 | dBc | ss_cold | -44.953 | -43.516 | met on the schematic | extracted core |
| Model against transistors on 1/3 fin suppression, 9.2 GHz, 2 samples a corner | at most 3 | 2.8561 | dB | ss_cold point=high9.2 sample 2 | 0.13964 | 2.8561 | met on the schematic | model and extracted core |
| Locks from power-up with the input present, at extreme codes and band edges | at most 0.01 | 0.0011017 | % | ss_cold setting=low4.5_i0q7 | 5.0375e-05 | 0.0011017 | met on the schematic | extracted core |
| Largest collector-emitter voltage of any npn13G2, 3.3 V supply | at most 1.5 | 1.3808 | V | ss_cold vdd=3.3 | 1.1674 | 1.3808 | met on the schematic | extracted core |
| Correct division, 6 mismatch samples, 9.2 GHz, typical | at most 0.01 | 0.00064508 | % | tt point=high9.2 sample 5 | 0.00033305 | 0.00064508 | met on the schematic | extracted core |
| 1/3 fin tone, 6 mismatch samples, 9.2 GHz, typical | at most -20 | -29.123 | dBc | tt point=high9.2 sample 4 | -37.854 | -29.123 | met on the schematic | extracted core |
| fin tone, 6 mismatch samples, 9.2 GHz, typical | at most -20 | -33.593 | dBc | tt point=high9.2 sample 2 | -44.251 | -33.593 | met on the schematic | extracted core |
| 4/3 fin image, 6 mismatch samples, 9.2 GHz, typical | at most -10 | -28.494 | dBc | tt point=high9.2 sample 3 | -36.65 | -28.494 | met on the schematic | extracted core |
| 1/3 fin tone, typical (stretch) | at most -30 | -40.688 | dBc | tt point=high9.2 | -49.142 | -40.688 | met on the schematic (stretch) | extracted core |
| fin tone, typical (stretch) | at most -30 | -41.958 | dBc | tt point=high9.2 | -48.364 | -41.958 | met on the schematic (stretch) | extracted core |
| 4/3 fin image, typical (stretch) | at most -20 | -25.887 | dBc | tt point=high6.5 | -33.486 | -25.887 | met on the schematic (stretch) | extracted core |
| Largest sg13_lv_nmos terminal voltage, 3.3 V supply, typical (vlogic 1.2 V) | at most 1.2 | 1.1774 | V | tt vdd=3.3 | 1.1774 | 1.1774 | met on the schematic | extracted core |
| Largest sg13_lv_nmos terminal voltage, 3.3 V supply, slow cold (vlogic 1.08 V) | at most 1.08 | 1.0614 | V | ss_cold vdd=3.3 | 1.0614 | 1.0614 | met on the schematic | extracted core |
| Largest sg13_lv_nmos terminal voltage, 3.3 V supply, fast hot (vlogic 1.32 V) | at most 1.32 | 1.2927 | V | ff_hot vdd=3.3 | 1.2927 | 1.2927 | met on the schematic | extracted core |
| Gate-line loop peaking (2.3 dB is 45 degrees of phase margin) | at most 2.3 | 0 | dB | tt | 0 | 0 | met on the schematic | extracted core |
| Worst I/Q error over the range's band after the AC trim search | at most 0.25 | 0.18176 |  | ff_hot point=low4.5 | 0.15581 | 0.18176 | met on the schematic | extracted core |
| Worst 4/3 fin image with either code one step off the trimmed pair, 9.2 GHz, slow cold | at most -10 | -24.966 | dBc | ss_cold point=high9.2 | -24.966 | -24.966 | met on the schematic | extracted core |
| 4/3 fin image, 6 mismatch samples, 9.2 GHz, typical: the project's margin | at most -25 | -28.494 | dBc | tt point=high9.2 sample 3 | -36.65 | -28.494 | met on the schematic | extracted core |
| Largest collector-emitter voltage of any npn13G2, 3.3 V supply, 9.2 GHz, code 0/0 | at most 1.5 | 1.3829 | V | ss_cold setting=high9.2_i0q0 vdd=3.3 | 1.1707 | 1.3829 | met on the schematic | extracted core |
| Largest sg13_lv_nmos terminal voltage, 3.3 V, 9.2 GHz, code 0/0, typical (vlogic 1.2 V) | at most 1.2 | 1.1782 | V | tt setting=high9.2_i0q0 vdd=3.3 | 1.1782 | 1.1782 | met on the schematic | extracted core |
| Largest sg13_lv_nmos terminal voltage, 3.3 V, 9.2 GHz, code 0/0, slow cold (vlogic 1.08 V) | at most 1.08 | 1.0618 | V | ss_cold setting=high9.2_i0q0 vdd=3.3 | 1.0618 | 1.0618 | met on the schematic | extracted core |
| Largest sg13_lv_nmos terminal voltage, 3.3 V, 9.2 GHz, code 0/0, fast hot (vlogic 1.32 V) | at most 1.32 | 1.2936 | V | ff_hot setting=high9.2_i0q0 vdd=3.3 | 1.2936 | 1.2936 | met on the schematic | extracted core |
| Model's 4/3 fin image, 9.2 GHz, typical (model, from block runs) | at most -10 | -33.759 | dBc | tt point=high9.2 | -33.759 | -33.759 | met on the schematic | model (block runs on the extracted core) |
| Output power into 50 ohm at 9.2 GHz in, slow process, 2.7 V, 85 C | at least -17 | -16.246 | dBm | ss_cold point=high9.2 temp=85 | -16.246 | -16.246 | met on the schematic | extracted core |
| Correct division at -10 dBm, 4.5 GHz, after trim | at most 0.01 | 8.6929e-06 | % | ff_hot pin_dbm=-10 point=low4.5 | 8.6929e-06 | 8.6929e-06 | met on the schematic | extracted core |
| Correct division at -10 dBm, 9.2 GHz, after trim | at most 0.01 | 0.00038693 | % | ss_cold pin_dbm=-10 point=high9.2 | 0.00038693 | 0.00038693 | met on the schematic | extracted core |
| Correct division at +2 dBm, 4.5 GHz, after trim | at most 0.01 | 0.00012249 | % | ff_hot pin_dbm=2 point=low4.5 | 0.00012249 | 0.00012249 | met on the schematic | extracted core |
| Correct division at +2 dBm, 9.2 GHz, after trim | at most 0.01 | 0.00072435 | % | ss_cold pin_dbm=2 point=high9.2 | 0.00072435 | 0.00072435 | met on the schematic | extracted core |
| Largest collector-emitter voltage of any npn13G2, 3.3 V supply, +2 dBm in | at most 1.5 | 1.3877 | V | ss_cold pin_dbm=2 vdd=3.3 | 1.1748 | 1.3877 | met on the schematic | extracted core |
| Largest sg13_lv_nmos terminal voltage, 3.3 V, +2 dBm in, typical (vlogic 1.2 V) | at most 1.2 | 1.1779 | V | tt pin_dbm=2 vdd=3.3 | 1.1779 | 1.1779 | met on the schematic | extracted core |
| Largest sg13_lv_nmos terminal voltage, 3.3 V, +2 dBm in, slow cold (vlogic 1.08 V) | at most 1.08 | 1.0617 | V | ss_cold pin_dbm=2 vdd=3.3 | 1.0617 | 1.0617 | met on the schematic | extracted core |
| Largest sg13_lv_nmos terminal voltage, 3.3 V, +2 dBm in, fast hot (vlogic 1.32 V) | at most 1.32 | 1.2933 | V | ff_hot pin_dbm=2 vdd=3.3 | 1.2933 | 1.2933 | met on the schematic | extracted core |
| Supply current with IBIAS open, RFIN off, 3.3 V, either RATIO level | at most 10 | 4.113 | uA | ff_hot ratio=1 vdd=3.3 | 3.1975 | 4.113 | met on the schematic | extracted core |
| Gate line at the end of the standby run, IBIAS open, 3.3 V | at most 25 | 0.0017814 | mV | tt ratio=1 vdd=3.3 | 0.0012015 | 0.0017814 | met on the schematic | extracted core |
| Divides by 1.5 after IBIAS steps from open to 100 uA, input present, 3.3 V | at most 0.01 | 0.0028356 | % | ss_cold setting=high9.2_i7q7 vdd=3.3 | 0.00018977 | 0.0028356 | met on the schematic | extracted core |
| Lock time after IBIAS steps from open to 100 uA, 3.3 V | at most 60 | 35.603 | ns | ff_hot setting=low4.5_i7q7 vdd=3.3 | 34.504 | 35.603 | met on the schematic | extracted core |
| Largest collector-emitter voltage of any npn13G2 through the enable step, 3.3 V | at most 1.5 | 1.2643 | V | ss_cold setting=high9.2_i7q7 vdd=3.3 | 1.0835 | 1.2643 | met on the schematic | extracted core |
| Largest sg13_lv_nmos terminal voltage through the enable step, 3.3 V, typical (vlogic 1.2 V) | at most 1.2 | 1.1841 | V | tt setting=high9.2_i7q7 vdd=3.3 | 1.1795 | 1.1841 | met on the schematic | extracted core |
| Largest sg13_lv_nmos terminal voltage through the enable step, 3.3 V, slow cold (vlogic 1.08 V) | at most 1.08 | 1.0682 | V | ss_cold setting=high9.2_i7q7 vdd=3.3 | 1.0636 | 1.0682 | met on the schematic | extracted core |
| Largest sg13_lv_nmos terminal voltage through the enable step, 3.3 V, fast hot (vlogic 1.32 V) | at most 1.32 | 1.2991 | V | ff_hot setting=high9.2_i7q7 vdd=3.3 | 1.2946 | 1.2991 | met on the schematic | extracted core |
| Divides by 3 with RATIO = 1, -4 dBm, after trim, band edges | at most 0.01 | 0.00037828 | % | ss_cold point=high9.2 | 9.3273e-05 | 0.00037828 | met on the schematic | extracted core |
| Output power into 50 ohm with RATIO = 1, band edges | at least -17 | -14.49 | dBm | ss_cold point=high9.2 | -14.49 | -13.39 | met on the schematic | extracted core |
| 2/3 fin tone at the fin/3 output, RATIO = 1, band edges | at most -20 | -24.552 | dBc | ss_cold point=high9.2 | -31.968 | -24.552 | met on the schematic | extracted core |
| RATIO toggled 0 to 1 to 0 while locked, 6.0 GHz, low range: worst ratio error of the three windows | at most 0.01 | 0.007264 | % | ss_cold | 0.00095557 | 0.007264 | met on the schematic | extracted core |

The trim codes that the AC search picked on the extracted filter in the same
run are listed below (CI/CQ; the worst I/Q error over the band in brackets).

| corner | low range | high range |
|---|---|---|
| tt | 3/3 (0.180) | 2/5 (0.170) |
| ss_cold | 2/2 (0.168) | 1/4 (0.156) |
| ff_hot | 6/3 (0.182) | 4/6 (0.172) |

Both codes lie within 1 to 6 at every corner and range, so each bank keeps at
least one step beyond the choice (doc/notes/i-bank-centre.md). One code step off
the choice (neighbours bench, ss_cold, 9.2 GHz, code 1/4) the image reads
-31.5, -25.0, -28.0 and -26.6 dBc for CI +1, CI -1, CQ +1 and CQ -1.

In the fin/3 mode (third_mode, same run) the third harmonic of the fin/3
output, fin, reads -10.7 to -14.5 dBc, as a limited square wave gives; no row
holds it. The supply current in that mode is within 0.1 mA of the 2/3 mode's
(third_mode prints it). The input-power window's rows run at the corner
where each was worst in the twelve runs outside CI at commit 0849068
(doc/notes/input-window.md, before the selector and power-down circuits),
and `make sensitivity` gives the least input that divides at tt, from -23
dBm at 4.5 GHz to -47 dBm at 8.5 GHz (doc/sensitivity.csv, run at dcddf87
on the circuit of ad0825e, also before those circuits; not rerun since).

Outside CI, `make mismatch` runs the spurs bench on 30 mismatch samples at tt,
9.2 GHz, extracted core, and writes one row a sample to doc/mismatch.csv. The
table below gives its worst and median figures at 67f7b7e, the circuit of
this release. The 4/3 fin tone stays under -25 dBc in every sample, since
the output pair takes the clock lines through AC couplings and their offset
no longer moves RFOUT's crossings. With the earlier 20 ohm gm degeneration
(f1433f9) the same run read it at -26.12 dBc worst and -32.39 median
(doc/notes/pout-slow-hot.md).

| figure | worst | sample | median |
|---|---|---|---|
| ratio error % | 0.0006451 | 5 | 0.0003967 |
| fin/3 dBc | -26.55 | 21 | -31.85 |
| fin dBc | -30.18 | 20 | -35.96 |
| 4/3 fin dBc | -27.1 | 24 | -30.96 |
| pout dBm | -14.8 | 21 | -14.16 |
| RFOUT duty % | 51.25 | 21 | 49.98 |
| clock mean mV | 10.72 | 14 | 0.04437 |
| clock fundamental mV | 152.9 | 21 | 172.7 |
| clock 2 fout dB | -20.45 | 11 | -22.78 |
| clock 2 fout in phase mV | -8.217 | 27 | -5.655 |
| clock duty % | 48.31 | 11 | 49.48 |

On the circuit of f1433f9, the output stage's own 2 fout taken down to -37
dBc (a change tried and not applied) read the 4/3 fin tone at -21.4 dBc worst
and -25.4 dBc median: the stage's own tone cancels most of the clock lines'
in-phase 2 fout, which the filter's residual at the trimmed code sets
(doc/notes/outbuf-own-2fout.md).

## 3. Use

`make` runs the function testbench (power-up with 6.0 GHz present, low range,
code 4/4) at the typical corner and prints its figures. `make test` is the
project's test: the Python tests, then the layouts, then `signoff run` on
every configuration in `signoff/` (enf_gilbert, enf_ppf, ennfrac), then the
open items of `signoff/pending`. CI runs `.ci/run`, which installs what the
tests import and calls `make test`. The other targets are listed below.

| target | what it does |
|---|---|
| `make layout` | builds build/layout/enf_gilbert.gds and enf_ppf.gds from the Magic scripts, and the filter's grounded extraction |
| `make plots` | writes the layout pictures in doc/plots/ from the built GDS |
| `make crossings` | runs the block benches, the function bench and stress at the crossings of the ranges and writes doc/crossings.md (outside CI) |
| `make sweep` | runs the real-number model over both ranges in 50 MHz steps at the three corners, each with its own block runs and trim code, and writes doc/sweep.csv and doc/sweep.md (outside CI) |
| `make datasheet-benches` | runs the input return loss and output noise benches of benches/datasheet.toml at the three corners into build/datasheet (outside CI) |
| `make sensitivity` | finds the least input power that divides at tt in 0.5 GHz steps over both ranges, by bisection to 1 dB, and writes doc/sensitivity.csv and doc/plots/sensitivity.png (outside CI) |
| `make mismatch` | runs the spurs bench on 30 mismatch samples at tt, 9.2 GHz, extracted core, and writes doc/mismatch.csv and the worst and median of each figure (outside CI; JOBS=8 runs eight samples at once) |
| `make datasheet-runs` | runs the spurs bench at tt (low4.5 and high9.2, no samples) and one startup at tt (low4.5_i0q7), whose tables the plots read |
| `make datasheet-plots` | writes s11.png, iq_error_vs_code.png, lock.png and sweep.png in doc/plots/ from those runs, doc/sweep.csv and the sign-off's values.csv (needs matplotlib) |

The project needs `signoff`, the sign-off command of this machine, with
ngspice, Magic and the IHP SG13G2 kit under `$PDK_ROOT`, and KLayout's Python
module. The last line that `signoff` prints is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

While designing, one bench runs at one corner with
`signoff sim signoff/ennfrac.toml BENCH --corner tt` (add `--at point=high9.2`
or `--at setting=low4.5_i0q7` where the rows name one). The block benches
`blk_frontend`, `blk_mixer`, `blk_divider`, `blk_outbuf`, `blk_selector`, `blk_third` and `blk_duty`
under `benches/blocks/` are run this way by hand, the first four also by `make crossings`; no
row of the sign-off uses them. `blk_selector` runs the selector and LO followers
on a divider's LO with RATIO toggled and prints Vce and Vbc of each of their
devices in both modes. `blk_third` takes `--samples N` and sets each
device group of the mixer and divider loop to that sample's draw in turn
(doc/notes/third-mismatch-source.md). `blk_duty` does the same for every kit
device of each group (mixer loads, gm pairs, quads, followers, each latch,
output stage, selector, bias) and prints the 4/3 fin tone, RFOUT's duty and
the clock lines' figures; `--at draws=15+22` keeps it to the samples named
(doc/notes/clock-line-duty.md).

## 4. Pins

The pins and their levels are listed below.

| pin | function | level |
|---|---|---|
| VCC, GND | supply | 2.7 to 3.3 V, -40 to 85 C; VCC rises from 0 in 50 ns or more (at most 66 V/us), as in every power-up run, since a faster rise can put more than 1.5 V across an npn13G2 of the input buffer |
| RFIN | input, 50 ohm terminated on chip | -4 dBm from 50 ohm, 0 V DC |
| RFOUT | output, 50 ohm back-terminated open collector | into 50 ohm through a DC block |
| IBIAS | bias current in; open = power-down (1 Mohm to GND on chip) | 100 uA |
| RANGE | 1 = high range 6.5-9.2 GHz, 0 = low range 4.5-6.5 GHz | 0 / vlogic (1.08-1.32 V), 50 kohm pull-down |
| RATIO | 0 = RFOUT at 2/3 fin (default), 1 = RFOUT at fin/3 | 0 / vlogic, 50 kohm pull-down |
| CI2..CI0, CQ2..CQ0 | I and Q trim codes, binary 0-7 | 0 / vlogic, 50 kohm pull-down |

With RATIO = 1 a CML 2:1 selector in enf_outbuf puts LO I, through an
emitter follower, on the output cascode in place of the clock lines, so
RFOUT carries fin/3. LO Q drives an identical follower, so the two latches
see equal loads in both modes, and the loop runs unchanged. RATIO steers the
5 mA at the gates of the two pairs' sinks, since a steering pair under the
tails does not fit at 2.7 V, ss_cold. Each selector base also drives the
opposite collector through a matched junction, so the idle pair's input
reaches the cascode in common mode only (doc/notes/idle-pair-leak.md).

With IBIAS open the 1 Mohm pull-down discharges the gate line in about 1 us
and every current stops. The filter island's string is switched by the IBIAS
pin itself, which puts it on about 10 ns before the sinks at enable, so the
island is not pulled below ground when the bias levels settle
(doc/notes/power-down.md, doc/notes/enable-island-dip.md).

## 5. Testbenches

Every whole-circuit testbench drives RFIN from a 50 ohm source (0.4 V EMF,
-4 dBm available, or the row's pin_dbm in the spurs and stress benches) with a 50 fF pad estimate, RFOUT into 50 ohm through 20 pF,
IBIAS from a current source with 1 pF, and each logic pin from its level
through 1 kohm. The benches are listed below.

| bench | kind | what it runs | prints |
|---|---|---|---|
| function | deck + post | power-up (VCC ramp 50 ns) at 6.0 GHz, low range, code 4/4, 76 ns | ratio_error_pct, idd_ma, lock_ns |
| spurs | command | AC trim search (the 15 code pairs of the cross through code 4 swept, the other 49 composed from them, the near-best swept too), then the whole circuit from its operating point with the chosen code, 16 ns and 16 fin/3 periods (22 ns at 9.2 GHz, 27 ns at 4.5 GHz) | ratio_error_pct, third_dbc, fin_dbc, image_dbc, pout_dbm, floor_dbc, code_i, code_q; RFOUT's duty_pct, and the clock lines' mean, fundamental, 2 fout tone (dB, phase, in-phase part in mV) and duty at zero |
| neighbours | command | the same trim search, then four runs side by side with CI or CQ moved by one step | image at each neighbouring code, image_max_dbc |
| ripple | command | trim, then 30 mVpp 250 MHz on VCC at 6.0 GHz, 16 ns window | sideband_dbc |
| startup | command | power-up at a band edge with extreme codes, no trim, 79 ns (74 ns at 9.2 GHz) | ratio_error_pct, lock_ns |
| stress | command | power-up to lock at the row's supply and input level (6.0 GHz, low range, code 4/4, or the row's setting), 70 ns | vce_max_v, lv_max_v, vbc_max_v, vce_min_v after the ramp, and the devices that set them |
| third_mode | command | the trim search, then the whole circuit from its operating point with RATIO = 1 | ratio_error_pct against fin/3, pout_dbm, second_dbc (2/3 fin), fin_dbc, idd_ma |
| mode_switch | command | trim at 6.0 GHz, low range, then from the operating point RATIO 0 to 1 and back to 0 while locked, a window of 16 fin/3 periods before the first edge and one 14 ns after each edge | the ratio error in each of the three windows and their worst |
| standby | command | from the operating point IBIAS falls to 0 (open) with RFIN off, 4 us | idd_standby_ua at the end, vbn_end_mv |
| enable | command | from the power-down operating point with VCC and RFIN on, IBIAS steps 0 to 100 uA in 1 ns, at the row's setting | ratio_error_pct, lock_ns from the step, vce_max_v, lv_max_v, the island's least voltage |
| gilbert | deck (enf_gilbert.toml) | one extracted cell driven through the filter's branch impedance and latch-like LO sources into enf_mixload, 9.2 GHz | conv_gain_db |
| ppf_trim | command (enf_ppf.toml) | the extracted filter between enf_s2d and both Gilbert cells, AC search over the 64 codes in each range | trim_error, code_i, code_q |
| bias_loop | deck | closed-loop AC response of the gate-line follower loop | peaking_db |
| model | command | the model's block runs at the row's point (trim search, front end, input buffer output impedance, four loop runs), the fit, and the model in Icarus through the filter table | image_dbc, third_dbc, fin_dbc, pout_dbm of the model, the loop runs' own transistor figures, every parameter |
| agree | command | for one corner and mismatch sample: the model bench's runs less the ripple loop run (fin/3 does not use the supply terms) and the model, then the whole circuit at 9.2 GHz after the same trim | third_delta_db, both fin/3 figures and both FFT floors |

The ratio is taken from interpolated zero crossings a whole number of fin/3
periods apart (2M periods of fout, M of the LO), after a settle test that
requires every LO period to lie within 0.2 % of 3/fin to the end of the run.
The window holds the last 16 periods of a spectrum or a power-up, so one
slipped cycle reads at least 3 %, and at most 48 in the enable run, whose
window opens while the gm bias still settles. Spurs
come from a transform over the same window of whole fin/3 periods, and only
from a divider that settled before that window: otherwise the spurs and
ripple benches stop with the reason, and no spur figure is printed. In a
power-up the window opens no earlier than 68 ns, 18 ns after the supply ramp
ends, because the delays still settle after lock; a run from the operating
point gives the circuit 16 ns before its window.

Every whole-circuit bench runs ngspice with gear integration, reltol 1e-3 and
the KLU solver. A spectrum takes a 3 ps largest step; a power-up, which reads
only the ratio, the lock time and device voltages, takes 24 steps an input
period (9.3 ps at 4.5 GHz, 4.5 ps at 9.2 GHz). The step count of every transient is its length
over that step, so these choices set the run time; they were admitted by the
before-and-after runs in doc/notes/solver-settings.md. Every transient but the
standby run's also takes abstol 1e-7 and vntol 1e-4, which took 9 to 17 % of
the Newton iterations away (doc/notes/run-time-and-output-2fout.md).

The real-number model, model/enf_model.sv, runs in Icarus (iverilog -g2012,
no warning) and reads its parameters from a file that the model and agree
benches write from their own block runs at the same corner and mismatch
sample (benches/model_blocks.py). Those runs are the trim search's AC sweep,
a front-end run of enf_s2d and enf_ppf into both Gilbert cells at the input
level, an AC run for the input buffer's output impedance, and four loop runs
of enf_ppf, enf_irm, enf_div2 (clocked from the mixer load) and enf_outbuf:
nominal, the I drive raised a quarter, the Q drive raised a quarter, and a
ripple of fin/36 on VCC. The model is then fitted to the loop runs' tones.
doc/notes/model-fit.md and doc/notes/model-agreement.md give the fit and the
attempts that closed the agreement row. `make sweep` runs the model over both
ranges; the committed doc/sweep.md and doc/sweep.csv come from its run at
commit 67df7e8, in which no point misses a limit of the specification.

The planted faults are listed below. Each is a patch in tests/faults/ that
signoff applies to a copy of the project, and each must turn its row from met
to missed.

| fault | what it plants | row that must fail |
|---|---|---|
| lo_swap.patch | LO I and Q exchanged at the divider instance in enf_top | function_tt (the mixer keeps the upper sideband and the ratio is lost) |
| q_tail.patch | the Q Gilbert cell's tail sink at a quarter of its width | model_image (the model's fitted Q gain falls and its 4/3 fin rises over -10 dBc; the loop runs' own transistor image moves with it) |
| gilbert_emitter_strap.patch | one quad emitter strap left out of layout/enf_gilbert.tcl | lvs of the enf_gilbert configuration |

The closing CI run, `.ci/run` on a clean clone of 51e7954 with HOME empty,
on an 8-core machine (AMD EPYC, 2026-12-25), took 19.0 minutes of wall time
(exit status 0). `make`, run first as a new user would, built the layouts and
met function_tt; 192 pytest cases passed and one listed xfail; enf_gilbert,
enf_ppf and ennfrac each gave SIGNOFF PASS (ennfrac: 49 of 49 spec items in
884 s, both planted faults caught in 151 s). `benches/cpu_table.py`, which
`make test` runs at its end, read the CPU time of each bench at the typical
corner from that run's ngspice logs, listed below. A spurs or third_mode run
holds its trim search and one transient, and its figure per ns includes the
search. A model run holds the trim search, the front-end and output-impedance
runs and four 32 ns loop runs. The figures were taken with the benches
sharing the 8 cores, and with other simulations running beside CI while the
first `make` and the start of the sign-off ran, which read function and
mode_switch about a third slower than the run of 5a11909.

| bench | runs at tt | CPU s a run | CPU s a simulated ns |
|---|---|---|---|
| bias_loop | 1 | 1 | AC only |
| enable | 2 | 52 | 0.71 |
| function | 1 | 71 | 0.93 |
| mode_switch | 1 | 66 | 0.92 |
| model | 1 | 224 | 1.67 |
| ripple | 1 | 51 | 1.60 |
| spurs | 4 | 49 | 2.00 |
| standby | 2 | 14 | 0.00 |
| startup | 8 | 53 | 0.69 |
| stress | 3 | 48 | 0.69 |
| third_mode | 2 | 41 | 1.67 |

The whole sign-off took 101.2 CPU-minutes of ngspice in that run, split as
below (every corner, sample and fault). All that `make test` ran took 114.9
CPU-minutes, so on two cores the run would take about 64.3 minutes of wall
time (ngspice 101.2 over two, the rest 13.7 serial), under CI's 120. The
earlier runs of 5a11909 and 2d56ad6, one row fewer, read 99.2 and 110.1
CPU-minutes: this machine's speed varies by about a tenth between runs.

| configuration | part | runs | CPU min |
|---|---|---|---|
| enf_gilbert | gilbert | 3 | 0.7 |
| enf_ppf | ppf_trim | 6 | 1.7 |
| ennfrac | agree | 6 | 24.8 |
| ennfrac | bias_loop | 3 | 0.0 |
| ennfrac | enable | 6 | 5.3 |
| ennfrac | fault lo_swap (function) | 1 | 0.8 |
| ennfrac | fault q_tail (model) | 1 | 2.8 |
| ennfrac | function | 3 | 3.5 |
| ennfrac | mode_switch | 3 | 3.2 |
| ennfrac | model | 1 | 3.7 |
| ennfrac | neighbours | 1 | 2.2 |
| ennfrac | ripple | 3 | 3.0 |
| ennfrac | spurs | 23 | 15.7 |
| ennfrac | standby | 6 | 1.5 |
| ennfrac | startup | 24 | 20.3 |
| ennfrac | stress | 9 | 7.7 |
| ennfrac | third_mode | 6 | 4.4 |

Against 4fd818e, the release before these cuts, the sign-off's ngspice time
was measured three ways on this machine (doc/notes/run-time-and-output-2fout.md):
two full runs one after the other give 0.82 (120.7 against 99.2 CPU-minutes at 5a11909,
with the machine about a sixth slower per iteration in the second), both
trees side by side on four cores each give about 0.73, and ngspice's Newton
iterations give 0.72. The cuts are 16-period windows in spectra and power-ups,
stress to 70 ns, abstol 1e-7 and vntol 1e-4 in every transient but standby's,
and the agree bench without its ripple loop run; every row's worst moved by
at most 0.08 dB or 0.3 mV. The budget of 0.60 before more is drawn is not met,
and it stands in `signoff/pending` with the levers tried and rejected. On the
machine of the previous closing run, which read 2.28 times this machine's
CPU time for the same tree, the two-core estimate would be near 147 minutes.

## 6. Drawn core

The polyphase filter and the Gilbert cell are drawn by short Magic Tcl
scripts, `layout/enf_ppf.tcl` and `layout/enf_gilbert.tcl`, on the kit's
device generators (rppd, cap_cmim, sg13_lv_nmos, sg13_hv_nmos) and the kit's
fixed npn13G2 cell. `layout/gds_post.py` adds the rppd EXTBlock marker that
Magic does not write. Each block has its own configuration of kind analog
with the three sign-off corners: DRC with the kit's deck, LVS, capacitance
extraction and one row on the block alone. The figures of the CI run above,
all from the extracted layouts, are listed below.

| block | area (CELL.area_um2) | wiring (CELL.wiring_fF) | row | worst | limit |
|---|---|---|---|---|---|
| enf_gilbert | 4762 um2 | 176.0 fF | conversion gain at 9.2 GHz, tt / ss_cold / ff_hot worst | 2.03 dB (ff_hot) | at least -1.0 dB |
| enf_ppf | 32345 um2 | 974.1 fF | I/Q error over each range after the 64-code search | 0.182 (ss_cold, low range) | at most 0.25 |

In enf_gilbert each gm device is eight Nx=1 instances, placed in one row as
four A B B A groups so that both devices share the row's centroid. The quad
halves sit in a second row as q3 q4 q4 q3 | q5 q6 q6 q5, so each LO pair has its
own centroid and the two halves of the row are mirror images (OUTP onto OUTN,
ca onto cb), apart from one crossover of the output tracks on the axis. The
tail sink lies on the axis. Both rows end in shorted npn13G2 dummies. The
planted fault `tests/faults/gilbert_emitter_strap.patch` leaves one quad
emitter strap out of the script, and LVS catches it.

In enf_ppf the I and Q capacitor arrays are stacked, the Q array drawn as the
mirror of the I array with its own fixed capacitor, unit and resistor sizes
(the Q branches run at 1.47 times the I branches' resistance, and the I
units are 1.35 times the Q units, doc/notes/i-bank-centre.md). Within each array
the two branches of a pair (1 and 3, 2 and 4) are mirror images, and bits 1
and 2 of the two banks share a centroid exactly. The Q fixed capacitors sit
where they balance the bit-0 unit on the other side, so the Q branches share
a centroid with every unit on; the larger I fixed capacitors sit next to the
bus crossover on the axis, and with every unit on the I branches' centroids
lie 2.9 um apart along x (computed from the script's placements). na and nb
feed every branch from the centre line, the range segments and their
switches are mirrored, dummy unit capacitors (both plates on GND) fill the
arrays, and the coupling capacitors sit at the edges.

![enf_gilbert layout](doc/plots/enf_gilbert_layout.png)

![enf_ppf layout](doc/plots/enf_ppf_layout.png)

The pictures are generated from the built GDS by `layout/plot_layout.py`
(`make plots`).

The whole-divider configuration simulates both extractions in place of the
schematics. Magic's extraction of the filter holds 1160 capacitors, 847 of
them couplings under 0.3 fF (about 5 % of its capacitance), which made each
transient about three times slower. The whole-circuit benches therefore use
the filter's extraction with those couplings tied to ground at both ends
(`layout/ground_coupling.py`, so each node keeps its capacitance); signoff
checks that this netlist matches the schematic. The filter's own
configuration keeps Magic's full extraction (doc/notes/ppf-extraction-runtime.md).

## 7. Open items

Everything not met or not built yet is listed, with its reason, in
`signoff/pending`, which `make test` prints. One row is a 'tool:' row: signoff
writes a row's text conditions into the header as `.param` lines, which
ngspice rejects, so the benches include a copy of the header without them
(doc/notes/header-text-parameters.md). The others are the run-time budgets
(section 5), the output stage's own 2 fout, which cannot come down before the
filter's residual does (doc/notes/outbuf-own-2fout.md), and the leaves not
drawn yet (enf_latch, enf_mixload, enf_outbuf, enf_s2d and enf_bias).

The design contains no logic: each code bit switches its own group of filter
units directly, so there is no decoder, register or sequencer. The
specification's logic fault, its Icarus reset test and its OpenROAD flow
therefore do not apply to this release, and no pending row stands for them.
They come with the tuning-search sequencer, the first logic of the product.

The trim search chooses CI and CQ within 1 to 6 at every corner and range,
but both ends are reached (CI = 1 at ss_cold and CQ = 6 at ff_hot in the high
range), so a bank keeps one step beyond the choice there, not more; the
neighbours row holds the image one code step off the choice.

At the crossings of the ranges (doc/crossings.md, outside CI, run at commit
67df7e8 on the circuit with 20 ohm gm degeneration) every row of that file
is met: the block benches, the function bench and stress. Five Vbc figures
of the block benches lie between 0.306 and 0.361 V, over the level budget of
+0.3 V that no row holds. That file takes output power from blk_outbuf alone,
on a fixed 0.2 V pk drive. The whole circuit's output power at slow process,
2.7 V and 85 C, 9.2 GHz, is held in CI by the row pout_ss_hot, which read
-16.25 dBm in the closing run (doc/notes/pout-slow-hot.md).

One pytest case is a known miss, marked xfail: a cycle lost with the phase
running backwards is not seen by the ratio counter
(doc/notes/ratio-harmonics.md). The design review and the test that covers
each finding are in `doc/design_review.rst`; design failures met on the way,
with cause and fix, are in `doc/notes/`; the Vce of every npn13G2 is
tabulated in `doc/levels.md`.

## 8. Layout of the repository

The folders are described below.

| folder | contents |
|---|---|
| spice/ | the blocks, one subcircuit a file |
| benches/ | whole-circuit decks and command benches, the model's block runs and fit, the shared bench list (whole.toml), the crossings, sweep and datasheet configurations and the datasheet plot script; blocks/ holds the block benches |
| model/ | the real-number SystemVerilog model and its Icarus testbench |
| enfmeas/ | Python measurements (ratio, spectrum, trim choice, stress) with their tests |
| layout/ | Magic scripts of the drawn blocks, the GDS marker step, the coupling reduction and the layout plot, with tests |
| signoff/ | the configurations (whole divider, drawn Gilbert cell, drawn filter), the locked limits copy and the pending list |
| doc/ | design review, crossings, levels table, design notes and plots |
| tests/cases/ | test inputs written for this project |
| tests/faults/ | planted faults, each a patch that sign-off applies to a copy |
