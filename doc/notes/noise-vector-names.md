# Bench: the noise table of every device could not be read as wrdata

Seen (noise bench, first run at tt): `wrdata ... all` on the noise1 plot gave
a header that the table reader refused, because the number of names did not
match the number of columns.

Cause: with a summary point in the .noise line, ngspice names each noise
source of a device, and some names hold spaces (rppd body "1/f noise",
"end 1 parasitic shot noise"). The PSP models also give two sources the same
name (flicker), and wrdata writes the scale twice.

Fix: the bench writes the noise1 plot as an ASCII rawfile, whose variable
lines are tab-separated, and enfmeas.noise reads it in file order. Only each
device's total is summed, and the totals must add up to onoise_spectrum, so
a part counted twice or a source left out stops the run.
