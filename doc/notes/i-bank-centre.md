# I trim bank at its end: a larger I step and the I branches' R

Seen: after the Q bank's re-centring (q-bank-centre.md) the whole circuit's
search chose CI = 7, the end of the I bank, at ff_hot in both ranges on the
extracted filter, and ss_cold chose CI = 2 and 3. A fit of the search's
tables (a quadratic in both codes of the band-averaged log of Q/(jI), as in
the Q note) put the unconstrained optimum at CI = 2.1 (ss_cold, high range)
to 6.4 (ff_hot, low range) in the whole circuit's search, 2.2 to 6.6 in
`ppf_trim` and 2.2 to 6.1 in the schematic search. The point of least
band-worst error on the fitted surface lies higher: 2.3 to 6.9, 2.5 to 7.3
and 2.7 to 7.0.

Cause: the corners' RC spread (0.82 to 1.20 of typical) asks for a branch C
that moves by 0.39 of itself, and an off unit keeps about 4 fF of its 14 fF
through its switch's side capacitance, so an I code adds about 10 fF, and
the fitted optimum spreads over 3.8 to 4.8 codes. The search then chooses
along a valley. One I code turns the phase 2.8 to 4.4 degrees and one Q code
1.8 to 2.9 degrees, both the same way, and the amplitude error costs
little. Pairs one I code and one or two Q codes apart therefore lie within
0.005 of each other, and the chosen CI lies up to a code from the fitted
optimum (ff_hot, high range, extracted: 6.1/5.4 fitted, 7/4 chosen). A
spread of 4 to 5 codes and a code of scatter either side do not fit in 1
to 6.

Attempts, each on the extracted filter (`ppf_trim` and the whole circuit's
search) and on the schematic (the whole circuit's search). The whole
circuit's search was run alone: `enfbench.trim_search` from a scratch
command bench on `benches/whole.toml`, the same netlists and code as the
spurs bench. On the schematic `ppf_trim` gives the same tables as the whole
circuit's search.

| attempt | change (I branches only) | CI/CQ chosen (tt, ss_cold, ff_hot; low, high range) |
|---|---|---|
| before | fixed C 8.0 um, units 3.0 um on 6 um switches, R 215 ohm | ppf 5/2 4/3, 3/2 2/3, 7/4 6/5; whole 4/4 4/4, 3/2 2/3, 7/4 7/4; schematic 4/3 5/2, 2/3 3/2, 6/5 6/5 |
| 1 | fixed C 8.5 um | ppf 4/2 3/3, 2/2 1/3, 6/4 5/5; whole 3/4 2/5, 2/2 1/3, 7/3 6/4; schematic 3/3 4/2, 1/3 2/2, 5/5 7/2: the optimum moved down a code, the choice still reached 7 |
| 2 | units 3.5 um on 6 um switches, fixed C 7.8 um | ppf 5/0 3/3, 3/0 2/2, 7/1 6/2; whole 4/2 4/2, 3/1 2/3, 6/3 5/4; schematic 3/3 4/2, 2/2 3/1, 6/2 6/2: CI narrower, CQ down a code |
| 3 | units 3.5 um on 8.1 um switches, fixed C 8.1 um | ppf 4/1 3/2, 2/1 1/3, 5/3 5/3; whole 4/1 2/4, 2/1 1/3, 6/2 4/5; schematic 3/2 4/1, 2/1 3/0, 5/3 5/3: CQ still low |
| 4 | as 3, R at 2.15/2 of the width, fixed C 8.6 um (schematic only) | schematic 2/4 4/1, 2/1 2/1, 4/5 5/3 |
| 5 | as 3, R at 2.22/2 of the width, fixed C 8.8 um (schematic only) | schematic 2/4 3/3, 1/3 2/1, 4/5 6/2 |
| 6 | as 3, R at 2.2/2 of the width, fixed C 8.6 um | ppf 3/3 3/3, 2/1 1/3, 5/4 5/4; whole 3/3 2/5, 2/2 1/4, 5/4 4/6; schematic 3/3 3/3, 1/3 2/2, 5/4 5/4 |
| 7 | as 6, fixed C 8.45 um | ppf 3/3 3/3, 2/2 1/4, 6/3 5/4; whole 4/2 3/4, 2/2 2/2, 5/5 5/5; schematic 3/3 4/2, 2/2 2/2, 5/4 7/1 |
| 8 | as 6, fixed C 8.55 um | ppf 3/3 3/3, 2/1 1/3, 5/4 5/4; whole 3/3 3/3, 2/2 1/4, 6/3 4/6; schematic 3/3 5/0, 2/2 2/2, 5/4 5/4 |
| 9 | as 6, fixed C 8.7 um | ppf 4/1 2/4, 2/1 1/3, 6/2 4/5; whole 3/3 3/3, 2/1 1/3, 5/4 5/4; schematic 3/3 3/3, 1/3 2/2, 4/5 6/2 |

A shift of the fixed C alone (attempt 1) moves the optimum but not the
valley's scatter. The larger unit (attempt 2) cuts the spread to about 3.7
codes, but it lowered the I amplitude at equal phase by about 4 %, and the
fitted CQ fell by 1.1 codes. Scaling the switch with the unit (attempt 3,
same Ron x Cu) gave back 0.24 code. The rest comes back through the I
branches' impedance level, the knob that the Q note used on the Q branches.
R at 0.91 times, with 1.1 times the C, raises the fitted CQ by 0.8 code
(attempt 3 to 6). The fitted CQ then lies within 0.2 code of where it was
before.

Fix: attempt 6, in `spice/enf_ppf.spice` (new `enf_ppf_unit_i` and
`enf_ppf_branch_i`) and `layout/enf_ppf.tcl`. I units 3.5 um (18.9 fF) on
8.1 um switches (Ron 148 ohm at tt), 1.35 times the Q units, on the same
pitch. The I switch sits 1.05 um lower than the Q switch, so that both gate
ends meet the code lines at the same height. The dummies' TopMetal stack
sits 0.5 um further out, to keep its TopMetal1 space to the larger plate.
The I fixed C is 8.6 um (112 fF). The I branches' fixed R and range segment
are 2.2 and 1.1 um wide at the same lengths (195 and 427 ohm, 137 ohm in the
high range), so the range ratio is unchanged. The Q branches are unchanged
and now run at 1.47 times the I branches' R. With every unit on, the I
branches' centroids lie 2.9 um apart (3.7 um before); the Q centroids are
shared as before. DRC and LVS are clean and the area is unchanged
(`signoff run signoff/enf_ppf.toml`). The `ppf_trim` row reads 0.179 at
worst (0.181 before). One I code now turns the phase 3.5 to 5.5 degrees and
one Q code 1.9 to 2.9.

Codes chosen, before and after (CI/CQ, worst I/Q error in brackets):

| search | corner | low range before | low range after | high range before | high range after |
|---|---|---|---|---|---|
| whole circuit, extracted | tt | 4/4 (0.180) | 3/3 (0.175) | 4/4 (0.175) | 2/5 (0.168) |
| whole circuit, extracted | ss_cold | 3/2 (0.163) | 2/2 (0.174) | 2/3 (0.167) | 1/4 (0.163) |
| whole circuit, extracted | ff_hot | 7/4 (0.182) | 5/4 (0.183) | 7/4 (0.173) | 4/6 (0.169) |
| whole circuit, schematic | tt | 4/3 (0.186) | 3/3 (0.187) | 5/2 (0.163) | 3/3 (0.170) |
| whole circuit, schematic | ss_cold | 2/3 (0.180) | 1/3 (0.195) | 3/2 (0.158) | 2/2 (0.157) |
| whole circuit, schematic | ff_hot | 6/5 (0.190) | 5/4 (0.197) | 6/5 (0.173) | 5/4 (0.163) |
| ppf_trim, extracted | tt | 5/2 (0.174) | 3/3 (0.177) | 4/3 (0.172) | 3/3 (0.173) |
| ppf_trim, extracted | ss_cold | 3/2 (0.181) | 2/1 (0.179) | 2/3 (0.159) | 1/3 (0.165) |
| ppf_trim, extracted | ff_hot | 7/4 (0.172) | 5/4 (0.174) | 6/5 (0.169) | 5/4 (0.171) |

Runs: whole circuit, extracted: `signoff sim signoff/ennfrac.toml spurs
--corner tt,ss_cold,ff_hot --at point=high9.2,low4.5 --samples 0 -j 3`, before
on 46b7609 and after on the new filter. The -10 and +2 dBm rows of the same
runs choose the same codes. Whole circuit, schematic: the same command with
`--schematic`. ppf_trim: `signoff run signoff/enf_ppf.toml -j 3`, before and
after. After the change the fitted optimum is CI 1.1 to 4.6 (whole circuit,
extracted), 1.2 to 4.8 (`ppf_trim`) and 1.4 to 4.7 (schematic). The least
band-worst error lies at CI 1.2 to 5.1, 1.4 to 5.3 and 1.7 to 5.5.

The spurs figures from the same runs, extracted (before, after):

| point | image_dbc | third_dbc | fin_dbc | ratio_error_pct |
|---|---|---|---|---|
| tt 4.5 GHz | -41.5, -40.1 | -51.4, -53.7 | -44.4, -44.1 | 5.5e-05, 8.0e-05 |
| tt 9.2 GHz | -41.5, -38.1 | -41.7, -41.6 | -42.1, -42.1 | 1.4e-04, 1.3e-04 |
| ss_cold 4.5 GHz | -33.7, -33.2 | -46.7, -47.3 | -45.8, -46.0 | 7.6e-05, 7.3e-05 |
| ss_cold 9.2 GHz | -31.0, -32.8 | -38.5, -38.5 | -39.6, -39.6 | 7.7e-05, 1.2e-04 |
| ff_hot 4.5 GHz | -38.8, -39.7 | -55.4, -54.7 | -41.3, -41.3 | 4.8e-05, 4.5e-05 |
| ff_hot 9.2 GHz | -28.2, -35.0 | -46.7, -46.1 | -42.2, -42.5 | 1.4e-04, 1.1e-04 |

The worst image moved from -28.2 dBc (ff_hot, 9.2 GHz) to -32.8 dBc
(ss_cold, 9.2 GHz). The range_trim row reads 0.183 (0.182 before) on the
extracted filter and 0.197 (0.190) on the schematic.

Left: the valley is still there. Near-best pairs (within 0.005 of the least
error) still reach CI = 1 at ss_cold and CQ = 6 at ff_hot. A fixed C of
8.45 or 8.55 um in place of 8.6 um turned single choices into 7/1 (attempt
7, schematic, ff_hot high) and 5/0 (attempt 8, schematic, tt high). The codes
above lie within 1 to 6 and reach 1 and 6 themselves, so the banks keep one
code beyond the choice at those corners, not more.
