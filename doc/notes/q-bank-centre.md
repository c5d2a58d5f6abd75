# Q trim bank at its end: the Q branches' impedance level

Seen: on the extracted filter the AC search chose CQ = 0 at tt and ss_cold
in both ranges (sign-off run of b7d3ac4), so the Q bank had no span below
its choice. A fit of the 64-code tables of `ppf_trim` (a quadratic in both
codes of the band-averaged log of Q/(jI)) put the unconstrained optimum at
CQ = -0.9 (ss_cold, low range) to 1.9 (ff_hot, high range).

Cause: the Q branches copy the input, so their own C acts only through the
load, and the Q/I amplitude ratio is set by each pair's admittance against
the same gm-base load. The unit switches' Ron adds a loss to the I branches
that lowers the I amplitude, so the search wanted the Q amplitude lower than
any Q code gives. In the same fit, one Q code raises the Q/I amplitude by
1.5 to 5 % and its phase by 2.4 to 3.8 degrees, one I code lowers the
amplitude by up to 2 % and turns the phase by 4 to 5 degrees.

Attempts, each on the extracted filter (ppf_trim, three corners, both
ranges, the extraction's device sizes edited for the first two):

| attempt | change | CI / CQ chosen (tt, ss_cold, ff_hot; low, high range) |
|---|---|---|
| before | I fixed C 8.8 um, Q fixed C 6.5 um, equal R | 4/0 3/1, 2/0 1/0, 7/1 7/0 |
| 1 | Q fixed C 4.4 um | 6/0 6/0, 4/0 3/0, 7/3 7/2: the phase moved and CI followed, CQ stayed at 0 |
| 2 | Q branches' R 1.25 times (longer), Q fixed C 5.6 um | 4/1 3/2, 1/2 0/3, 6/3 5/4: CQ moved, CI fell to 0 |
| 3 | Q branches' R 4/3 times (3/4 width, same length), Q fixed C 5.2 um, I fixed C 8.0 um | 5/2 4/3, 3/2 2/3, 7/4 6/5 |

Fix: attempt 3, in `spice/enf_ppf.spice` and `layout/enf_ppf.tcl`. The Q
branches' fixed rppd and range segment keep their lengths at 3/4 of the I
branches' widths (1.5 um and 0.75 um), so the range ratio is unchanged. The
Q fixed caps (41 fF) sit 11.28 um from the axis, where they balance the
bit-0 unit on the other side, so the two Q branches share their centroid
with every unit on. The I branches' centroids now lie 3.7 um apart (4.8 um
before). DRC and LVS are clean (`signoff run signoff/enf_ppf.toml`), and
its ppf_trim row reads 0.181 at worst (0.182 before).

The whole circuit's own search (spurs bench, AC of the whole circuit at its
operating point, grounded extraction) chose, before and after:

| corner | low range before | low range after | high range before | high range after |
|---|---|---|---|---|
| tt | 4/1 | 4/4 | 4/0 | 4/4 |
| ss_cold | 2/0 | 3/2 | 1/0 | 2/3 |
| ff_hot | 7/1 | 7/4 | 6/2 | 7/4 |

Before: sign-off run of b7d3ac4. After: `signoff sim signoff/ennfrac.toml
spurs --corner tt,ss_cold,ff_hot --at point=high9.2,low4.5 --samples 0` on
the new filter. The image at 9.2 GHz moved from -29.2 to -47.4 dBc at tt,
-27.0 to -30.3 dBc at ss_cold and -33.5 to -29.9 dBc at ff_hot (same runs).
CI stays at 7 at ff_hot, the end of the I bank, where the RC spread of the
corners puts it. The I bank was re-centred later (i-bank-centre.md).
