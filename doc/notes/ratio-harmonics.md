# Ratio misread on a locked output with strong harmonics

Seen (startup bench, tt, low4.5, codes 0/7, schematic): ratio_error_pct read
56 % while the settle test had found the divider locked at 36 ns. RFOUT held
fout at 57 mV, the image at -15 dBc and 3 fout at -10 dBc.

Cause: harmonics of fout rippled through zero near the rising edges, so plain
zero-crossing counting found extra crossings.

Fix: the crossing counter in enfmeas/ratio.py takes the window's mean off and
counts a rising crossing only after the signal has been under -25 % of its peak
since the last one. The cancellation of fin/3 and fin still holds, since the
same crossings are taken in every fin/3 period. The pytest cases cover a third
harmonic at -8 dBc and a slip; a cycle lost with the phase running backwards is
kept as a known miss (xfail).
