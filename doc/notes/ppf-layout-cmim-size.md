# Filter layout: input coupling cap larger than the generator allows

Found in the generator's check procedure before the block was drawn:
sg13g2::cap_cmim clamps w and l to 30 um (its wmax, lmax), so the 1.5 pF
input coupling caps (31.6 x 31.6 um) would come out as 30 x 30 um (1.35 pF)
with only a message on stderr, and LVS would fail on area.

Cause: the generator's limit is its own; the kit's deck limits a MIM device
to 5625 um2 (MIM.g), and slits are not required over MIM (Slt.e1).

Fix: the script passes wmax 32 lmax 32 for that one cell; DRC passes with it
and LVS matches the schematic's 31.6 um caps.
