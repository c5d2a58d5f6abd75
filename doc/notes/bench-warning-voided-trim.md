# Trim search voided by a convergence warning at ss_cold

Seen (signoff run, ss_cold, spurs and ripple): the command benches stopped
with "ngspice failed in trim: singular matrix" at four spurs points and the
ripple run, so those rows gave no value.

Cause: benches/enfbench.py treated ngspice's "Warning: singular matrix" as an
error. ngspice printed it during the operating point of the AC trim deck and
then completed dynamic gmin stepping, so the operating point was sound.

Fix: that warning no longer voids a run; a failed operating point ("operating
point could not be simulated"), a time step too small, an abort or any error
line still does. The spurs bench at ss_cold, low4.5, then ran through with a
trim error of 0.171 and all rows met.
