# Filter island pulled below ground at enable

Seen (enable bench, high9.2_i7q7, 3.3 V, extracted core, with only the 1 M
pull-down added to IBIAS): at ss_cold the island fell from 0.327 V to
-0.180 V (xppf.na) 33 ns after the IBIAS step, and the largest lv terminal
voltage was 1.244 V (a unit switch, drain to gate), over the 1.08 V limit. At
ff_hot the island fell to 0.054 V and the row was met at 1.297 V (gate to
bulk, limit 1.32 V), 50 mV short of the island setting it. Runs:
`signoff sim signoff/ennfrac.toml enable --corner ss_cold --at setting=high9.2_i7q7`
(and `--corner ff_hot`), folders /tmp/powerdown_enable_pd1M_ss and _ff.

Cause: in power-down vb_gm and the input followers' emitters sit near VCC.
When the sinks turn on, 24 to 28 ns after the step at ss_cold, vb_gm falls
1.15 V over about 15 ns and the followers' outputs 1.1 V within 4 ns, the
first 0.6 V of it as soon as the followers carry any current at all. Through
the filter's 1.5 pF input and 0.5 pF output couplings that is about 5.6 pC
into an island held through 1.35 kohm, and the input coupling's current also
drops about 0.25 V across the 620 ohm that feeds each input node from vppf.

Attempts, each a scratch run of the same deck (ss_cold, high9.2_i7q7, 3.3 V,
the first 46 ns after the step, extracted core) with enf_bias and enf_s2d
replaced, are listed below. The string is switched off in power-down in
every one of them, as the supply current requires.

| variant | least island voltage | largest lv voltage |
|---|---|---|
| 13.5 k / 1.5 k string switched by IBIAS | -0.355 V | 1.396 V |
| the same, with 1.5 M keepers on the follower outputs | -0.096 V | 1.159 V |
| NMOS follower from vbn into 1.5 k, no string | -0.355 V | 1.415 V |
| the follower, with the keepers | -0.067 V | 1.129 V |
| switched string and follower, with the keepers | above 0 V | 1.067 V |
| 6.75 k / 750 switched string (400 uA), with the keepers | -0.005 V | 1.067 V |
| 4.4 k / 500 switched string (600 uA), with the keepers | above 0 V | 1.068 V |

A follower from vbn comes up with the sinks, so it holds nothing while the
island is being pulled down, and its level does not follow VCC.

The 600 uA string with the keepers met every enable row at 3.3 V. The same
bench at the corner's own supply (ss_cold, 2.7 V, where the island sits at
0.27 V) then read -0.015 V on the island and 1.076 V on an lv switch at
low4.5_i7q7, within 4 mV of the limit. Two more scratch runs of that case
decided the last step, listed below.

| variant at ss_cold, 2.7 V, low4.5_i7q7 | least island voltage | largest lv voltage |
|---|---|---|
| 600 uA string, 1.35 pF on vppf (enable bench) | -0.015 V | 1.076 V |
| 600 uA string, 2.7 pF on vppf | -0.012 V | 1.073 V |
| 900 uA string (2.95 k / 333 ohm), 1.35 pF | 0.023 V | 1.063 V |

Fix: the keepers (1.5 Mohm from each follower output to GND in enf_s2d) hold
the followers at about 1.8 uA in power-down, so their Vbe is already
formed and only the last 0.5 V moves, at the pace of the sinks. The island
string runs at 900 uA (2.95 k / 333 ohm, 300 ohm source resistance) through
an hv NMOS switch whose gate is the IBIAS pin, so it is off in power-down
and on some 10 ns before the sinks at enable. With both, the island stays
above 0.067 V at 3.3 V and 0.023 V at 2.7 V in every enable run
(doc/notes/power-down.md), and the largest lv voltage is the code gates'
gate-to-bulk voltage, as in power-up. The string costs 0.7 mA more than the
200 uA string and the keepers 3.5 uA of standby current.
