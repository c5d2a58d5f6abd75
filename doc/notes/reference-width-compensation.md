# Reference width for the IBIAS pull-down

The 1 Mohm pull-down on the IBIAS pin takes 2.5 uA of the 100 uA bias
current when the part is on (the pin sits at 2.52 V at tt). Every sink is a
multiple of the reference's 3 um finger, so with the reference at 97.5 uA
every sink, and the supply current, fell by 2.4 % (27.85 to 27.17 mA at the
operating point, 3.0 V, tt, schematic bias with the extracted core).

Seen: the reference narrowed by the same ratio (w = 2.93 um) made up only
two thirds of it (27.61 mA). At a 3 um finger the current of this hv NMOS
does not scale with its width: 3.7 % narrower gives 2.5 % less current at
the same gate voltage.

Fix: the width was set by the operating point instead, w = 2.89 um. The
supply current at the operating point (corner supply, schematic bias, the
extracted core) is listed below for each reference width.

| corner | supply, mA: no pull-down | pull-down, 3 um | 2.93 um | 2.89 um |
|---|---|---|---|---|
| tt, 3.0 V | 27.85 | 27.17 | 27.61 | 27.87 |
| ss_cold, 2.7 V | 26.12 | 25.52 | 25.78 | 25.93 |
| ff_hot, 3.3 V | 29.23 | 28.48 | 29.01 | 29.32 |

vbn moves from 1.0786, 1.1067 and 1.0398 V without the pull-down to 1.0788,
1.1050 and 1.0406 V with it and the 2.89 um reference, in the same order.

These supply currents are from the reference change alone, before the
island string was changed (doc/notes/power-down.md).
