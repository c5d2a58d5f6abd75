# The clock lines' offset moved RFOUT's crossings

Seen: over 30 mismatch samples at tt, 9.2 GHz, extracted core, the 4/3 fin
tone (2 fout) read -20.2 dBc at worst, -21.8 and -22.6 dBc in the next two
samples and -30.8 dBc at the median; 9 of 30 samples lay above -25 dBc. The
nominal die read -41.5 dBc. The run is `signoff sim signoff/ennfrac.toml
spurs --corner tt --at point=high9.2 --samples 30` with the spurs bench of
0b4ab81 on the circuit of 46b7609 (the circuit is the same in both).

## 1. Measurement

The spurs bench now prints, over its window of whole fin/3 periods, RFOUT's
duty at its own mean (duty_pct) and, for the clock lines v(ckp) - v(ckn),
their mean (clock_vos_mv), fundamental (clock_a_mv), 2 fout tone against
the fundamental (clock_2f_db, clock_2f_deg), the part of that tone that
acts as an offset at the crossings (clock_2f_offset_mv, -a A cos phi), and
the duty at zero (clock_duty_pct). In the same 30 samples:

| figure | range over 30 samples |
|---|---|
| clock mean | -15.1 to +16.2 mV, 8.5 mV rms |
| clock fundamental | 127 to 160 mV peak |
| clock 2 fout, in-phase part | -9.0 to +1.9 mV |
| clock duty at zero | 46.4 to 53.2 % |
| RFOUT duty | 47.9 to 51.7 % |

The clock mean is about 8.5 mV rms, against the 5-7 mV that the listed
DC sources were expected to give.

The block bench blk_duty (benches/blocks/duty_source.py) closes the loop
without the front end, as blk_third does, with ideal RF quadrature, and
gives one device group at a time its sample's draw (every kit device of
the group, all mismatch parameters). The table lists, for the five worst
samples of the spurs run, the 4/3 fin tone at RFOUT (dBc), the clock mean
(mV) and RFOUT's duty (%). The run is `signoff sim signoff/ennfrac.toml
blk_duty --corner tt --at point=high9.2 --at draws=15+22+24+27+12
--samples 27` at 0b4ab81.

| case | sample 15 | sample 22 | sample 24 | sample 27 | sample 12 |
|---|---|---|---|---|---|
| whole circuit (spurs) | -20.2 / -11.3 / 47.85 | -21.8 / -14.3 / 48.14 | -22.6 / +16.2 / 51.67 | -23.3 / -6.3 / 48.56 | -23.6 / -14.1 / 48.65 |
| block, nominal | -26.4 / -0.0 / 50.42 | -26.4 / -0.0 / 50.42 | -26.4 / -0.0 / 50.42 | -26.4 / -0.0 / 50.42 | -26.4 / -0.0 / 50.42 |
| block, every device drawn | -22.8 / -11.5 / 48.35 | -24.0 / -14.5 / 48.59 | -18.5 / +15.5 / 52.16 | -25.3 / -6.7 / 49.13 | -26.9 / -14.6 / 49.14 |
| mixer load resistors | -24.2 / +4.1 / 50.86 | -28.0 / -7.2 / 49.66 | -26.8 / -0.9 / 50.32 | -25.5 / +1.6 / 50.59 | -26.7 / -0.7 / 50.34 |
| gm pair, I cell | -26.3 / -0.0 / 50.42 | -26.8 / -0.0 / 50.36 | -26.3 / +0.0 / 50.42 | -26.2 / -0.0 / 50.45 | -26.6 / -0.0 / 50.39 |
| quads, I cell | -27.2 / -1.1 / 50.37 | -25.0 / +2.3 / 50.51 | -24.7 / +2.5 / 50.55 | -26.0 / +0.8 / 50.41 | -25.4 / +1.7 / 50.47 |
| gm pair, Q cell | -26.3 / -0.0 / 50.42 | -26.6 / -0.0 / 50.39 | -26.3 / -0.0 / 50.43 | -26.5 / -0.0 / 50.41 | -26.2 / +0.0 / 50.45 |
| quads, Q cell | -27.1 / -1.3 / 50.37 | -25.5 / +1.1 / 50.52 | -25.3 / +1.8 / 50.52 | -24.3 / +3.5 / 50.57 | -26.3 / +0.1 / 50.43 |
| mixer-load followers and sinks | -25.9 / -13.3 / 49.04 | -27.2 / -10.7 / 49.32 | -20.6 / +11.8 / 51.67 | -26.2 / -12.6 / 49.12 | -25.3 / -14.6 / 48.90 |
| master latch | -26.2 / +0.1 / 50.43 | -26.5 / -0.1 / 50.41 | -26.9 / -0.3 / 50.38 | -26.8 / -0.1 / 50.41 | -29.1 / -1.3 / 50.23 |
| slave latch | -26.7 / -0.2 / 50.40 | -28.9 / -0.6 / 50.30 | -25.9 / +0.3 / 50.47 | -27.3 / -0.4 / 50.35 | -27.0 / +0.1 / 50.42 |
| output pair, cascode, loads, sink | -25.7 / -0.0 / 49.38 | -26.5 / -0.0 / 50.38 | -25.7 / -0.0 / 50.63 | -26.4 / -0.0 / 50.14 | -24.8 / -0.0 / 50.87 |
| selector, LO followers, mode control | -26.5 / -0.0 / 50.40 | -26.3 / -0.0 / 50.42 | -26.3 / -0.0 / 50.42 | -26.4 / -0.0 / 50.41 | -26.3 / -0.0 / 50.42 |
| enf_bias | -26.4 / -0.0 / 50.42 | -26.4 / -0.0 / 50.42 | -26.4 / -0.0 / 50.42 | -26.3 / -0.0 / 50.42 | -26.4 / -0.0 / 50.42 |

With the RF ideal, the block's nominal clock carries no 2 fout (-84 dB), so
its -26.4 dBc is the output stage's own. blk_outbuf, whose sine drive is
symmetric, reads it at -24.1 dBc (second_dbc, tt). Variants of that deck
run by hand (not kept) traced it to the charge that the tail and the
cascode emitters' capacitances take at 2 fout: 100 fF more on the tail gave
-20.4 dBc, an ideal tail source -27.4 dBc, 50 fF more on the RFOUT-side
cascode emitter -22.0 dBc, and without the selector pair and its
neutralisers -25.4 dBc. The output pair as 14 Nx=1 instances a side gave
-19.6 dBc, 8 gave -21.6 dBc and 4 gave -23.9 dBc, by the collector
capacitance that they add at the cascode emitters. In the whole nominal
circuit the clock's own 2 fout (about -22 dB, from the front end) cancels
most of this floor at 9.2 GHz (-41.5 dBc).

## 2. Cause

A DC offset on the clock lines, mostly from the mixer-load followers. Each
is one Nx=2 instance at 2 mA, and its draw moves the clock mean by 11 to
15 mV in these samples, two to three times the ideal-diode figure for its
area step (sample 12: areas 0.937 and 1.242, 7.3 mV), because the emitter
and base resistances, which scale with the drawn area, carry 1 mA an
emitter. The mixer load resistors add up to 7 mV and each quad up to
3.5 mV. The gm pairs, latches, selector and bias do not move the clock
mean, and the output stage's own draw moves RFOUT's duty by at most 0.6 %.
The offset reaches RFOUT's crossings directly through the output pair, and
the latches turn it into a clock duty error, LO quadrature error and a
mixer image at 2 fout, which the clock lines then carry as well (up to
-9 mV in-phase).

## 3. Fix

The output pair is AC coupled (spice/enf_outbuf.spice). Its bases bp and
bn take the clock through 1.15 pF cap_cmim couplings with the bottom plate
on the followers' side, and both sit on one bias node vbb through matched
1 kohm rppd (1.25 ns with the base's 0.1 pF). vbb is a replica of the clock
lines' level at 0.3 mA (1.2 kohm from VCC, a diode-connected Nx=1 and a
sink), decoupled to VCC as the clock lines' own reference is. The pair is
four Nx=1 instances a side in place of one Nx=4 (half the offset at the
same floor), with four Nx=1 neutralising devices a side. The latches keep
their DC-coupled clock and their size, since the block runs show them at
or under the nominal floor. The supply rises by 0.3 mA.

The latches still see the followers' offset, which turns into an LO
quadrature error and a 2 fout tone on the clock lines that the coupling
passes. Each mixer-load follower (spice/enf_mixload.spice) is therefore
four Nx=1 instances in place of one Nx=2, at the same 2 mA.

## 4. Measured with the fix

The same 30-sample spurs run with the coupled output pair alone, on the
filter of 0b4ab81 (a new draw, since the added devices move the kit's
draws; sample N after is not sample N before):

| figure | before | after |
|---|---|---|
| 4/3 fin, worst | -20.2 dBc | -26.0 dBc |
| next two | -21.8, -22.6 dBc | -26.7, -26.8 dBc |
| median | -30.8 dBc | -30.1 dBc |
| samples above -25 dBc | 9 | 0 |
| RFOUT duty | 47.85 to 51.73 % | 49.06 to 50.73 % |
| clock mean | 8.5 mV rms | 9.2 mV rms |
| clock duty at zero | 46.4 to 53.2 % | 45.3 to 53.7 % |
| clock 2 fout, in-phase part | -9.0 to +1.9 mV | -10.8 to +1.0 mV |
| clock fundamental | 127 to 160 mV | 120 to 150 mV |
| nominal 4/3 fin | -41.5 dBc | -42.9 dBc |

The clock lines still carried the followers' offset, and the latches saw
it: the worst samples were those with the largest in-phase 2 fout on the
clock lines (sample 12: -10.8 mV), which the coupling passes. The clock
amplitude fell by about 6 % under the couplings' bottom plates.

With the re-centred I bank (i-bank-centre.md) the same run read -25.56 dBc
at worst (`make mismatch` at f4281fc), a margin of 0.56 dB. The followers
of four Nx=1 instances then gave the figures below (`make mismatch` on the
circuit of 658b030, doc/mismatch.csv), so they were kept.

| figure | coupled pair, f4281fc | and four-instance followers, 658b030 |
|---|---|---|
| 4/3 fin, worst | -25.56 dBc | -26.13 dBc |
| 4/3 fin, median | -30.97 dBc | -32.40 dBc |
| clock mean, largest | 17.95 mV | 12.52 mV |
| clock duty at zero, furthest from 50 % | 45.45 % | 52.96 % |
| clock 2 fout, in-phase part, largest | -8.51 mV | -7.65 mV |
| clock fundamental, median | 130.4 mV | 134.1 mV |
| pout, median | -15.15 dBm | -15.00 dBm |
| fin/3, worst | -24.74 dBc | -24.46 dBc |

The couplings load the clock lines with their bottom plates, and a
divider that double-toggles on a slow clock would make fclk = fin/2
self-consistent. At 4.5 GHz, -10 dBm, ff_hot, the clock lines carry
124.3 mV peak in the closing CI run of eaf86cc (spurs, window_low_low4.5
row; 126.9 mV with the coupled pair alone). blk_divider, which now also runs
at 2.25 GHz (fin/2 at 4.5 GHz, which the start-up walk passes), read ratio
errors of 3.7e-4 % at 2.25 GHz and 3.2e-4 % at 3.0 GHz at ff_hot on a clock
of 121 mV peak (`signoff sim signoff/ennfrac.toml blk_divider --corner
ff_hot --at ack=0.061`, schematic), so it divides by two there. The startup
rows (low4.5 and high9.2, codes 0/0, 7/7, 0/7, 7/0, three corners) and the
window rows are met in the closing CI run below.

## 5. Every row, before and after

The table below gives every row's worst figure in the closing CI run of
9df8a30 (before the fix and the I bank's re-centring) and in the closing CI
run of eaf86cc (`.ci/run` on a clean clone, extracted core, SIGNOFF PASS on
all three configurations). Every row is met in both.

| row | before (9df8a30) | after | unit | where, after |
|---|---|---|---|---|
| Divides by 1.5 from power-up (6.0 GHz, low range, mid code), typical | 0.00020965 | 0.00028935 | % | tt |
| Divides by 1.5 from power-up (6.0 GHz, low range, mid code) | 0.00032691 | 0.00034218 | % | ss_cold |
| Supply current at 3.0 V, typical, dividing | 32.395 | 32.709 | mA | tt |
| Correct division at -4 dBm, after trim (extracted core) | 0.00013862 | 0.00025254 | % | ss_cold point=high9.2 |
| 1/3 fin tone at the output (extracted core) | -38.485 | -37.77 | dBc | ss_cold point=high9.2 |
| fin tone at the output (extracted core) | -39.599 | -39.224 | dBc | ss_cold point=high9.2 |
| 4/3 fin image at the output | -25.03 | -25.136 | dBc | ss_cold point=high6.5 |
| Output power into 50 ohm at 9.2 GHz in | -15.152 | -15.494 | dBm | ff_hot point=high9.2 |
| Sidebands at fout +- 250 MHz, 30 mVpp 250 MHz on the supply, 6.0 GHz in (extracted core) | -43.554 | -43.4 | dBc | ss_cold |
| Model against transistors on 1/3 fin suppression, 9.2 GHz, 2 samples a corner | 2.8893 | 1.6753 | dB | ss_cold point=high9.2 sample 2 |
| Locks from power-up with the input present, at extreme codes and band edges | 0.00077981 | 0.00066756 | % | ss_cold setting=low4.5_i0q7 |
| Largest collector-emitter voltage of any npn13G2, 3.3 V supply | 1.3804 | 1.3806 | V | ss_cold vdd=3.3 |
| Correct division, 6 mismatch samples, 9.2 GHz, typical | 0.00022253 | 0.00036017 | % | tt point=high9.2 sample 3 |
| 1/3 fin tone, 6 mismatch samples, 9.2 GHz, typical | -28.872 | -27.529 | dBc | tt point=high9.2 sample 4 |
| fin tone, 6 mismatch samples, 9.2 GHz, typical | -32.104 | -31.087 | dBc | tt point=high9.2 sample 4 |
| 4/3 fin image, 6 mismatch samples, 9.2 GHz, typical | -25.479 | -30.164 | dBc | tt point=high9.2 sample 4 |
| 1/3 fin tone, typical (stretch) | -41.656 | -40.535 | dBc | tt point=high9.2 |
| fin tone, typical (stretch) | -42.064 | -41.385 | dBc | tt point=high9.2 |
| 4/3 fin image, typical (stretch) | -26.959 | -26.271 | dBc | tt point=high6.5 |
| Largest sg13_lv_nmos terminal voltage, 3.3 V supply, typical (vlogic 1.2 V) | 1.1773 | 1.1775 | V | tt vdd=3.3 |
| Largest sg13_lv_nmos terminal voltage, 3.3 V supply, slow cold (vlogic 1.08 V) | 1.0613 | 1.0615 | V | ss_cold vdd=3.3 |
| Largest sg13_lv_nmos terminal voltage, 3.3 V supply, fast hot (vlogic 1.32 V) | 1.2925 | 1.2928 | V | ff_hot vdd=3.3 |
| Gate-line loop peaking (2.3 dB is 45 degrees of phase margin) | 0 | 0 | dB | tt |
| Worst I/Q error over the range's band after the AC trim search | 0.1822 | 0.1826 |  | ff_hot point=low4.5 |
| Worst 4/3 fin image with either code one step off the trimmed pair, 9.2 GHz, slow cold | -26.493 | -27.485 | dBc | ss_cold point=high9.2 |
| 4/3 fin image, 6 mismatch samples, 9.2 GHz, typical: the project's margin | new row | -30.164 | dBc | tt point=high9.2 sample 4 |
| Largest collector-emitter voltage of any npn13G2, 3.3 V supply, 9.2 GHz, code 0/0 | 1.3828 | 1.3829 | V | ss_cold setting=high9.2_i0q0 vdd=3.3 |
| Largest sg13_lv_nmos terminal voltage, 3.3 V, 9.2 GHz, code 0/0, typical (vlogic 1.2 V) | 1.1785 | 1.1784 | V | tt setting=high9.2_i0q0 vdd=3.3 |
| Largest sg13_lv_nmos terminal voltage, 3.3 V, 9.2 GHz, code 0/0, slow cold (vlogic 1.08 V) | 1.0622 | 1.0621 | V | ss_cold setting=high9.2_i0q0 vdd=3.3 |
| Largest sg13_lv_nmos terminal voltage, 3.3 V, 9.2 GHz, code 0/0, fast hot (vlogic 1.32 V) | 1.2938 | 1.2938 | V | ff_hot setting=high9.2_i0q0 vdd=3.3 |
| Model's 4/3 fin image, 9.2 GHz, typical (model, from block runs) | -36.465 | -33.588 | dBc | tt point=high9.2 |
| Correct division at -10 dBm, 4.5 GHz, after trim | 4.3566e-05 | 5.4651e-05 | % | ff_hot pin_dbm=-10 point=low4.5 |
| Correct division at -10 dBm, 9.2 GHz, after trim | 0.00017818 | 0.00015788 | % | ss_cold pin_dbm=-10 point=high9.2 |
| Correct division at +2 dBm, 4.5 GHz, after trim | 0.00016753 | 7.3014e-05 | % | ff_hot pin_dbm=2 point=low4.5 |
| Correct division at +2 dBm, 9.2 GHz, after trim | 0.00015997 | 0.00031391 | % | ss_cold pin_dbm=2 point=high9.2 |
| Largest collector-emitter voltage of any npn13G2, 3.3 V supply, +2 dBm in | 1.3879 | 1.388 | V | ss_cold pin_dbm=2 vdd=3.3 |
| Largest sg13_lv_nmos terminal voltage, 3.3 V, +2 dBm in, typical (vlogic 1.2 V) | 1.1777 | 1.178 | V | tt pin_dbm=2 vdd=3.3 |
| Largest sg13_lv_nmos terminal voltage, 3.3 V, +2 dBm in, slow cold (vlogic 1.08 V) | 1.0615 | 1.0618 | V | ss_cold pin_dbm=2 vdd=3.3 |
| Largest sg13_lv_nmos terminal voltage, 3.3 V, +2 dBm in, fast hot (vlogic 1.32 V) | 1.293 | 1.2933 | V | ff_hot pin_dbm=2 vdd=3.3 |
| Supply current with IBIAS open, RFIN off, 3.3 V, either RATIO level | 4.1101 | 4.1126 | uA | ff_hot ratio=1 vdd=3.3 |
| Gate line at the end of the standby run, IBIAS open, 3.3 V | 0.0020656 | 0.0017852 | mV | tt ratio=1 vdd=3.3 |
| Divides by 1.5 after IBIAS steps from open to 100 uA, input present, 3.3 V | 0.0017784 | 0.0025835 | % | ss_cold setting=high9.2_i7q7 vdd=3.3 |
| Lock time after IBIAS steps from open to 100 uA, 3.3 V | 35.6 | 35.523 | ns | ff_hot setting=high9.2_i7q7 vdd=3.3 |
| Largest collector-emitter voltage of any npn13G2 through the enable step, 3.3 V | 1.2629 | 1.2642 | V | ss_cold setting=high9.2_i7q7 vdd=3.3 |
| Largest sg13_lv_nmos terminal voltage through the enable step, 3.3 V, typical (vlogic 1.2 V) | 1.1841 | 1.1841 | V | tt setting=high9.2_i7q7 vdd=3.3 |
| Largest sg13_lv_nmos terminal voltage through the enable step, 3.3 V, slow cold (vlogic 1.08 V) | 1.0682 | 1.0682 | V | ss_cold setting=high9.2_i7q7 vdd=3.3 |
| Largest sg13_lv_nmos terminal voltage through the enable step, 3.3 V, fast hot (vlogic 1.32 V) | 1.2991 | 1.2991 | V | ff_hot setting=high9.2_i7q7 vdd=3.3 |
| Divides by 3 with RATIO = 1, -4 dBm, after trim, band edges | 0.00011807 | 0.00024044 | % | ss_cold point=high9.2 |
| Output power into 50 ohm with RATIO = 1, band edges | -14.5 | -14.501 | dBm | ss_cold point=high9.2 |
| 2/3 fin tone at the fin/3 output, RATIO = 1, band edges | -24.729 | -24.591 | dBc | ss_cold point=high9.2 |
| RATIO toggled 0 to 1 while locked, 6.0 GHz, low range: worst ratio error of both windows | 0.0063823 | 0.0073461 | % | ss_cold |
