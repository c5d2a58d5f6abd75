gilbert_tb: enf_gilbert conversion gain at 9.2 GHz between its real neighbours
* ---------------------------------------------------------------
* gilbert_tb.sp   Conversion gain of one Gilbert cell
* ---------------------------------------------------------------
.include ../../spice/enf_bias.spice
.include ../../spice/enf_gilbert.spice
.include ../../spice/enf_mixload.spice

.param fin=9.2e9 arf=0.15 tedge=25p
.param tlo={3/fin}
.param lohi={vdd-0.35} lolo={vdd-0.58} lomid={vdd-0.465}

* ---------------------------------------------------------------
* supply and bias
* ---------------------------------------------------------------
vcc   vcc   0  {vdd}
ibias vcc   ibias 100u
cib   ibias 0  1p
xbias vcc 0 ibias vbn vb_in vb_gm vppf enf_bias

* ---------------------------------------------------------------
* RF from the filter's high-range branch
* ---------------------------------------------------------------
* Branch node: 215 ohm || 470 ohm segment = 150 ohm, about 140 fF of branch
* C to the low-impedance inputs, then the 0.5 pF output coupling cap.
.subckt tb_branch SRC OUT
xrf   SRC  f    0    rppd w=2u l=1.38u b=0
xrs   SRC  f    0    rppd w=1u l=1.54u b=0
xcf   f    0         cap_cmim w=9.6u l=9.6u
xco   f    OUT       cap_cmim w=18.3u l=18.3u
cbo   OUT  0    50f                                ; cmim bottom plate estimate, as in enf_ppf
.ends tb_branch

vrp   srp   0  sin(0 {arf}  {fin} 0)
vrn   srn   0  sin(0 {-arf} {fin} 0)
xbp   srp   rfp  tb_branch
xbn   srn   rfn  tb_branch

* ---------------------------------------------------------------
* LO from a latch output: levels, 93 ohm load, 0.40 pF to VCC
* ---------------------------------------------------------------
* Each Thevenin source starts at mid-swing, so that the operating point
* leaves the quad halves at equal power and self-heating starts settled.
.subckt tb_latch_out VCC LO lev1=0 lev2=0 delay=0
vlo   VCC  s1   pulse({vdd-lev2} {vdd-lev1} {delay} {tedge} {tedge} {0.5*tlo-tedge} {tlo})
vfade s1   s    pwl(0 {lev2-lomid} {delay} 0)
xrl   s    LO   0    rppd w=4u l=1.3u b=0
xcq   LO   VCC       cap_cmim w=16.3u l=16.3u
.ends tb_latch_out

xlop  vcc   lop  tb_latch_out lev1={lohi} lev2={lolo} delay={0.25*tlo}
xlon  vcc   lon  tb_latch_out lev1={lolo} lev2={lohi} delay={0.25*tlo}

* ---------------------------------------------------------------
* cell under test, and the other cell on the shared load
* ---------------------------------------------------------------
xdut  0 vb_gm vbn rfp rfn lop lon op on  enf_gilbert

* The Q cell of the mixer, crossed onto the same loads, with its RF quiet
* and its LO at mid-swing: its tail current splits evenly, as on average.
vqr   sq    0  0
xbq1  sq    qrp  tb_branch
xbq2  sq    qrn  tb_branch
xlqp  vcc   lqp  tb_latch_out lev1={lomid} lev2={lomid} delay={0.25*tlo}
xlqn  vcc   lqn  tb_latch_out lev1={lomid} lev2={lomid} delay={0.25*tlo}
xq    0 vb_gm vbn qrp qrn lqp lqn on op  enf_gilbert

xload vcc 0 vbn op on ckp ckn enf_mixload

* ---------------------------------------------------------------
* clock lines: two latch clock pairs and the output buffer pair
* ---------------------------------------------------------------
vcl   vcc   vcl  1.2
xla1  vcl   ckp  ela  0  npn13G2 Nx=2
xla2  vcl   ckn  ela  0  npn13G2 Nx=2
xlat  ela   vbn  0    0  sg13_hv_nmos w=75u l=0.5u ng=25 as=13.3p ad=12.2p ps=86.8u pd=80.2u
xlb1  vcl   ckp  elb  0  npn13G2 Nx=2
xlb2  vcl   ckn  elb  0  npn13G2 Nx=2
xlbt  elb   vbn  0    0  sg13_hv_nmos w=75u l=0.5u ng=25 as=13.3p ad=12.2p ps=86.8u pd=80.2u
xob1  vcl   ckp  eob  0  npn13G2 Nx=4
xob2  vcl   ckn  eob  0  npn13G2 Nx=4
xobt  eob   vbn  0    0  sg13_hv_nmos w=150u l=0.5u ng=50 as=29.4p ad=28.5p ps=175.6u pd=169u
cwp   ckp   0    20f                               ; wire estimate
cwn   ckn   0    20f                               ; wire estimate

.save v(rfp) v(rfn) v(op) v(on) v(ckp) v(ckn) v(lop)

.control
* 4 LO periods to settle, then 12 whole ones to transform
let fi = 9.2e9
let tl = 3/fi
let tst = 4*tl
let tsp = 16*tl
let dt = tl/400
tran $&dt $&tsp $&tst $&dt

let lth = mean(v(lop))
meas tran lo_period_s trig v(lop) val=$&lth rise=2 targ v(lop) val=$&lth rise=3
let flo_ghz = 1e-9/lo_period_s
echo "lo_freq_ghz = $&flo_ghz"

* spectra of RFP-RFN and OUTP-OUTN, trapezoid weights on the window
linearize v(rfp) v(rfn) v(op) v(on) v(ckp) v(ckn)
let vin = v(rfp)-v(rfn)
let vout = v(op)-v(on)
let vck = v(ckp)-v(ckn)
let n = length(vin)
let w = unitvec(n)
let w[0] = 0.5
let w[n-1] = 0.5
let tt = time
let k = 2*n/(n-1)
let c = mean(w*vin*cos(2*pi*fi*tt))*k
let s = mean(w*vin*sin(2*pi*fi*tt))*k
let a_in = sqrt(c*c+s*s)
let fo = 2*fi/3
let c = mean(w*vout*cos(2*pi*fo*tt))*k
let s = mean(w*vout*sin(2*pi*fo*tt))*k
let a_out = sqrt(c*c+s*s)
let c = mean(w*vck*cos(2*pi*fo*tt))*k
let s = mean(w*vck*sin(2*pi*fo*tt))*k
let a_ck = sqrt(c*c+s*s)
let fl = fi/3
let c = mean(w*vout*cos(2*pi*fl*tt))*k
let s = mean(w*vout*sin(2*pi*fl*tt))*k
let a_lo = sqrt(c*c+s*s)
let gain = 20*log10(a_out/a_in)
let lo_rel = 20*log10(a_lo/a_out)
echo "rf_in_pk_v = $&a_in"
echo "out_fout_pk_v = $&a_out"
echo "ck_fout_pk_v = $&a_ck"
echo "lo_leak_dbc = $&lo_rel"
echo "conv_gain_db = $&gain"
rusage everything
.endc
.end
