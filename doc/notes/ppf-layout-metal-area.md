# Filter layout: Metal2 and Metal3 below their minimum area

Seen: the first DRC run of the one-unit test layout (switch, unit cap, 2 x 19
um bias resistor) flagged M2.d and M3.d (minimum area 0.144 um2) at three
via landings and at the bottom pad of the bias resistor; the first run of the
whole block flagged M2.d again at the GND end of every pull-down.

Cause: a via box of 0.3 x 0.3 um leaves 0.09 um2 of metal, and the Metal2
pad that the kit's rppd generator draws on a 0.5 um wide resistor is
0.36 x 0.37 um (0.133 um2). Pads joined to a wire pass; a lone pad fails.

Fix: every via1 to via4 in layout/enf_ppf.tcl lands on 0.4 x 0.4 um pads on
both metals (0.16 um2), and the pull-down end that leaves on Metal1 gets a
0.36 x 0.5 um Metal2 patch over the generator's pad.
