# fin/3 over -20 dBc in the mismatch samples

The row third_mismatch (6 samples, 9.2 GHz, typical) holds fin/3 to -20 dBc in
every sample. Each attempt below is a whole spurs run at tt, high9.2, with the
row's six fixed-seed samples, on the schematic.

| attempt | change | worst sample | samples over |
|---|---|---|---|
| 1 | first circuit (gm degeneration 20 ohm, latch outputs 0.40 pF), signoff run | -19.1 dBc | 2 of 6 |
| 2 | gm degeneration 40 ohm, to cut the feedthrough of a gm offset | -17.5 dBc | 3 of 6 |
| 3 | back to 20 ohm; every gm and quad device split into two Nx=1 instances | -18.8 dBc | 1 of 6 |
| 4 | each gm device as eight Nx=1 instances (quads stay at two) | -34.0 dBc | 0 of 6 |

Cause: the DC offset of the gm pairs, commutated by the quads into a square
wave at fin/3, against the small RF current at 9.2 GHz. The block bench
blk_third and its figures, one device group at a time, are in
third-mismatch-source.md. It also shows why attempt 2 failed (degeneration
divides the offset and the RF current alike) and why attempt 3 did too
little (two instances a device leave the pair's area step at 0.10 a sigma,
and sample 4 drew 0.225 on the Q cell). The quads read 15 dB lower for the
same step, and the LO path and the output buffer stay at the floor, so
faster LO edges or a larger LO swing would not move the row.

Attempt 4 is the fix at that cause and meets the row with 14 dB to spare.
Its six samples are new draws, since the added instances move every later
draw of the deck. Over 30 samples the worst reads -25.9 dBc and the median
-34.4 dBc. Its other figures are in third-mismatch-source.md, section 5.

With the drawn core extracted (CI run at ef881e6), the row's six samples read
-32.1 dBc at worst (sample 4) and -38.6 dBc at best.
