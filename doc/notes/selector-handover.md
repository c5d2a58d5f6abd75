# Selector hand-over too slow at ss_cold with 100 k control pull-ups

Seen: mode_switch at ss_cold (6.0 GHz, low range, code 3/2, second window
11 ns after the RATIO edge) read 0.0021 % before the edge and 0.0146 % after
it, against 0.01 %. The same bench read 0.0026 % after the edge at tt.

Cause: sel_l, the VCC-level copy of RATIO, rose through a 100 k rppd into the
gates of xgl and xdc (about 4-5 ns at wcs rppd), and the LO sink's gate
follows only once sel_l is about a threshold above vbn (near 1.9 V at
ss_cold). The hand-over therefore ended late, RFOUT's mean was off for longer,
and the test load's DC block was still recovering when the window opened: the
output's periods read -1170 ppm at 35.2 ns.

Fix (spice/enf_outbuf.spice): both pull-ups 50 k, and the sel_l pull-down
sink two fingers (up to 200 uA, in triode at the 66 uA the 50 k draws, so
sel_l still sits at 0.08 V in the 2/3 mode, blk_selector ss_cold 3.3 V).
mode_switch at ss_cold then read 0.0021 % before and 0.0034 % after the edge
(mode_switch, ss_cold, extracted core), the output's periods
-205 ppm at 35.2 ns. The faster hand-over kicks the divider harder: the
largest LO period error through the edge went from -697 to -1353 ppm, within
the settle test's 2000 ppm, and at ff_hot it failed that test (note
selector-vbn-kick).
