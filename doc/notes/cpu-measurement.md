# ngspice's analysis time is wall-clock time

Seen: the first sign-off run with the model's loop runs side by side read 40
CPU-minutes for the agree bench, and its whole-circuit run read 1.9 ms an
iteration against 0.9 ms for the same deck (same seed, same 38657
iterations) in the spurs bench. A sign-off of b7d3ac4 run while other
simulations shared the machine read 313.7 minutes, one on the idle machine
238.2.

Cause: "Total analysis time" of ngspice's rusage is elapsed time. The same
front-end deck read 17.0 s alone (17.6 s of user CPU) and 40.5 s beside 16
busy processes (20.0 s of user CPU). The agree and model benches start five
ngspice processes each while signoff runs eight benches at once, so their
analysis times counted the waiting.

Fix: `enfbench.reap` takes each ngspice process's user and system CPU time
from the operating system (os.wait4) and appends it to the run's log, and
`benches/cpu_table.py` adds those. Only the decks that signoff runs itself
(function, bias_loop, gilbert) still count ngspice's analysis time, an upper
bound of their CPU time, and the table says how many runs were timed each
way. To check, a wrapper outside the project recorded every ngspice
process's CPU time in two sign-off runs: 89.97 minutes against the table's
90.0 (commit 85b8f28), and 240.6 minutes for b7d3ac4 on the idle machine,
whose own logs read 238.2 minutes of analysis time (its benches run no
ngspice side by side).
