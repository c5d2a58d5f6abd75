# Trim search: 15 code pairs swept, the other 49 composed

Seen: a trim search of the whole circuit swept all 64 code pairs in one
ngspice run, and each sweep costs one operating point by gmin stepping (286
Newton iterations a pair, against about 4.7 s for all 64 AC sweeps
together). At tt, 9.2 GHz, on an idle machine the search took 38 CPU-s of a
111 CPU-s spurs run, and 30 benches of the sign-off run one each.

Cause: the code pins only switch filter units, so every pair needs its own
operating point, although the rest of the circuit does not move.

Fix: the ratio V_Q / V_I at the gm bases depends on CI through the I branches
and on CQ through the Q branches, and each output of the single-stage filter
sees both inputs through its own branches, so the ratio is H_Q(CQ) / H_I(CI)
apart from the couplings between I and Q nets. The search therefore sweeps
the cross through code 4 (every CI at CQ = 4 and every CQ at CI = 4, 15
pairs) and composes r(i, q) = r(i, 4) r(4, q) / r(4, 4) for the rest
(`enfmeas.trim.compose`). Every pair whose composed worst error lies within
1e-3 of the least is then swept too, and the choice is made on swept pairs
only. The bench fails if a swept pair departs from its composed error by
5e-4 or more. The block row `ppf_trim` (signoff/enf_ppf.toml) keeps the full
64-pair search of the extracted filter.

Check: 24 full searches of the whole circuit with the old bench code
(eb428cf; tt, ss_cold and ff_hot, low4.5 and high9.2, mismatch samples 1 to
4, run through a configuration outside the project) and the typical
high9.2 search gave the following when recomposed from their own cross.

| figure | value |
|---|---|
| largest difference, composed against swept worst error, any pair | 2.8e-5 (pivot 4), 2.5e-5 (pivot 3) |
| chosen pair, composed against full search | equal in all 25 |
| least gap between the best and second-best pair | 3.8e-4 (tt, low4.5, sample 4) |

The new search then ran the twelve low4.5 samples (three corners) and gave
the same pairs and worst errors to six digits. Five of them swept one more
pair, near the best. With eight runs sharing the machine, the search took
4.7 to 14 CPU-s in place of 30 to 63 CPU-s.

The trim table of every search (`trim_worst.txt` in the run folder) lists
each pair's worst error and whether it was swept or composed; the
datasheet's I/Q error map is drawn from it.
