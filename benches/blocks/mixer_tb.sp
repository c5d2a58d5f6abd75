mixer_tb: enf_irm block bench (sideband, spurs, swing, Vce, idd)
* ---------------------------------------------------------------
* RF quadrature at fin (V_Q = +j V_I) through 0.5 pF onto the gm bases,
* LO quadrature at fin/3 (LO_I leads LO_Q) from the CML levels through
* 50 ohm, CKP/CKN loaded by two latch clock pairs and the output buffer.
* Prints spurs at CKP-CKN on a window of whole fin/3 periods, the swing,
* Vce/Vbc extremes of every npn13G2 and idd, at 6.0 and 9.2 GHz, and
* the LO-DC (start-up) case at 9.2 GHz.
* ---------------------------------------------------------------
.include ../../spice/enf_gilbert.spice
.include ../../spice/enf_mixload.spice
.include ../../spice/enf_irm.spice

.param fin=6.0e9 lodc=0
.param vbgm_off=1.2
.param arf=0.164
.param tin={1/fin} tlo={3/fin} tedge=25p
.param lohi={vdd-0.35} lolo={vdd-0.71}

* supplies: DUT alone on vcc (idd), bench references on vccb
vcc   vcc   0  {vdd}
vccb  vccb  0  {vdd}

* vbn reference: 100 uA into the diode hv NMOS of enf_bias
ibias vccb  vbn 100u
xmb   vbn   vbn 0 0 sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
cvbn  vbn   0  1p

* vb_gm = VCC - 1.2 V through 1 kohm
vbg   vccb  vbgi {vbgm_off}
rbg   vbgi  vb_gm 1k

* RF quadrature: ideal sines, 100 ohm (filter output estimate), 0.5 pF
* Each starts at its zero crossing (no DC left on the coupling caps).
vrip  sip 0 sin(0 {arf} {fin} 0)
vrin  sin 0 sin(0 {-arf} {fin} 0)
vrqp  sqp 0 sin(0 {arf} {fin} {0.75*tin})
vrqn  sqn 0 sin(0 {-arf} {fin} {0.75*tin})
rsip  sip  sip1 100
rsin  sin  sin1 100
rsqp  sqp  sqp1 100
rsqn  sqn  sqn1 100
ccip  sip1 iip 0.5p
ccin  sin1 iin 0.5p
ccqp  sqp1 iqp 0.5p
ccqn  sqn1 iqn 0.5p

* LO quadrature at fin/3, 25 ps edges, 50 ohm; lodc=1 holds LOIP, LOQP high.
* vo* start each LO at mid-swing and fade out before its first edge, so the
* operating point leaves the quad halves at equal power: self-heating
* (npn13G2 Nx=2: rth*cth = 5 ns) then starts near its steady state.
vloip lip lipo pulse({lolo+lodc*0.36} {lohi} {0.25*tlo} {tedge} {tedge} {0.5*tlo-tedge} {tlo})
vloin lin lino pulse({lohi-lodc*0.36} {lolo} {0.25*tlo} {tedge} {tedge} {0.5*tlo-tedge} {tlo})
vloqp lqp lqpo pulse({lolo+lodc*0.36} {lohi} {0.5*tlo} {tedge} {tedge} {0.5*tlo-tedge} {tlo})
vloqn lqn lqno pulse({lohi-lodc*0.36} {lolo} {0.5*tlo} {tedge} {tedge} {0.5*tlo-tedge} {tlo})
voip  lipo 0 pwl(0 {(1-lodc)*0.18}  {0.25*tlo} 0)
voin  lino 0 pwl(0 {-(1-lodc)*0.18} {0.25*tlo} 0)
voqp  lqpo 0 pwl(0 {(1-lodc)*0.18}  {0.5*tlo} 0)
voqn  lqno 0 pwl(0 {-(1-lodc)*0.18} {0.5*tlo} 0)
rlip  lip  loip 50
rlin  lin  loin 50
rlqp  lqp  loqp 50
rlqn  lqn  loqn 50

* device under test
xirm  vcc 0 vb_gm vbn iip iin iqp iqn loip loin loqp loqn ckp ckn enf_irm

* next stage: two CML latch clock pairs (3 mA), output buffer pair (5 mA)
vcl   vccb  vcl 1.2
xla1  vcl ckp ela1 0 npn13G2 Nx=2
xla2  vcl ckn ela1 0 npn13G2 Nx=2
xlat1 ela1 vbn 0 0 sg13_hv_nmos w=90u l=0.5u ng=30 as=18.0p ad=17.1p ps=108u pd=101.4u
xlb1  vcl ckp elb1 0 npn13G2 Nx=2
xlb2  vcl ckn elb1 0 npn13G2 Nx=2
xlbt1 elb1 vbn 0 0 sg13_hv_nmos w=90u l=0.5u ng=30 as=18.0p ad=17.1p ps=108u pd=101.4u
xob1  vcl ckp eob 0 npn13G2 Nx=4
xob2  vcl ckn eob 0 npn13G2 Nx=4
xobt  eob vbn 0 0 sg13_hv_nmos w=150u l=0.5u ng=50 as=29.4p ad=28.5p ps=175.6u pd=169u
cwp   ckp 0 20f  ; wire estimate
cwn   ckn 0 20f  ; wire estimate

.save v(vcc) v(ckp) v(ckn) i(vcc) v(iip) v(iin) v(iqp) v(iqn) v(loip) v(loin) v(loqp) v(loqn)
+ v(xirm.op) v(xirm.on) v(xirm.xl.nc)
+ v(xirm.xgi.ca) v(xirm.xgi.cb) v(xirm.xgi.ea) v(xirm.xgi.eb) v(xirm.xgi.tail)
+ v(xirm.xgq.ca) v(xirm.xgq.cb) v(xirm.xgq.ea) v(xirm.xgq.eb) v(xirm.xgq.tail)

.control
let tsettle = 9e-9
let twin = 6e-9
* three cases: 6.0 GHz, 9.2 GHz, 9.2 GHz with LOIP/LOQP held high (start-up)
foreach case 1 2 3
  if $case = 1
    alterparam fin=6.0e9
    alterparam lodc=0
    set tag = f6
    let fi = 6.0e9
  end
  if $case = 2
    alterparam fin=9.2e9
    alterparam lodc=0
    set tag = f92
    let fi = 9.2e9
  end
  if $case = 3
    alterparam fin=9.2e9
    alterparam lodc=1
    set tag = dc92
    let fi = 9.2e9
  end
  reset
  * settle >= tsettle (bias RC 1.8 ns: 5 tau; self-heating 5 ns, started
  * balanced by the LO sources), then a window >= twin of
  * whole fin/3 periods
  let tl = 3/fi
  let nset = ceil(tsettle/tl)
  let nwin = ceil(twin/tl)
  let tst = nset*tl
  let tsp = (nset+nwin)*tl
  let dt = tl/500
  tran $&dt $&tsp $&tst $&dt

  * frequency check: the LO period as run (switching cases only)
  if $case < 3
    let lth = mean(v(loip))
    meas tran lo_period_s trig v(loip) val=$&lth rise=2 targ v(loip) val=$&lth rise=3
    let flo_ghz = 1e-9/lo_period_s
    echo "{$tag}_lo_freq_ghz = $&flo_ghz"
  end

  * levels, swing, current over the window
  let ckd = v(ckp)-v(ckn)
  let ckpk = vecmax(abs(ckd))
  let ckdc = mean(v(ckp)) - mean(v(vcc))
  let opdc = mean(v(xirm.op)) - mean(v(vcc))
  let idd = -1000*mean(i(vcc))
  let rfb = (vecmax(v(iip))-vecmin(v(iip)))/2
  echo "{$tag}_ckdiff_pk_v = $&ckpk"
  echo "{$tag}_ck_dc_rel_vcc_v = $&ckdc"
  echo "{$tag}_load_dc_rel_vcc_v = $&opdc"
  echo "{$tag}_idd_ma = $&idd"
  echo "{$tag}_rfbase_pk_v = $&rfb"

  * Vce and Vbc of every npn13G2, extremes over the window
  * I cell: OUTP = op, OUTN = on; Q cell crossed: OUTP = on, OUTN = op
  let vce_q1i = v(xirm.xgi.ca)-v(xirm.xgi.ea)
  let vce_q2i = v(xirm.xgi.cb)-v(xirm.xgi.eb)
  let vce_q1q = v(xirm.xgq.ca)-v(xirm.xgq.ea)
  let vce_q2q = v(xirm.xgq.cb)-v(xirm.xgq.eb)
  let vce_q3i = v(xirm.op)-v(xirm.xgi.ca)
  let vce_q4i = v(xirm.on)-v(xirm.xgi.ca)
  let vce_q5i = v(xirm.on)-v(xirm.xgi.cb)
  let vce_q6i = v(xirm.op)-v(xirm.xgi.cb)
  let vce_q3q = v(xirm.on)-v(xirm.xgq.ca)
  let vce_q4q = v(xirm.op)-v(xirm.xgq.ca)
  let vce_q5q = v(xirm.op)-v(xirm.xgq.cb)
  let vce_q6q = v(xirm.on)-v(xirm.xgq.cb)
  let vce_q7 = v(xirm.xl.nc)-v(ckp)
  let vce_q8 = v(xirm.xl.nc)-v(ckn)
  foreach d q1i q2i q1q q2q q3i q4i q5i q6i q3q q4q q5q q6q q7 q8
    let vmin = vecmin(vce_{$d})
    let vmax = vecmax(vce_{$d})
    echo "{$tag}_vce_min_{$d}_v = $&vmin"
    echo "{$tag}_vce_max_{$d}_v = $&vmax"
  end
  let vbc_gm = vecmax(v(iip)-v(xirm.xgi.ca))
  let t1 = vecmax(v(iin)-v(xirm.xgi.cb))
  let vbc_gm = vbc_gm > t1 ? vbc_gm : t1
  let t1 = vecmax(v(iqp)-v(xirm.xgq.ca))
  let vbc_gm = vbc_gm > t1 ? vbc_gm : t1
  let t1 = vecmax(v(iqn)-v(xirm.xgq.cb))
  let vbc_gm = vbc_gm > t1 ? vbc_gm : t1
  * quad Vbc: each quad base against its own collector (Q cell crossed)
  let vbc_quad = vecmax(v(loip)-v(xirm.op))
  let t1 = vecmax(v(loin)-v(xirm.on))
  let vbc_quad = vbc_quad > t1 ? vbc_quad : t1
  let t1 = vecmax(v(loip)-v(xirm.on))
  let vbc_quad = vbc_quad > t1 ? vbc_quad : t1
  let t1 = vecmax(v(loin)-v(xirm.op))
  let vbc_quad = vbc_quad > t1 ? vbc_quad : t1
  let t1 = vecmax(v(loqp)-v(xirm.on))
  let vbc_quad = vbc_quad > t1 ? vbc_quad : t1
  let t1 = vecmax(v(loqn)-v(xirm.op))
  let vbc_quad = vbc_quad > t1 ? vbc_quad : t1
  let t1 = vecmax(v(loqp)-v(xirm.op))
  let vbc_quad = vbc_quad > t1 ? vbc_quad : t1
  let t1 = vecmax(v(loqn)-v(xirm.on))
  let vbc_quad = vbc_quad > t1 ? vbc_quad : t1
  let vbc_ef = vecmax(v(xirm.op)-v(xirm.xl.nc))
  let t1 = vecmax(v(xirm.on)-v(xirm.xl.nc))
  let vbc_ef = vbc_ef > t1 ? vbc_ef : t1
  let tlmin = vecmin(v(xirm.xgi.tail))
  let t1 = vecmin(v(xirm.xgq.tail))
  let tlmin = tlmin < t1 ? tlmin : t1
  let ckmin = vecmin(v(ckp))
  let t1 = vecmin(v(ckn))
  let ckmin = ckmin < t1 ? ckmin : t1
  let outmin = vecmin(v(xirm.op)) - mean(v(vcc))
  let outmax = vecmax(v(xirm.op)) - mean(v(vcc))
  echo "{$tag}_load_min_rel_vcc_v = $&outmin"
  echo "{$tag}_load_max_rel_vcc_v = $&outmax"
  echo "{$tag}_tail_vds_min_v = $&tlmin"
  echo "{$tag}_ef_sink_vds_min_v = $&ckmin"
  echo "{$tag}_vbc_max_gm_v = $&vbc_gm"
  echo "{$tag}_vbc_max_quad_v = $&vbc_quad"
  echo "{$tag}_vbc_max_ef_v = $&vbc_ef"

  * spectrum of CKP-CKN: DFT on the whole-period window, trapezoid ends
  linearize v(ckp) v(ckn)
  let vd = v(ckp)-v(ckn)
  let n = length(vd)
  let w = unitvec(n)
  let w[0] = 0.5
  let w[n-1] = 0.5
  let tt = time
  foreach h 1 2 3 4
    let fh = fi*$h/3
    let c = mean(w*vd*cos(2*pi*fh*tt))*2*n/(n-1)
    let s = mean(w*vd*sin(2*pi*fh*tt))*2*n/(n-1)
    let a{$h} = sqrt(c*c+s*s)
  end
  if $case = 3
    echo "{$tag}_fin_pk_v = $&a3"
    let r = 20*log10(a3/a2)
    echo "{$tag}_fout_dbc_fin = $&r"
  else
    let r1 = 20*log10(a1/a2)
    let r3 = 20*log10(a3/a2)
    let r4 = 20*log10(a4/a2)
    echo "{$tag}_fout_pk_v = $&a2"
    echo "{$tag}_image_dbc = $&r4"
    echo "{$tag}_fin_dbc = $&r3"
    echo "{$tag}_third_dbc = $&r1"
  end
  destroy all
end
.endc
.end
