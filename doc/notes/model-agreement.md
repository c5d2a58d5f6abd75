# Model against transistors on fin/3

The agree row holds the model's fin/3 at 9.2 GHz within 3 dB of the whole
circuit's, on mismatch samples 1 and 2 of every corner. Each attempt below is
the agree bench at tt (`signoff sim signoff/ennfrac.toml agree --corner tt`,
extracted core), with the whole circuit's fin/3 at -38.6 dBc (sample 1) and
-35.1 dBc (sample 2). "Loop" is the loop block deck's own fin/3 at RFOUT,
which the model is fitted to. "No figure": in attempt 1 the output buffer's DC
sweep of sample 1 did not converge from full drive (since then it starts at
the balanced point), and attempt 3 was stopped once sample 1's loop deck was
known to lie 3.9 dB under the whole circuit.

| attempt | loop block deck | loop, sample 1 / 2 | model, sample 1 / 2 | delta, sample 1 / 2 |
|---|---|---|---|---|
| 1 | ideal I/Q sources at the gm bases, at the filter table's level | no figure / -51.4 | no figure / -53.0 | no figure / 17.9 dB |
| 2 | sources at the level of a front-end run, their common mode too, enf_s2d beside the loop on the bias lines | -43.3 / -34.2 | -43.8 / -35.0 | 5.19 / 0.15 dB |
| 3 | enf_ppf in the loop deck, driven from the input buffer's large-signal output behind 10 ohm | -42.5 / -31.7 | no figure / -34.1 | no figure / 1.05 dB |
| 4 | as 3, behind the buffer's own output impedance (29 ohm and 48 pH from an AC run) | -43.3 / -34.2 | -43.5 / -34.9 | 4.90 / 0.24 dB |
| 5 | as 4, differential and common-mode EMFs set apart | -43.2 / -34.3 | -43.4 / -35.0 | 4.82 / 0.11 dB |
| 6 | as 5, with the buffer's output at 2 fin and 3 fin as well | -38.8 / -35.0 | -39.1 / -35.7 | 0.52 / 0.52 dB |

Causes:

1. enf_s2d limits. At -4 dBm the gm bases carry half of what the AC table
   gives (0.065 V against 0.129 V), so a loop deck driven at the table's level
   runs its fin/3 loop at twice the RF. The front-end run (enf_s2d and
   enf_ppf into both Gilbert cells, at the input level) gives the factor.
2. Sample 1's fin/3 was still 4.7 dB over every loop deck that drove the
   bases or the filter with a pure tone. A deck with the real enf_s2d in the
   path matched the whole circuit to 0.01 dB, and one with enf_s2d on a bias
   line of its own read 1 dB higher still, so the shared gate line was not
   the path. The missing part is the input buffer's second harmonic. 2 fin
   at the gm bases, times the quads' fifth and seventh switching harmonics,
   lands on fin/3 (6 - 5 = 1 and 7 - 6 = 1 in units of fin/3), at about the
   level of the gm offset's own fin/3 in that sample.

Fix: the loop deck drives enf_ppf with the buffer's output at fin, 2 fin and
3 fin (each EMF set by an AC run of the same deck, differential and common
mode apart), and the model carries the bases' 2 fin (amplitude and phase
against the fundamental, from the front-end run). Attempt 6 meets the row at
tt with 2.5 dB to spare on both samples.
