# Selector hand-over kicks the gate line

Seen: mode_switch at ff_hot (6.0 GHz, low range, code 7/4) failed its
settle test. LO periods read +1133, +2416 and -1889 ppm of 3/fin in the
3 ns after the RATIO edge, against the test's 2000 ppm (0.2 %). The same
circuit reached -1353 ppm at ss_cold and -1670 ppm at tt.

Cause: at each hand-over the selected sink's gate (150 um x 0.5 um hv NMOS,
about 0.3 pF) is charged from 0 V to vbn through its pass switch. Taken from
vbn itself, that charge pulls the gate line of every sink down for a moment,
since the line is driven by one source follower with 0.5 mA standing
current. The latches' and mixer's tail currents dip with it and the loop
delay moves within a few LO periods.

Fix (spice/enf_outbuf.spice): the pass switches take vbs, a copy of vbn that
limits the current a hand-over draws. A reservoir on vbs (450 ohm and 4.0 pF,
then 240 ohm and 8.0 pF) passed mode_switch at every corner, LO period
errors -195 to +359 ppm at ff_hot with 8 pF, and raised the gate-line loop's
closed-loop peaking to 0.79, 0.91 and 0.62 dB at tt, ss_cold and ff_hot
(bias_loop, limit 2.3 dB). It also slowed vbn at power-up (note
selector-reservoir-power-up), so vbs is now vbn behind 5.1 k with no
capacitor: the 0.3 pF gate charges in about 1.7 ns and vbn gives at most
0.2 mA. mode_switch with it read LO period errors of -519 to +1011 ppm at
ff_hot and -415 to +854 ppm at ss_cold (extracted core), and passed. The
gate-line loop's peaking (bias_loop) is 0 dB again at all three corners.
