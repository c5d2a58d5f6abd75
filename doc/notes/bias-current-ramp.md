# Gate line late at power-up

Seen (function bench, schematic, tt): vbn reached 0.5 V only at 40 ns and
1.0 V at 50 ns, so every block started at once at the end of the supply ramp.

Cause: the testbench ramped IBIAS with the supply. The follower that drives
the gate line needs the IBIAS pin near 2.4 V, and 1 pF on the pin charged by a
ramping current took about 45 ns to get there.

Fix: the bias current source is present from the start with a 1 ns edge, as
a reference on the same board would be; vbn is then up by about 27 ns.
