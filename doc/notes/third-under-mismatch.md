# fin/3 over -20 dBc in the mismatch samples

The row third_mismatch (6 samples, 9.2 GHz, typical) holds fin/3 to -20 dBc in
every sample. Each attempt below is a whole spurs run at tt, high9.2, with the
row's six fixed-seed samples, on the schematic.

| attempt | change | worst sample | samples over |
|---|---|---|---|
| 1 | first circuit (gm degeneration 20 ohm, latch outputs 0.40 pF), signoff run | -19.1 dBc | 2 of 6 |
| 2 | gm degeneration 40 ohm, to cut the feedthrough of a gm offset | -17.5 dBc | 3 of 6 |
| 3 | back to 20 ohm; every gm and quad device split into two Nx=1 instances | -18.8 dBc | 1 of 6 |

Cause, as far as it is known: fin/3 at the output is LO feedthrough. The kit
draws a 10 % emitter-area mismatch for every npn13G2 instance whatever its Nx,
so a larger device does not match better. Attempt 2 lowered the wanted output
(pout -15.6 against -14.3 dBm) more than the feedthrough, so the gm offset is
not the main source; the quad's mismatch against slower LO edges is the next
suspect.

Attempt 3 is kept: it averages the per-instance draw and costs no output
power (pout -14.4 dBm). The row stays open in signoff/pending with -18.8 dBc.
Not tried yet: faster LO edges against the 0.40 pF that the upper-sideband
fix put on the latch outputs, a larger LO swing within the quads' Vbc budget,
and more halves per device. No analysis shows the row out of reach.
