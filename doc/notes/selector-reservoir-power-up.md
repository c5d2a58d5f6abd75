# Gate-line reservoir raised the input pair's power-up Vce

Seen: stress at ss_cold, 3.3 V, with the selector's sink gates fed from an
8.0 pF reservoir behind 240 ohm, read the largest Vce 1.462 V (6.0 GHz, code
4/4) and 1.468 V (9.2 GHz, code 0/0), both at xdut.xs2d.xq1 about 42 ns into
the 50 ns supply ramp. The same bench on the tree without the selector read
1.376 and 1.380 V. The limit is 1.5 V and the design budget 1.3 V.

Cause: the reservoir hangs 8 pF on the gate line vbn, which its source
follower must charge while the supply ramps. vbn lags the ramp, every sink
runs short, and the input pair's collector stays nearer VCC while its base
bias is already up.

Fix (spice/enf_outbuf.spice): no capacitor on vbs. The hand-over's gate
charge (0.3 pF from 0 to vbn) is drawn through 5.1 k instead, at most
0.2 mA spread over about 1.7 ns, which also keeps the kick of note
selector-vbn-kick small. stress at ss_cold, 3.3 V then read 1.376 and
1.380 V again, and mode_switch at ss_cold 0.0021 % before and 0.0051 %
after the edge, LO period errors -415 to +854 ppm (extracted core).
