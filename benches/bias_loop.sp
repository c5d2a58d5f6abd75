ennfrac bias loop: closed-loop response of the buffered gate line
* ---------------------------------------------------------------------------
* bias_loop.sp   Stability of the reference and follower loop
* ---------------------------------------------------------------------------
* The loop (reference drain, follower, gate line, reference gate) lies inside
* enf_bias, so it is judged closed: a test current into IBIAS gives vbn, whose
* response relative to its DC value is T/(1+T). Its peaking is 2.3 dB at 45
* degrees of phase margin for this two-pole loop, and falls as margin grows.
* The cells come from the sign-off netlist; the deck includes the parents.
.include ../spice/enf_irm.spice
.include ../spice/enf_div2.spice
.include ../spice/enf_top.spice

.param vdd=3.0 vlogic=1.2

* supply, bias current with the test signal
vcc    vcc     0  dc {vdd}
iib    0       ibias dc 100u ac 1u
cib    ibias   0  1p

* input quiet, 50 ohm source and pad estimate
vrf    rfsrc   0  dc 0
rrf    rfsrc   rfin 50
cpad   rfin    0  50f

* range 0, code 4/4
vhigh  high_s  0  dc {vlogic}
rrange range   0       1k
rratio ratio   0       1k
rci0   ci0     0       1k
rci1   ci1     0       1k
rci2   ci2     high_s  1k
rcq0   cq0     0       1k
rcq1   cq1     0       1k
rcq2   cq2     high_s  1k

* output load
cblk   rfout   load 20p
rload  load    0  50

xdut vcc 0 rfin rfout ibias range ratio ci0 ci1 ci2 cq0 cq1 cq2 enf_top

.control
ac dec 40 1meg 100g
let response = mag(v(xdut.vbn))
meas ac h_dc find response at=1e6
meas ac h_max max response
let peaking_db = 20*log10(h_max/h_dc)
let corner = 0.7071*h_dc
meas ac f_3db when response=corner fall=1
print peaking_db
rusage everything
.endc
.end
