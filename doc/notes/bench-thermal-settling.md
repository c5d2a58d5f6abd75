# Mixer bench spurs set by self-heating memory

Cause: the transient started from an operating point with the LO static, so half of
each quad carried the whole tail and the other half none. npn13G2 self-heating
(Nx=2: rth x cth = 6.1 kK/W x 0.83 pJ/K = 5 ns) then relaxed through the window and
read as fin/3 and fin at -54 / -57 dBc (3 ns settle), -68 / -67 dBc (9 ns settle).
The same run with selft=0 gave -91 / -93 dBc, which located the cause.

Fix (benches/blocks/mixer_tb.sp): each LO source starts at mid-swing and fades to its
waveform before its first edge, so the operating point leaves the quad halves at
equal power; settle 9 ns, window 6 ns. fin/3 and fin now read -87 to -104 dBc on the
nominal (mismatch-free) circuit at every corner.
