ennfrac function: power-up with the input present, 6.0 GHz, low range, code 4/4
* ---------------------------------------------------------------------------
* function.sp   Whole-circuit division from power-up, typical test point
* ---------------------------------------------------------------------------
* The cells come from the sign-off netlist; the deck includes the parents.
.include ../spice/enf_irm.spice
.include ../spice/enf_div2.spice
.include ../spice/enf_top.spice

.param vdd=3.0 vlogic=1.2 fin=6.0e9

* supply ramped in 50 ns, bias current present from the start
vcc    vcc     0  pwl(0 0 50n {vdd})
iib    0       ibias pwl(0 0 1n 100u)
cib    ibias   0  1p

* input: 50 ohm source, -4 dBm available, pad estimate
vrf    rfsrc   0  dc 0 sin(0 0.4 {fin})
rrf    rfsrc   rfin 50
cpad   rfin    0  50f

* range 0 (low), CI = CQ = 4, each pin from its level through 1 k
vhigh  high_s  0  pwl(0 0 50n {vlogic})
rrange range   0       1k
rratio ratio   0       1k
rci0   ci0     0       1k
rci1   ci1     0       1k
rci2   ci2     high_s  1k
rcq0   cq0     0       1k
rcq1   cq1     0       1k
rcq2   cq2     high_s  1k

* output: 20 pF DC block into 50 ohm
cblk   rfout   load 20p
rload  load    0  50

xdut vcc 0 rfin rfout ibias range ratio ci0 ci1 ci2 cq0 cq1 cq2 enf_top

* the ratio window opens 18 ns after the ramp (68 ns) and holds 16 periods;
* 24 steps an input period and the tolerances of the command benches' power-ups
.options abstol=1e-7 vntol=1e-4
.save v(load) v(xdut.loip) v(xdut.loin) i(vcc)
.tran 1p 76n 0 6.94p

.control
set wr_singlescale
set wr_vecnames
run
meas tran idd_avg avg i(vcc) from=68n to=76n
let idd_ma = -1000*idd_avg
print idd_ma
wrdata function.txt v(load) v(xdut.loip) v(xdut.loin)
rusage everything
.endc
.end
