# Mode switch: second window inside the output's DC-block recovery

Seen: the first mode_switch run at tt (6.0 GHz, low range, code 4/4, window
after the RATIO edge opened 5.5 ns after it) read 0.0015 % before the edge and
0.0708 % after it, against 0.01 %. The settle test held (every LO period within
0.1 % of 3/fin through the edge, worst -953 ppm 4.5 ns after it).

Cause: while the sink gates hand the 5 mA over, RFOUT's mean moves and the
load side of the test load's DC block steps by about -18 mV. It recovers with
the block's time constant (20 pF between the 50 ohm back-termination and the
50 ohm load, 2 ns), and the drifting baseline moved each fin/3 crossing: the
output's periods read -3100 ppm at 30.5 ns and came within 10 ppm only by 38.5 ns.

Fix (benches/mode_switch.py): the second window opens later after the edge.
At 10 ns (five time constants) the same run read 0.0026 % after the edge and
0.0015 % before it (mode_switch, tt, extracted core). Once
the gate-line reservoir was added (note selector-vbn-kick), ss_cold read
0.0076 % at 10 ns: the mean then decays with about 4 ns after the first few ns
(from -11.0 mV at 29.2 ns to -0.50 mV at 39.7 ns), and the window now opens
14 ns after the edge.
