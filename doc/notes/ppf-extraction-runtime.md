# Extracted filter slows every whole-circuit transient

With the drawn filter in the whole divider, a 4 ns transient of the spurs
deck at tt took 45 s of CPU against 9 s with every block as schematic
(ngspice alone, one run at a time, `time -f %U`). The Gilbert cells'
extraction cost little; the filter's did it all. Magic's extraction of
enf_ppf holds 1160 capacitors, 851 of them coupling capacitors under 0.3 fF
that add up to 46 fF of its 974 fF, and each one ties two nodes of the
matrix together.

Fix: the whole-circuit configuration simulates the filter's extraction with
every coupling under 0.3 fF tied to ground at both of its nodes
(layout/ground_coupling.py, run by `make layout` after `signoff extract`),
so each node keeps its whole capacitance. The same 4 ns took 14.5 s. The
filter's own configuration, signoff/enf_ppf.toml, keeps Magic's full
extraction for its trim row. signoff checks that the grounded netlist
matches the schematic and keeps Magic's capacitance.
