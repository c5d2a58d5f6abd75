# Source of fin/3 under mismatch: the gm pair's DC offset

fin/3 at RFOUT under mismatch is the DC current difference of the Gilbert
cells' gm pairs, commutated by the quads at the LO rate. Every other device
group of the loop moves fin/3 by 15 dB or more less for the same offset. The
figures below are from the schematic at tt, high9.2 (9.2 GHz, high range).

## 1. Bench

The block bench blk_third (benches/blocks/third_source.py) closes the loop
of the whole circuit without the front end: enf_irm (both enf_gilbert cells
and enf_mixload), enf_div2 clocked from the mixer load, and enf_outbuf on
the same clock lines into 50 ohm through 20 pF, with enf_bias for vbn and
vb_gm. The RF quadrature comes from ideal sines behind the filter's branch
impedance (150 ohm, 120 fF) and the filter's own 0.5 pF cap_cmim output
couplings with their 50 fF plate estimates. The EMF (70 mV) puts 66.5 mV
peak differential on the gm bases at 9.2 GHz, as in the nominal whole
circuit. fin/3 is read on the last 48 whole fin/3 periods of a 40 ns run
from the operating point, as the spurs bench reads it.

With mismatch samples, each sample first loads the whole circuit of the
spurs bench (same deck structure, so the same draws) and reads every drawn
value of the blocks: the area of each npn13G2, delvto, factuo, w and l of
each MOS, the three mismatch numbers of each rppd and the scale of each
cap_cmim. The block deck then sets every device by `alter`, either to its
nominal value or to the sample's draw. The draws read this way were checked
against the sample-4 spurs deck itself (four npn13G2 areas, one rppd and one
MOS value, printed from that deck: equal to the last digit).

## 2. Figures

The table lists fin/3 at RFOUT in dBc for each case. "step 0.10" gives one
side of the pair +5 % area and the other -5 % (one sigma of the difference of
two devices of two Nx=1 instances each), all else nominal. The sample columns
set only that group to the sample's draw, with the pair's relative area step
in parentheses. "draw" sets every device as drawn; the first row is the
whole-circuit spurs figure of the same sample.

| case | step 0.10 | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 | sample 6 |
|---|---|---|---|---|---|---|---|
| whole circuit (spurs) | | -28.2 | -48.3 | -31.8 | -18.8 | -35.1 | -32.3 |
| block, every device as drawn | | -26.7 | -53.0 | -31.5 | -19.4 | -34.6 | -32.9 |
| block, npn13G2 as drawn | | -26.5 | -49.7 | -30.9 | -19.4 | -35.3 | -32.9 |
| block, MOS, rppd, cap_cmim as drawn | | -45.7 | -46.3 | -44.1 | -47.9 | -49.6 | -46.4 |
| all nominal (floor) | -47.1 | -47.1 | -47.1 | -47.1 | -47.1 | -47.1 | -47.1 |
| gm pair, I cell | -27.7 | -32.9 (-0.058) | -42.1 (+0.014) | -40.9 (+0.017) | -26.0 (+0.120) | -41.4 (-0.021) | -36.4 (+0.034) |
| gm pair, Q cell | -29.2 | -26.2 (+0.135) | -56.0 (+0.008) | -31.6 (+0.079) | -21.6 (+0.225) | -42.4 (+0.030) | -51.1 (+0.017) |
| quad pair at ca, I cell | -43.4 | -47.9 (-0.089) | -38.2 (+0.174) | -48.3 (-0.044) | -45.6 (-0.018) | -47.0 (-0.003) | -48.4 (-0.079) |
| quad pair at cb, I cell | -45.6 | -46.0 (+0.266) | -47.6 (-0.027) | -46.7 (+0.004) | -48.6 (-0.161) | -48.1 (-0.002) | -40.5 (-0.294) |
| quad pair at ca, Q cell | -42.9 | -39.4 (+0.205) | -48.2 (-0.011) | -49.4 (-0.180) | -50.3 (-0.071) | -49.6 (-0.211) | -51.1 (-0.055) |
| quad pair at cb, Q cell | -44.9 | -50.8 (-0.103) | -52.2 (-0.060) | -51.2 (+0.007) | -43.4 (+0.032) | -49.1 (-0.033) | -44.1 (+0.167) |
| clock pair, master latch | -47.7 | -46.3 (-0.154) | -48.2 (+0.197) | -46.8 (-0.060) | -47.2 (+0.014) | -47.0 (-0.019) | -50.8 (+0.413) |
| clock pair, slave latch | -47.3 | -46.6 (-0.191) | -47.4 (+0.238) | -47.3 (+0.101) | -45.9 (-0.385) | -46.7 (-0.176) | -47.3 (+0.096) |
| track pair, master | -46.6 | -46.9 (+0.023) | -47.1 (+0.003) | -47.6 (-0.113) | -44.8 (+0.383) | -48.3 (-0.280) | -46.0 (+0.192) |
| track pair, slave | -46.6 | -48.2 (-0.209) | -47.0 (+0.014) | -48.1 (-0.201) | -46.9 (+0.036) | -48.0 (-0.172) | -47.3 (-0.048) |
| hold pair, master | -46.9 | -47.5 (-0.190) | -46.6 (+0.157) | -47.2 (-0.045) | -47.4 (-0.146) | -46.9 (+0.112) | -46.7 (+0.149) |
| hold pair, slave | -46.8 | -46.8 (+0.076) | -47.6 (-0.165) | -46.8 (+0.074) | -47.2 (-0.077) | -47.2 (-0.054) | -47.2 (-0.025) |
| mixer-load followers | -47.3 | -46.4 (-0.104) | -47.2 (+0.035) | -46.9 (+0.142) | -46.3 (-0.112) | -47.3 (+0.082) | -46.8 (-0.032) |
| output buffer pair | -47.1 | -47.0 (-0.015) | -47.1 (-0.028) | -47.1 (+0.074) | -47.1 (-0.032) | -47.1 (-0.165) | -47.2 (-0.051) |
| output buffer cascode | -47.1 | -47.1 (-0.009) | -47.1 (+0.055) | -47.1 (-0.102) | -47.1 (+0.171) | -47.1 (-0.123) | -47.1 (-0.196) |

The block bench follows the whole circuit within 1.5 dB in five samples and
4.7 dB in sample 2, where fin/3 is near the floor. Sample 4 drew its Q gm
pair 0.225 apart (xq1a 1.179, xq1b 1.208 against xq2a 0.822, xq2b 1.082),
a 2.25 sigma step, and its I pair 0.120 apart.

The runs are:

| run | command |
|---|---|
| whole circuit, six samples | `signoff sim signoff/ennfrac.toml spurs --corner tt --at point=high9.2 --samples 6 --out build/work/s6 -j 3` |
| sample columns | `signoff sim signoff/ennfrac.toml blk_third --corner tt --at point=high9.2 --samples 6 --out build/work/third_s6 -j 3` |
| step 0.10 column | `signoff sim signoff/ennfrac.toml blk_third --corner tt --at point=high9.2 --out build/work/third_unit -j 1` |
| RF drive doubled | `signoff sim signoff/ennfrac.toml blk_third --corner tt --at point=high9.2 --at cases=gm_i+gm_q --at emf=0.14 --samples 4 --out build/work/third_emf2 -j 2` |

The optional `cases` parameter keeps only the named groups (joined by +);
the nominal and whole-draw cases always run.

## 3. Cause

A DC difference dI between the gm collectors is switched from one load to
the other at every LO edge, so it reaches the mixer load as a square wave at
fin/3, while the wanted output is the RF current converted at 9.2 GHz. The
ratio is dI against the RF current, and at 9.2 GHz the filter leaves only
33 mV peak on each gm base, so the RF current is small. 20 ohm or 40 ohm of
degeneration divides dI and the RF current alike, which is why attempt 2
(40 ohm) did not help. Doubling the RF at the gm bases in the block bench
lowered fin/3 of sample 4 from -19.4 to -29.3 dBc.

The I and Q cells' contributions lie 90 degrees apart (163 and 253 degrees
against LO_I in the step runs), since their LOs are in quadrature, so they
add in power. The loop then carries the tone around: fin/3 on the divider
clock shifts alternate clock edges, which skews the LO duty cycle. With the
Q gm pair of sample 4 alone, the clock carries fin/3 at -18.0 dBc and LO_Q
a second harmonic at -30.3 dB, and that second harmonic mixes fin down to
fin/3 again. The quads, whose offset only moves the LO crossings, read 15 dB
lower for the same step, and the latches, mixer-load followers and output
buffer stay at the -47.1 dBc floor.

With both gm pairs at 0.10 per sigma, fin/3 is near a Rayleigh variable of
scale 0.038 (-28.4 dBc). A sample then exceeds -20 dBc with a probability of
3 % and -23 dBc with 18 %.

## 4. Fix

The fix acts at the gm pair. A sharper or larger LO (an LO buffer, or more
swing within the quad's Vbc budget) acts on the quads' share only, which is
the -43 to -46 dBc lines of the table. More RF at 9.2 GHz would need the
input buffer and the filter redesigned, which the figures do not call for. The candidate chosen is more Nx=1 instances per gm device: each
gm device becomes eight Nx=1 instances in parallel in place of two, so the
pair's area step has a sigma of 0.05 in place of 0.10, and fin/3 at one sigma
falls by 6 dB. The Rayleigh scale becomes 0.019 (-34.4 dBc), which puts
-23 dBc at 3.7 sigma (0.1 % of samples).

enf_gilbert's device list changes: xq1a, xq1b and xq2a, xq2b become xq1a to
xq1h on ca, RFP, ea and xq2a to xq2h on cb, RFN, eb, every one npn13G2
Nx=1. Nothing else in the cell changes (quads, degeneration, tail, bias). The
tail current is unchanged (2.5 mA), so each instance carries 0.16 mA on
average and 0.31 mA at the RF crest, and the internal emitter resistance of
the eight instances in parallel is a quarter of the two's, which raises the
conversion gain slightly. The supply current and the bias levels do not
move. Each gm base gains about 15 fF of junction capacitance, small beside
its 0.5 pF coupling cap.

The latches are not touched, so the divider stays as slow as
upper-sideband-lock.md requires. The gm pair only sets the RF current, and
its larger gain raises the wanted output and its upper-sideband residue
alike by a few tenths of a dB.

A screen on blk_third (gm cases only, six samples, block figures) gave a
worst of six of -27.2 dBc with four instances a device (a trial deck, not
kept) and -32.6 dBc with eight. With four, a sample exceeds -23 dBc with a
probability near 3 %, so a run of 30 samples would likely show one; eight
keep that margin.

## 5. Measured with the fix

Each gm device is now eight Nx=1 instances. The figures below are whole-circuit
runs on the schematic, except the screen, which is the block bench. A
sample N after the change is a new draw, not the sample N of section 2.

| run | figure |
|---|---|
| spurs, tt, high9.2, 6 samples | fin/3 -37.8, -34.0, -35.3, -37.6, -49.5, -40.0 dBc; worst -34.0 dBc (sample 2); fin worst -36.7 dBc; image worst -24.1 dBc; pout -14.6 to -13.7 dBm |
| spurs, tt, high9.2, 30 samples | fin/3 worst -25.9 dBc (sample 29), median -34.4 dBc, best -49.5 dBc; none over -23 dBc; fin worst -31.4 dBc; image worst -21.6 dBc; pout worst -14.9 dBm |
| spurs, nominal, high9.2 | fin/3 -45.0 / -40.6 / -52.8 dBc and pout -14.1 / -14.2 / -14.8 dBm at tt / ss_cold / ff_hot |
| function | ratio error 1.0e-4 / 4.4e-4 / 7.3e-6 % at tt / ss_cold / ff_hot; idd 26.5 mA at tt |
| stress, 3.3 V | vce_max 1.265 / 1.375 / 1.161 V at tt / ss_cold / ff_hot (input pair xs2d.xq1); gm instances at most 1.10 V; lv_max 1.177 / 1.061 / 1.293 V against 1.2 / 1.08 / 1.32 V |
| startup, ff_hot, low4.5, codes 0/0, 7/7, 0/7, 7/0 | every case locks on the lower sideband, ratio error at most 2.4e-4 % |
| blk_third screen, gm cases, 6 samples | whole draw -37.3, -32.6, -33.5, -40.7, -59.5, -41.5 dBc |

The levels table (doc/levels.md, regenerated from these stress runs and two
more at 3.0 V typical and 2.7 V slow cold) shows the gm instances' settled
Vce down to 0.56 V at ff_hot, 3.3 V (0.61 V before), and the quads up by
0.02-0.03 V, all within the 0.4-1.3 V budget once settled.

The startup runs repeat the case in which the upper-sideband lock last
appeared (ff_hot, 4.5 GHz, from power-up). The runs are:

| run | command |
|---|---|
| six samples | `signoff sim signoff/ennfrac.toml spurs --corner tt --at point=high9.2 --samples 6 --out build/work/fix_s6 -j 3` |
| 30 samples | `signoff sim signoff/ennfrac.toml spurs --corner tt --at point=high9.2 --samples 30 --out build/work/fix_s30 -j 3` |
| nominal corners | the six-sample run (tt), and `signoff sim signoff/ennfrac.toml spurs --corner ss_cold,ff_hot --at point=high9.2 --samples 0 --out build/work/fix_spurs_corners -j 2` |
| function | `signoff sim signoff/ennfrac.toml function --corner tt,ss_cold,ff_hot --out build/work/fix_function -j 3` |
| stress | `signoff sim signoff/ennfrac.toml stress --corner tt,ss_cold,ff_hot --at vdd=3.3 --out build/work/fix_stress -j 3` |
| startup | `signoff sim signoff/ennfrac.toml startup --corner ff_hot --at setting=low4.5_i0q0,low4.5_i7q7,low4.5_i0q7,low4.5_i7q0 --out build/work/fix_startup_ff -j 1` |
| screen | `signoff sim signoff/ennfrac.toml blk_third --corner tt --at point=high9.2 --at cases=gm_i+gm_q --samples 6 --out build/work/screen8 -j 3` |

With `--corner` given, signoff judges each lv_stress row at all three
corners, so that run prints two of them as missed; each corner's own figure
above is within its own vlogic.
