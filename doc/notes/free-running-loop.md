# Loop free-runs, or holds fin/2, below the sensitivity

Seen: in the sensitivity trials (whole circuit, extracted core, tt, from the
operating point, first search at commit 2f85dea in
/tmp/window_sensitivity_bottom30), every trial below the least dividing
level still oscillates. Over the last 8 ns of each failing trial the LO
frequency, read from the crossings of the LO I lines, is listed below.

| point | dBm | fdiv (GHz) | fdiv/fin |
|---|---|---|---|
| low4.5 | -24 | 1.772 | 0.394 |
| low4.5 | -26 | 2.250 | 0.500 |
| low4.5 | -30 | 2.699 | 0.600 |
| low5 | -30 | 2.680 | 0.536 |
| low6 | -30 | 2.635 | 0.439 |
| low6.5 | -30 | 2.535 | 0.390 |
| high6.5 | -30 | 2.450 | 0.377 |

Cause: the loop of mixer, mixer load and divider has a gain above one
without RF, so it oscillates near 2.5-2.7 GHz of LO (about 8 GHz of
equivalent input), and the RF only injection-locks it. Near that frequency
a small input locks the loop, which is why the high range from 7.0 GHz up
still divided at -30 dBm, the bottom of that first search. Further from it
the input must be larger, so the low range needs the most power at 4.5 GHz.
Between the free-running and the locked states the loop is pulled, and
the settle test refuses it. At 4.5 GHz and -26 dBm the loop instead holds a
stray ratio: the LO and RFOUT both run at exactly fin/2 (every LO period
2.0000/fin over the last 20), the state in which the divider toggles on
every clock edge and fclk = fin - fdiv = fin/2 is self-consistent. At 5.0 GHz
and -26 dBm the periods wander between 2.0 and 2.6/fin, a pulled state.

Fix: none in the circuit for the specification, since every point divides
at tt at least 13 dB below the -10 dBm bottom of the input window
(doc/sensitivity.csv), and the window runs at -10 dBm divide at every corner
(doc/notes/input-window.md). The fin/2 state is the stray ratio that a weak
clock can set at the bottom of the low range, where the divider's clock is
slowest, and fast hot silicon toggles most easily; its margin there is in
doc/notes/input-window.md. With RFIN absent, RFOUT carries the free-running
tone, which the datasheet should state. The bench's search now reaches down
to -62 dBm so that the high range gets a figure.
