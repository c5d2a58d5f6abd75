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

Fix (spice/enf_outbuf.spice): the pass switches take vbs, a copy of vbn
behind a resistor with a local capacitor to ground, so the gate charge comes
from that capacitor and reaches vbn only as about 150 uA spread over 2 ns.
A first reservoir of 450 ohm and 4.0 pF passed mode_switch at ff_hot (LO
period errors -303 to +528 ppm), but its 75 mV dip left the new sink short
for several ns, and ss_cold read 0.0093 % after the edge. The reservoir kept
is 240 ohm and 8.0 pF (40 mV dip, RC 2.0 ns, within the 2 ns rule). With it
the LO period errors through the edge read -195 to +359 ppm at ff_hot, -442
to +430 ppm at tt and -420 to +403 ppm at ss_cold (mode_switch, extracted
core).

The reservoir loads the gate-line loop. Its closed-loop peaking (bias_loop,
limit 2.3 dB, 0 dB at tt before the selector) read 0.22, 0.34 and 0.10 dB
at tt, ss_cold and ff_hot with 4 pF, and 0.79, 0.91 and 0.62 dB with 8 pF.
