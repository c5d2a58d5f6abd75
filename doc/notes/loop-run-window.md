# Model loop runs: a 24-period window moves the model, so it stays at 48

Seen: the four loop runs of the model's block runs cost about 72 CPU-s each
at tt on an idle machine, as much as a whole-circuit spurs transient, and the
model and agree benches start eight sets of them in a sign-off (a quarter of
its ngspice time).

Tried: a loop window of 24 whole fin/3 periods in place of 48, with the run
ending 16 ns plus that window after its operating point (24 ns in place of
32 ns at 9.2 GHz), the fin/36 supply ripple keeping two whole periods in the
window. Both trees ran `signoff sim signoff/ennfrac.toml agree model
--corner tt,ss_cold,ff_hot --at point=high9.2` side by side, on the trim
search of 00c30c2 (fin/3 and image in dBc).

| run | model fin/3, 48 / 24 | model image, 48 / 24 | third_delta_db, 48 / 24 | CPU s, 48 / 24 |
|---|---|---|---|---|
| agree tt, sample 1 | -38.59 / -38.40 | -38.56 / -38.33 | 0.12 / 0.08 | 571 / 476 |
| agree tt, sample 2 | -36.29 / -36.51 | -36.89 / -36.60 | 1.20 / 1.43 | 569 / 476 |
| agree ss_cold, sample 1 | -34.77 / -33.05 | -30.94 / -31.42 | 0.56 / 2.28 | 675 / 569 |
| agree ss_cold, sample 2 | -41.41 / -41.74 | -26.14 / -26.14 | 1.45 / 1.78 | 665 / 552 |
| agree ff_hot, sample 1 | -42.37 / -42.19 | -25.29 / -25.85 | 0.09 / 0.27 | 493 / 414 |
| agree ff_hot, sample 2 | -30.87 / -30.68 | -26.48 / -26.49 | 0.50 / 0.31 | 483 / 407 |
| model tt | -42.29 / -42.60 | -37.32 / -39.65 | | 402 / 322 |
| model ss_cold | -37.88 / -37.13 | -30.62 / -31.10 | | 453 / 375 |
| model ff_hot | -47.73 / -47.70 | -28.27 / -28.14 | | 305 / 263 |

The transistor figures of the agree bench are the same in both. The model's
fin/3 moved by up to 1.72 dB and its image by up to 2.33 dB, and the agree
row's worst rose from 1.45 to 2.28 dB against its 3 dB limit.

Cause, not checked further: the fit is sensitive to what is left of the
loop's settling in the window, which a longer window averages out. No run
here separated that from the fit's own spread.

Kept: the 48-period window. The 17 % that the shorter runs save is left, since
every figure must stay within 0.3 dB of the longer runs' to be admitted.
