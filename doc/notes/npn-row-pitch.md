# npn13G2 row pitch: pSD spacing between neighbours

Seen: in a trial array of three npn13G2 pairs at pitches 5.8, 6.3 and 7.0 um,
KLayout reported pSD.b (space 0.31 um) for the 7.0 um pair only.

Cause: the kit's cell draws its substrate ring in pSD out to +-3.35 um, so at
7.0 um two rings stand 0.30 um apart. At 6.3 um the Activ rings abut and the
pSD overlaps; at 5.8 um the two rings coincide. Both are clean.

Fix: both rows of enf_gilbert use a 5.8 um pitch, the rings of neighbours
drawn on top of each other, which is also the tightest spacing for matching.
A pitch between 6.3 and 7.05 um must not be used.
