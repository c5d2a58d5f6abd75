# Sign-off run time against b7d3ac4, one machine

Seen: the first release's sign-off (b7d3ac4) took 240.6 CPU-minutes of
ngspice on one 8-core machine and about 650 on another, so a total from one
machine says nothing against a total from another. The cut to a third is
therefore measured with both trees on the same machine, by the per-bench
method: each bench run once at tt on both trees, side by side, weighted by
the number of runs the sign-off makes of it.

Run: `signoff sim signoff/ennfrac.toml function spurs ripple startup stress
model bias_loop [neighbours] --corner tt --samples 0` and `signoff sim
signoff/ennfrac.toml agree --corner tt --samples 2` in a clone of b7d3ac4
and in 7bc1fa1 at the same time, 2026-12-23, on an 8-core machine
(AMD EPYC). An ngspice wrapper on PATH, outside the project, recorded each
ngspice process's user and system time, since b7d3ac4's benches leave only
ngspice's analysis time (wall-clock) in their logs. The two trees ran side
by side and shared the machine throughout.

The weights are the sign-off's own run counts. function runs at three corners
and once more for the lo_swap fault. spurs runs at three corners at each
point and six mismatch samples more at high9.2. model runs for its row and
for the q_tail fault. The two tt agree samples stand for the two samples of
each corner. neighbours runs once (at ss_cold in the sign-off). Every other
bench runs once at each corner. The configurations of enf_gilbert and enf_ppf
(under 2 CPU-minutes) are left out of both.

| bench | runs at tt | b7d3ac4 CPU s a run | 7bc1fa1 CPU s a run | runs in the sign-off | b7d3ac4 CPU min | 7bc1fa1 CPU min |
|---|---|---|---|---|---|---|
| agree | 2 | 1081 | 535 | 6 | 108.1 | 53.5 |
| bias_loop | 1 | 2 | 2 | 3 | 0.1 | 0.1 |
| function | 1 | 518 | 128 | 4 | 34.5 | 8.5 |
| model | 1 | 756 | 515 | 2 | 25.2 | 17.2 |
| neighbours | 1 | none | 472 | 1 | 0 | 7.9 |
| ripple | 1 | 289 | 103 | 3 | 14.5 | 5.2 |
| spurs | 4 | 976 | 124 | 18 | 286.9 | 36.2 |
| startup | 8 | 522 | 145 | 24 | 208.8 | 57.9 |
| stress | 2 | 429 | 165 | 6 | 42.9 | 16.5 |
| all | | | | | 721.0 | 202.8 |

The estimate for 7bc1fa1 is 28.1 % of b7d3ac4's. Across the tt runs alone
(71.2 against 211.1 CPU-minutes, neighbours included) it is 33.7 %, because
the mismatch samples and corners that the weights add are mostly spurs runs,
which fell most. The machine is about three times slower per core than the
one that gave 240.6 minutes for b7d3ac4, so the 150 CPU-minute budget of the
second release, which is measured on the machine that runs CI, is not met
here (README, section 5).
