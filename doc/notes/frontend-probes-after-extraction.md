# Front-end bench lost its probes on the extracted filter

blk_frontend measured the largest lv NMOS terminal voltage from probes on the
filter's inner nets (v(xppf.xb1.x), v(xppf.xb1.xu1.y) and so on). With the
drawn filter extracted, the first `make crossings` voided every run of the
bench: the flat extraction keeps some of those nets under other names
(net_n18_635_18_025 and the like), so ngspice found no such vector. Its gm
load was also still one Nx=2 device a side, four times less base
capacitance than the eight Nx=1 instances of enf_gilbert.

Fix: the bench no longer probes the switches, and its gm load has eight Nx=1
instances a side. The lv terminal voltages are judged by the stress bench,
which finds every sg13_lv_nmos in the netlist it simulates, extracted or
not; the crossings configuration holds them there (rows cross_lv_*).
