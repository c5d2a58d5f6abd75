# Filter codes after extraction reach the ends of the I bank

Seen: `signoff run signoff/enf_ppf.toml` (ppf_trim bench, extracted filter)
picks CI = 0 at ss_cold in the high range and CI = 7 at ff_hot in the low
range. The row (at most 0.25) is met everywhere, worst 0.197 at ss_cold in
the low range. The table compares the same bench on the extracted layout and
on the schematic (`--schematic`, which no longer carries wire or
bottom-plate estimates).

| corner, range | extracted CI/CQ | error | schematic CI/CQ | error |
|---|---|---|---|---|
| tt, 0 | 4/0 | 0.168 | 3/1 | 0.175 |
| tt, 1 | 3/0 | 0.161 | 3/0 | 0.162 |
| ss_cold, 0 | 1/1 | 0.197 | 1/0 | 0.187 |
| ss_cold, 1 | 0/1 | 0.174 | 1/0 | 0.163 |
| ff_hot, 0 | 7/0 | 0.168 | 6/1 | 0.170 |
| ff_hot, 1 | 5/2 | 0.160 | 6/0 | 0.151 |

Cause: the extraction adds about 23 fF to each filter node (f1 23.1, f3
24.1, f2 22.2, f4 23.3 fF of wiring in the extracted netlist), against the
3 fF estimate. The search follows it: at tt in the low
range the schematic's pair 3/1 gives 0.190 on the extracted filter, the
chosen 4/0 gives 0.168 (read from the same run's 64 sweeps). With the corner
spread (RC 0.82 to 1.20 of typical) on top, the I bank is used end to end.

Not changed: every corner meets the row with 0.05 or more to spare, so no
fixed capacitor was resized; a smaller I fixed cap would move the I bank's
centre back. The Q code stays at 0 to 2 in both
views, as in ppf-iq-amplitude-and-code-centre.md.

The Q bank was re-centred later by the Q branches' impedance level
(q-bank-centre.md), and the I bank by a larger I step and the I
branches' R (i-bank-centre.md).
