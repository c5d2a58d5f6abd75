# ennfrac: divide-by-1.5 LO generator, IHP SG13G2

## 1. Description

ennfrac takes a synthesizer output between 4.5 and 9.2 GHz and delivers exactly
2/3 of its frequency at a 50 ohm output. It is a semidynamic (regenerative)
fractional divider. An RC polyphase filter splits the input into I and Q, two
Gilbert cells of an image-rejection mixer multiply them by fout/2 in
quadrature, and the mixer's load drives a static divide-by-2 that makes that
fout/2. The mixer keeps the lower sideband, fin - fout/2 = fout, so
fout = 2 fin/3 and fout/2 = fin/3. The filter covers the band in two ranges,
switched by the RANGE pin, and its I and Q capacitors are trimmed by two 3-bit
codes so that its I/Q error stays small at every corner.

The block diagram below shows the signal path and the bias.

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

All blocks are hand-written SPICE on the kit's npn13G2, sg13_hv_nmos,
sg13_lv_nmos, rppd and cap_cmim devices. The filter (enf_ppf) and the Gilbert
cell (enf_gilbert) are drawn and extracted; the other blocks are schematics
with estimated wire loads. A real-number model in SystemVerilog
(model/enf_model.sv) carries the design's figures across the band.

## 2. Pins

The pins are listed below.

| pin | direction | function | level |
|---|---|---|---|
| VCC, GND | supply | supply | 2.7 to 3.3 V |
| RFIN | input | RF input, 50 ohm on chip | -4 dBm from 50 ohm, 0 V DC |
| RFOUT | output | 50 ohm back-terminated open collector | into 50 ohm through a DC block |
| IBIAS | input | bias current; open = power-down | 100 uA into the pin, 1 Mohm to GND on chip |
| RANGE | input | 1 = high range (6.5 to 9.2 GHz), 0 = low range (4.5 to 6.5 GHz) | 0 or vlogic, 50 kohm pull-down |
| RATIO | input | 0 = RFOUT at 2/3 fin (default), 1 = RFOUT at fin/3 | 0 or vlogic, 50 kohm pull-down |
| CI2..CI0 | input | I trim code, binary 0 to 7 | 0 or vlogic, 50 kohm pull-down |
| CQ2..CQ0 | input | Q trim code, binary 0 to 7 | 0 or vlogic, 50 kohm pull-down |

## 3. Operating conditions

The design is specified and verified at the three corners below. vlogic is
the level of the range and code pins.

| corner | MOS process | supply | temperature | passives and HBT | vlogic |
|---|---|---|---|---|---|
| tt | typical | 3.0 V | 27 C | typical | 1.2 V |
| ss_cold | slow | 2.7 V | -40 C | worst case | 1.08 V |
| ff_hot | fast | 3.3 V | 85 C | best case | 1.32 V |

VCC rises from 0 in 50 ns or more (at most 66 V/us), as in every power-up
run. A faster rise can put more than 1.5 V across an npn13G2 of the input
buffer. The stress bench at ff_hot and 3.3 V, on a copy of the project with
the ramp of VCC and the logic levels shortened (outside CI, at 51e7954), read the largest Vce of the
input pair (xs2d.xq1) at 1.08 V for a 10 ns rise, 1.40 V for 5 ns and 2.21 V
for 2 ns, and the largest sg13_lv_nmos terminal voltage at 1.29 V for 5 ns
and 1.55 V for 2 ns (vlogic 1.32 V).

Output power is also held at slow process, 2.7 V and 85 C with the slow
corner's passives and HBT (row pout_ss_hot), where it is least
(doc/notes/pout-slow-hot.md).

Every testbench drives RFIN from a 50 ohm source (0.4 V EMF, -4 dBm available)
with a 50 fF pad estimate, loads RFOUT with 50 ohm through 20 pF, feeds IBIAS
from a current source with 1 pF and each logic pin from its level through
1 kohm.

## 4. Electrical characteristics

The table below is signoff's spec/table.md of the CI run named in section 15.
Every transistor row simulates the drawn core extracted (enf_ppf and
enf_gilbert, capacitance only) with the other blocks as schematics; signoff
writes "on the schematic" in its status column because those other blocks
have no layout. The last column says where each figure comes from.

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

## 5. Trim codes

At each corner and range the code pair is the one that minimises the worst I/Q
error over the range in an AC sweep of the whole circuit at its operating
point over all 64 codes (the extracted filter). The codes (CI/CQ) that the CI
run's spurs bench chose are listed below, with the worst I/Q error in
brackets.

| corner | low range (4.5 to 6.5 GHz) | high range (6.5 to 9.2 GHz) |
|---|---|---|
| tt | 3/3 (0.180) | 2/5 (0.170) |
| ss_cold | 2/2 (0.168) | 1/4 (0.156) |
| ff_hot | 6/3 (0.182) | 4/6 (0.172) |

Both codes lie within 1 to 6 at every corner and range, so each bank keeps at
least one step beyond the choice; every trim row is met. A production part
takes its code from a tuning search, which is not part of this release.

Under mismatch the chosen code moves by a step or so (at tt in the high range
the 30 samples of section 14 chose 3/3 in 16 and 2/5 in 14, against 2/5
nominal, doc/mismatch.csv).
The I/Q error against code at tt is plotted below (generated by
benches/datasheet_plots.py from spurs runs at tt, make datasheet-runs at
commit bbf005c). That run predates the re-centring of both banks, so its
curves sit about one code higher than the table above; it was not rerun.

![I/Q error against code, tt](plots/iq_error_vs_code.png)

## 6. Power-up and lock

The divider starts and locks from power-up with the input present. The startup
rows ramp VCC and the logic levels from 0 in 50 ns with the band-edge inputs
and the extreme codes applied, and hold the ratio to 2/3 within 0.01 %. In the
CI run the worst ratio error of the 24 startup runs was 0.0019 % (ss_cold, 4.5
GHz, code 0/7), and the divider settled between 34.8 ns (ff_hot) and 40.8 ns
(ss_cold) after the start of the ramp, before the supply had reached its final
value. The plot below shows one such run at tt (4.5 GHz, code 0/7; generated
by benches/datasheet_plots.py from make datasheet-runs at commit bbf005c): the
divider starts toggling near 37 ns, with VCC at about 2.2 V, and is locked
within a few periods.

![Lock from power-up, tt](plots/lock.png)

## 7. Supply current and power

The supply current of the function bench in the closing CI run (section 15),
averaged over 68 to 76 ns with the divider locked at 6.0 GHz, is listed
below. The specification holds it to 40 mA at 3.0 V, typical; the other two
corners are printed and not held by a row.

| corner | supply | current | power |
|---|---|---|---|
| tt | 3.0 V | 32.7 mA | 98.1 mW |
| ss_cold | 2.7 V | 30.5 mA | 82.3 mW |
| ff_hot | 3.3 V | 34.5 mA | 113.7 mW |

## 8. Device stress

At 3.3 V, from power-up through lock, the largest collector-emitter voltage
of any npn13G2 and the largest voltage between any two terminals of any
sg13_lv_nmos are held by rows at every corner. The worst figures of the CI run
are listed below.

| corner | conditions | largest Vce (device) | largest lv terminal voltage | limit (Vce / lv) |
|---|---|---|---|---|
| tt | 3.3 V, 6.0 GHz, code 4/4 | 1.264 V | 1.178 V | 1.5 V / 1.2 V |
| ss_cold | 3.3 V, 6.0 GHz, code 4/4 | 1.374 V (xs2d.xq1, during power-up) | 1.061 V (a filter switch, gate to body) | 1.5 V / 1.08 V |
| ff_hot | 3.3 V, 6.0 GHz, code 4/4 | 1.160 V | 1.293 V | 1.5 V / 1.32 V |
| tt | 3.3 V, 9.2 GHz, code 0/0 | 1.269 V | 1.179 V | 1.5 V / 1.2 V |
| ss_cold | 3.3 V, 9.2 GHz, code 0/0 | 1.378 V | 1.063 V | 1.5 V / 1.08 V |
| ff_hot | 3.3 V, 9.2 GHz, code 0/0 | 1.165 V | 1.295 V | 1.5 V / 1.32 V |

The Vce of every npn13G2 at each corner is tabulated in doc/levels.md.

## 9. Input return loss

S11 at the RFIN pad is taken from an AC analysis of the whole circuit at its
operating point, with the pad estimate, at each range's trim code, in 50 MHz
steps (`make datasheet-benches`, benches/return_loss.py, run at commit bbf005c
on the same circuits and layouts as the CI run). No row holds it. The worst
figures are listed below; both lie at the top of their range.

| corner | low range, worst S11 | high range, worst S11 |
|---|---|---|
| tt | -15.5 dB at 6.5 GHz | -12.8 dB at 9.2 GHz |
| ss_cold | -15.3 dB at 6.5 GHz | -12.5 dB at 9.2 GHz |
| ff_hot | -15.2 dB at 6.5 GHz | -12.8 dB at 9.2 GHz |

![S11 over both ranges](plots/s11.png)

## 10. Output noise floor (estimate)

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the output noise of this clocked circuit cannot be simulated.
The figures below are an estimate: the small-signal noise density at RFOUT
from `.noise` at the operating point (benches/noise.py, make
datasheet-benches at commit bbf005c), at each range's trim code, referred to
the -14.0 dBm carrier of the spurs bench at tt and 9.2 GHz. They leave out the
noise that the switching folds down and the divider's phase noise.

| corner | at fout = 3.0 GHz (4.5 GHz in) | at fout = 6.13 GHz (9.2 GHz in) |
|---|---|---|
| tt | -154.9 dBm/Hz, -140.9 dBc/Hz | -155.2 dBm/Hz, -141.2 dBc/Hz |
| ss_cold | -154.2 dBm/Hz, -140.1 dBc/Hz | -154.6 dBm/Hz, -140.5 dBc/Hz |
| ff_hot | -155.9 dBm/Hz, -141.8 dBc/Hz | -156.1 dBm/Hz, -142.1 dBc/Hz |

At the operating point the two Gilbert cells give 75 to 84 % of this noise,
the mixer load 11 to 17 % and the output buffer 4 to 7 %.

## 11. Real-number model

model/enf_model.sv models the divider from the filter's gain per code and
frequency to RFOUT. Its parameters come from block runs that the bench makes
at its own corner and mismatch sample (benches/model_blocks.py): the trim
search's AC sweep of the extracted filter, a front-end run for the input
buffer's limiting and harmonics, an AC run for its output impedance, and four
loop runs of enf_ppf, enf_irm, enf_div2 (clocked from the mixer load) and
enf_outbuf (nominal, I drive up a quarter, Q drive up a quarter, supply
ripple). The model's equations and the fit are described in
benches/model_blocks.py and doc/notes/model-fit.md.
The model's divider is clocked from the model's own clock-line crossings, so
the image rides into the LO timing as it does on transistors.

The model and the transistors agree on fin/3 at 9.2 GHz on two mismatch
samples at each corner, as the table below shows (agree bench of the closing
CI run, section 15; each tone stands more than 55 dB above its FFT floor).

| corner | sample | code | model fin/3 | transistor fin/3 | model floor | transistor floor | difference |
|---|---|---|---|---|---|---|---|
| tt | 1 | 2/5 | -38.18 dBc | -37.85 dBc | -126.9 dBc | -99.8 dBc | 0.33 dB |
| tt | 2 | 2/5 | -30.39 dBc | -31.95 dBc | -123.7 dBc | -96.4 dBc | 1.56 dB |
| ss_cold | 1 | 1/4 | -36.09 dBc | -35.43 dBc | -127.1 dBc | -93.4 dBc | 0.66 dB |
| ss_cold | 2 | 1/4 | -29.33 dBc | -32.19 dBc | -121.0 dBc | -89.8 dBc | 2.86 dB |
| ff_hot | 1 | 4/6 | -40.24 dBc | -40.10 dBc | -125.2 dBc | -101.9 dBc | 0.14 dB |
| ff_hot | 2 | 4/6 | -30.16 dBc | -30.97 dBc | -125.3 dBc | -101.7 dBc | 0.81 dB |

The row allows 3 dB. The 2.86 dB of ss_cold, sample 2, lies between the
model's loop runs and the whole circuit: the fit follows its loop runs
within 0.1 dB there (doc/notes/pout-slow-hot.md). On the nominal circuit at
tt and 9.2 GHz (model bench of the same run) the model gives fin/3 -40.1
dBc, fin -42.0 dBc, 4/3 fin -33.8 dBc and -14.4 dBm, where the spurs bench's
transistors give -40.7 dBc, -42.0 dBc, -31.9 dBc and -14.1 dBm.

The model's 4/3 fin at 9.2 GHz, tt, is held by its own row (model_image,
at most -10 dBc), which the planted Q-tail fault drives over the limit.

`make sweep` runs the model over both ranges in 50 MHz steps at each corner,
with block runs at each range's centre and the code that the trim search
picked there. In the run at commit 7405099 (the code of the CI run, with one
note added) none of the 288 points misses a limit of the specification in
the model, and the divider divides by 1.5 at every one. The worst fin/3 is
-41.8 dBc, the worst fin -44.3 dBc and the worst 4/3 fin -23.8 dBc (all at
ss_cold), and the least output power is -14.5 dBm (ff_hot and ss_cold, low
range). doc/sweep.md gives the figures of each corner and range, and
doc/sweep.csv holds every point. The plot shows the sweep's spurs and output
power (lines, model) with the transistor rows of the CI run (markers); it is
generated by benches/datasheet_plots.py from doc/sweep.csv and the run's
values.csv.

![Spurs and output power over the band](plots/sweep.png)

## 12. Layout

The filter and the Gilbert cell are drawn by Magic Tcl scripts
(layout/enf_ppf.tcl, layout/enf_gilbert.tcl) on the kit's device generators
and its fixed npn13G2 cell, and each passes DRC and LVS in its own
configuration. Their areas and wiring capacitance from the CI run are listed
below.

| block | area | wiring capacitance | row on the block alone (worst of three corners) |
|---|---|---|---|
| enf_gilbert | 4762 um2 | 176.0 fF | conversion gain at 9.2 GHz, 2.03 dB (at least -1 dB) |
| enf_ppf | 32345 um2 | 974.1 fF | I/Q error after the 64-code search, 0.182 (at most 0.25) |

In enf_gilbert each gm device is eight Nx=1 instances in four A B B A groups,
the quad halves sit in a second row with each LO pair on its own centroid,
and the tail sink lies on the axis. In enf_ppf the I and Q arrays are mirror
images, the banks' bits share centroids, and dummy units fill the arrays. The
pictures are generated from the built GDS by layout/plot_layout.py.

![enf_gilbert](plots/enf_gilbert_layout.png)

![enf_ppf](plots/enf_ppf_layout.png)

## 13. Modes, power-down and input window

The figures of this section come from a later CI run than the rest: `.ci/run`
on a clean clone of commit 9df8a30 (2026-12-24), whole circuit with the
extracted core, SIGNOFF PASS on all three configurations.

With RATIO = 1 RFOUT carries fin/3. The fin/3-mode runs (bench third_mode,
after trim, -4 dBm) are listed below.

| corner | input | ratio error | output power | 2/3 fin | fin | supply |
|---|---|---|---|---|---|---|
| tt | 4.5 GHz | 7.4e-5 % | -13.46 dBm | -29.8 dBc | -10.8 dBc | 32.3 mA |
| tt | 9.2 GHz | 1.1e-4 % | -13.97 dBm | -26.0 dBc | -13.9 dBc | 32.3 mA |
| ss_cold | 4.5 GHz | 2.1e-5 % | -13.92 dBm | -27.4 dBc | -11.0 dBc | 30.1 mA |
| ss_cold | 9.2 GHz | 1.2e-4 % | -14.50 dBm | -24.7 dBc | -14.6 dBc | 30.0 mA |
| ff_hot | 4.5 GHz | 6.6e-5 % | -13.43 dBm | -32.4 dBc | -10.7 dBc | 34.1 mA |
| ff_hot | 9.2 GHz | 9.8e-5 % | -13.87 dBm | -27.4 dBc | -13.4 dBc | 34.1 mA |

The 2/3 fin tone is held to -20 dBc and the output power to -17 dBm; fin,
the square wave's third harmonic, is printed only. RATIO toggled from 0 to 1
and back to 0 while locked at 6.0 GHz keeps every LO period within 0.2 % of
3/fin. In the closing CI run (section 15) the ratio is within 0.0073 % of
fin/3 in the window after the rise and within 0.0043 % of 2/3 fin in the
window after the fall (ss_cold, the worst corner; the windows open 14 ns after
each edge, while the test load's DC block recovers).

With IBIAS open and RFIN off, the supply current at 3.3 V after 4 us is 3.6,
3.2 and 4.1 uA (tt, ss_cold, ff_hot) at either RATIO level, and the gate
line ends within 3 uV of ground. About 3.5 uA of it flows in the input
followers' 1.5 Mohm keepers. When IBIAS steps from open to 100 uA with VCC at
3.3 V and the input present, the divider locks 34.5 to 35.5 ns after the
step and divides within 0.0018 %, the largest Vce is 1.264 V and every
sg13_lv_nmos terminal pair stays within its corner's vlogic (1.184, 1.068
and 1.299 V, tt, ss_cold and ff_hot).

The division holds from -10 to +2 dBm at the band edges. In CI each level
and edge runs at one corner (ratio error at most 1.8e-4 %); all three
corners were run once outside CI on the circuit before the selector and
power-down circuits (doc/notes/input-window.md), where every spur and output
power figure also met the specification's limits at both levels. At +2 dBm
and 3.3 V the input pair's largest Vbc is 0.49, 0.46 and 0.44 V and its
least Vce after power-up 0.48, 0.44 and 0.41 V (ss_cold, tt, ff_hot); the
largest Vce of any npn13G2 is 1.388 V (ss_cold). The least input that
divides at tt, found by `make sensitivity` on that earlier circuit, runs
from -23 dBm at 4.5 GHz to -47 dBm at 8.5 GHz (doc/sensitivity.csv).

![Sensitivity, tt](plots/sensitivity.png)

## 14. Spurs under mismatch

4/3 fin is twice fout, so any offset that moves RFOUT's crossings puts a tone
there. The output pair therefore takes the clock lines through 1.15 pF
couplings onto one bias node, and each side of the pair, and each clock
follower, is four Nx=1 instances. The spurs bench prints RFOUT's duty and the
clock lines' mean, fundamental and 2 fout tone with every spur run.

The table below gives the worst and median of 30 mismatch samples at tt,
9.2 GHz, -4 dBm, after each sample's own trim (`make mismatch` at 67f7b7e, the
circuit of this release, extracted core, doc/mismatch.csv). CI holds the 4/3 fin tone on six of these samples to
-25 dBc (row image_mismatch_margin).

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

The output stage makes a 2 fout tone of its own (-24.4 dBc at tt on a
symmetric 189 mV drive, blk_outbuf), which at 9.2 GHz cancels most of the
clock lines' in-phase 2 fout. A stage with that tone taken down to -37 dBc
read the 4/3 fin tone at -21.4 dBc worst and -25.4 dBc median over 30
samples on the circuit of f1433f9, so the change is not in this release
(doc/notes/outbuf-own-2fout.md).

## 15. Verification

The figures of sections 4, 5, 7 and 12, and the agreement table of section
11, come from the closing CI run of this release: `.ci/run` on a clean clone of commit 51e7954 (2026-12-25, HOME empty,
an 8-core machine, 19.0 minutes, exit status 0), which ran `make` (the function
bench at tt, met), the Python tests (192 passed, one listed miss) and
`signoff run` on each configuration in signoff/. All three gave SIGNOFF PASS:
enf_gilbert (DRC, LVS, extraction, its row and its layout fault), enf_ppf
(DRC, LVS, extraction and its row) and ennfrac (every row at its corners and
samples, and both planted circuit faults caught). Sections 6 and 8, and section 11 outside its agreement table,
come from an earlier CI run, on a clean clone of commit 22167fb (2026-12-23),
before the selector, the power-down circuits, the AC-coupled output pair and
the re-centred trim banks; they were not rerun. Section 13 names its own run
(9df8a30) except for the mode switch, which comes from the closing run, and
section 14 its `make mismatch` run. The figures of sections 9 and 10 come
from `make datasheet-benches`, and the sweep of section 11 from `make sweep`,
both outside CI.

## 16. Not covered

- Phase noise and the noise that the switching folds down: ngspice has no
  periodic noise analysis (section 10 is a small-signal estimate).
- Layout of enf_s2d, enf_mixload, enf_latch, enf_outbuf and enf_bias: they
  are simulated as schematics with estimated wire loads, and the pad, its ESD
  and the package are a 50 fF estimate.
- Corners beyond the three of section 3, except output power at slow
  process, 2.7 V and 85 C (row pout_ss_hot): the crossings were run once
  outside CI with block benches, the function bench and stress
  (doc/crossings.md, on the circuit with 20 ohm gm degeneration), and five
  block Vbc figures there lie 6 to 61 mV over the +0.3 V level budget that
  no row holds.
- A tuning-search sequencer: it comes in a later release, so the trim code is
  set from outside and the design holds no logic.
- Supply ripple at frequencies other than 250 MHz, and inputs other than a
  single tone from -10 to +2 dBm (section 13).
- The output stage's own 2 fout: on a symmetric sine drive blk_outbuf reads
  it at -24.4 dBc (tt, schematic), and in the whole circuit the clock's own
  2 fout cancels most of it; no row holds the floor alone
  (doc/notes/clock-line-duty.md).
- With RFIN absent the divider loop runs free near 2.5 to 2.7 GHz of LO, and
  RFOUT carries that tone (doc/notes/free-running-loop.md).
