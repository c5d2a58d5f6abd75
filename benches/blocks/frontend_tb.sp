frontend_tb  enf_s2d -> enf_ppf -> gm-base loads: AC I/Q trim search, 6 GHz transient
* ---------------------------------------------------------------
* Block bench blk_frontend. The sign-off header gives models, .temp,
* vdd and vlogic. Prints name = number lines.
* ---------------------------------------------------------------
.include ../../spice/enf_s2d.spice
.include ../../spice/enf_ppf.spice

* next stage, as in enf_gilbert: gm pair, 6.7 ohm degeneration,
* 2.5 mA tail, bases at vb_gm through 3.3 kohm
.subckt tb_gm vcol vb_gm vbn BP BN
Xrbp   BP   vb_gm 0 rppd w=1u l=12.6u b=0           ; 3.3 kohm base bias
Xrbn   BN   vb_gm 0 rppd w=1u l=12.6u b=0           ; 3.3 kohm base bias
Xqpa   vcol BP   ep 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqpb   vcol BP   ep 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqpc   vcol BP   ep 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqpd   vcol BP   ep 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqpe   vcol BP   ep 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqpf   vcol BP   ep 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqpg   vcol BP   ep 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqph   vcol BP   ep 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqna   vcol BN   en 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqnb   vcol BN   en 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqnc   vcol BN   en 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqnd   vcol BN   en 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqne   vcol BN   en 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqnf   vcol BN   en 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqng   vcol BN   en 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xqnh   vcol BN   en 0 npn13G2 Nx=1                   ; gm device, 1 of 8
Xrep   ep   t    0  rppd w=30u l=0.5u b=0            ; 6.7 ohm degeneration
Xren   en   t    0  rppd w=30u l=0.5u b=0            ; 6.7 ohm degeneration
Xmt    t    vbn  0  0 sg13_hv_nmos w=75u l=0.5u ng=25 as=22.5p ad=22.5p ps=165u pd=165u ; 2.5 mA tail, 3 um fingers
.ends tb_gm

* supplies and references
Vcc    vcc   0   {vdd}
Vccs   vcc   vccs 0                                  ; ammeter: S2D supply current
Vlg    vlg   0   {vlogic}                            ; logic level, read by .control
Iref   vcc   vbn 100u                                ; IBIAS
Xmr    vbn   vbn 0 0 sg13_hv_nmos w=3u l=0.5u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
Cvbn   vbn   0   1p
Vvbi   vbi_s 0   {vdd-0.4}                           ; vb_in = VCC - 0.4 (enf_bias later)
Rvbi   vbi_s vb_in 1k
Cvbi   vb_in vcc 1p                                  ; decoupled to VCC, 1 ns
Vvbg   vbg_s 0   {vdd-1.2}                           ; vb_gm = VCC - 1.2
Rvbg   vbg_s vb_gm 1k
Cvbg   vb_gm vcc 1p
Vvpf   vpf_s 0   0.3                                 ; vppf island level
Rvpf   vpf_s vppf 1k
Cvpf   vppf  0   2p                                  ; decoupled to GND, 2 ns
Vcol   vcol  0   {vdd-1.2}                           ; gm collectors
* RF: 0.4 V pk EMF behind 50 ohm = -4 dBm, 0.2 V pk at a matched pin
Vsrc   src   0   dc 0 ac 0.4 sin(0 0.4 6e9)
Rsrc   src   rfin 50
Cpad   rfin  0   50f                                 ; pad estimate
* code and range pins from vlogic through 1 kohm (set in .control)
Vrng   rng_s 0   0
Rrng   rng_s rng 1k
Vci0   ci0_s 0   0
Rci0   ci0_s ci0 1k
Vci1   ci1_s 0   0
Rci1   ci1_s ci1 1k
Vci2   ci2_s 0   0
Rci2   ci2_s ci2 1k
Vcq0   cq0_s 0   0
Rcq0   cq0_s cq0 1k
Vcq1   cq1_s 0   0
Rcq1   cq1_s cq1 1k
Vcq2   cq2_s 0   0
Rcq2   cq2_s cq2 1k

* blocks under test
Xs2d   vccs 0 rfin vb_in vbn op on enf_s2d
Xppf   0 op on vppf rng ci0 ci1 ci2 cq0 cq1 cq2 oip oin oqp oqn enf_ppf
XgI    vcol vb_gm vbn oip oin tb_gm
XgQ    vcol vb_gm vbn oqp oqn tb_gm

* saved nodes only
.save v(oip) v(oin) v(oqp) v(oqn) v(rfin) v(vlg)
.save v(rng) v(ci0) v(ci1) v(ci2) v(cq0) v(cq1)
.save v(cq2) v(xppf.na) v(xppf.nb) v(xppf.f1) v(xppf.f2) v(xppf.f3)
.save v(xppf.f4) v(xs2d.b1) v(xs2d.b2) v(xs2d.c1)
.save v(xs2d.c2) v(xs2d.e) v(xs2d.ce) v(op) v(on)
.save vccs#branch

.control
set noaskquit
op
let vl = v(vlg)
set vlv = "$&vl"
let i_s2d = 1000*i(vccs)
let isl = v(xppf.f1)
let vcmop = v(op)
echo "i_s2d_ma = $&i_s2d"
echo "island_dc_op_v = $&isl"
echo "s2d_out_dc_v = $&vcmop"

* ---- AC: e(f) = |V_Q/(j V_I) - 1|, r = V_Q/V_I = a + jb: e = sqrt(a^2 + (b-1)^2)
foreach rg 0 1
  let rv = $rg*$vlv
  alter vrng dc = $&rv
  if $rg = 0
    set fa = 4.5e9
    set fb = 6.5e9
    set np = 21
    set tag = low
  else
    set fa = 6.5e9
    set fb = 9.2e9
    set np = 28
    set tag = high
  end
  * mid code (4,4)
  let g = $vlv
  alter vci0 dc = 0
  alter vci1 dc = 0
  alter vci2 dc = $&g
  alter vcq0 dc = 0
  alter vcq1 dc = 0
  alter vcq2 dc = $&g
  ac lin $np $fa $fb
  let vi = v(oip)-v(oin)
  let vq = v(oqp)-v(oqn)
  let r = vq/vi
  let e = sqrt(real(r)^2 + (imag(r)-1)^2)
  let rat = mag(r)
  let dph = 180/pi*ph(r)
  let ami = mag(vi)
  let amq = mag(vq)
  let emid = vecmax(e)
  echo "e_{$tag}_mid_max = $&emid"
  if $rg = 0
    set idx = ( 0 9 20 )
    set fn = ( f4g5 f5g4 f6g5 )
  else
    set idx = ( 0 12 27 )
    set fn = ( f6g5 f7g7 f9g2 )
  end
  foreach n 1 2 3
    let k = $idx[$n]
    let x1 = rat[k]
    let x2 = dph[k]
    let x3 = e[k]
    let x4 = ami[k]
    let x5 = amq[k]
    echo "ratio_{$tag}_{$fn[$n]} = $&x1"
    echo "dphase_deg_{$tag}_{$fn[$n]} = $&x2"
    echo "e_{$tag}_{$fn[$n]} = $&x3"
    echo "ac_amp_i_{$tag}_{$fn[$n]} = $&x4"
    echo "ac_amp_q_{$tag}_{$fn[$n]} = $&x5"
  end
  destroy all
  * search of the 64 codes for the least worst-case e over the band
  set best = 1e9
  set bi = 0
  set bq = 0
  foreach ci 0 1 2 3 4 5 6 7
    let b2 = floor({$ci}/4)
    let b1 = floor(({$ci}-4*b2)/2)
    let b0 = {$ci}-4*b2-2*b1
    let g0 = b0*$vlv
    let g1 = b1*$vlv
    let g2 = b2*$vlv
    alter vci0 dc = $&g0
    alter vci1 dc = $&g1
    alter vci2 dc = $&g2
    foreach cq 0 1 2 3 4 5 6 7
      let b2 = floor({$cq}/4)
      let b1 = floor(({$cq}-4*b2)/2)
      let b0 = {$cq}-4*b2-2*b1
      let g0 = b0*$vlv
      let g1 = b1*$vlv
      let g2 = b2*$vlv
      alter vcq0 dc = $&g0
      alter vcq1 dc = $&g1
      alter vcq2 dc = $&g2
      ac lin $np $fa $fb
      let r = (v(oqp)-v(oqn))/(v(oip)-v(oin))
      let em = vecmax(sqrt(real(r)^2 + (imag(r)-1)^2))
      if em < $best
        set best = "$&em"
        set bi = $ci
        set bq = $cq
      end
      destroy all
    end
  end
  echo "e_{$tag}_best = $best"
  echo "code_{$tag}_i = $bi"
  echo "code_{$tag}_q = $bq"
  set bi_$tag = $bi
  set bq_$tag = $bq
  * does each code move e? band-worst e over one code, the other held at best
  set pins = ( ci cq )
  set held = ( $bq $bi )
  set hpin = ( cq ci )
  foreach n 1 2
    set cd = $held[$n]
    let b2 = floor({$cd}/4)
    let b1 = floor(({$cd}-4*b2)/2)
    let b0 = {$cd}-4*b2-2*b1
    let g0 = b0*$vlv
    let g1 = b1*$vlv
    let g2 = b2*$vlv
    alter v{$hpin[$n]}0 dc = $&g0
    alter v{$hpin[$n]}1 dc = $&g1
    alter v{$hpin[$n]}2 dc = $&g2
    set elo = 1e9
    set ehi = 0
    foreach cd 0 1 2 3 4 5 6 7
      let b2 = floor({$cd}/4)
      let b1 = floor(({$cd}-4*b2)/2)
      let b0 = {$cd}-4*b2-2*b1
      let g0 = b0*$vlv
      let g1 = b1*$vlv
      let g2 = b2*$vlv
      alter v{$pins[$n]}0 dc = $&g0
      alter v{$pins[$n]}1 dc = $&g1
      alter v{$pins[$n]}2 dc = $&g2
      ac lin $np $fa $fb
      let r = (v(oqp)-v(oqn))/(v(oip)-v(oin))
      let em = vecmax(sqrt(real(r)^2 + (imag(r)-1)^2))
      if em lt $elo
        set elo = "$&em"
      end
      if em gt $ehi
        set ehi = "$&em"
      end
      destroy all
    end
    echo "e_{$tag}_sweep_{$pins[$n]}_min = $elo"
    echo "e_{$tag}_sweep_{$pins[$n]}_max = $ehi"
  end
end

* ---- transient: 6.0 GHz, -4 dBm, RANGE 0, at the best low code
alter vrng dc = 0
set pins = ( ci cq )
set cds = ( $bi_low $bq_low )
foreach n 1 2
  set cd = $cds[$n]
  set pin = $pins[$n]
  let b2 = floor({$cd}/4)
  let b1 = floor(({$cd}-4*b2)/2)
  let b0 = {$cd}-4*b2-2*b1
  let g0 = b0*$vlv
  let g1 = b1*$vlv
  let g2 = b2*$vlv
  alter v{$pin}0 dc = $&g0
  alter v{$pin}1 dc = $&g1
  alter v{$pin}2 dc = $&g2
end
tran 1p 4n
let vdi = v(oip)-v(oin)
let vdq = v(oqp)-v(oqn)
meas tran di_hi max vdi from=2.5n to=4n
meas tran di_lo min vdi from=2.5n to=4n
meas tran dq_hi max vdq from=2.5n to=4n
meas tran dq_lo min vdq from=2.5n to=4n
meas tran isl_avg avg v(xppf.f1) from=2.5n to=4n
meas tran na_hi max v(xppf.na) from=2.5n to=4n
meas tran na_lo min v(xppf.na) from=2.5n to=4n
meas tran f1_hi max v(xppf.f1) from=2.5n to=4n
meas tran f1_lo min v(xppf.f1) from=2.5n to=4n
let amp_i = (di_hi-di_lo)/2
let amp_q = (dq_hi-dq_lo)/2
echo "tran_amp_i_v = $&amp_i"
echo "tran_amp_q_v = $&amp_q"
echo "island_dc_v = $&isl_avg"
echo "island_na_max_v = $&na_hi"
echo "island_na_min_v = $&na_lo"
echo "island_f1_max_v = $&f1_hi"
echo "island_f1_min_v = $&f1_lo"
* The lv switch terminals are judged by the stress bench, which finds each
* switch in the netlist: the extracted filter does not keep their inner names.
* S2D HBTs: pair (c1,c2 over e), followers (ce over on, op)
let vce1 = v(xs2d.c1)-v(xs2d.e)
let vce2 = v(xs2d.c2)-v(xs2d.e)
let vcef1 = v(xs2d.ce)-v(on)
let vcef2 = v(xs2d.ce)-v(op)
let vbc1 = v(xs2d.b1)-v(xs2d.c1)
let vbc2 = v(xs2d.b2)-v(xs2d.c2)
let x1 = vecmin(vce1)
let x2 = vecmin(vce2)
let x3 = vecmax(vce1)
let x4 = vecmax(vce2)
let x5 = vecmin(vcef1)
let x6 = vecmin(vcef2)
let x7 = vecmax(vcef1)
let x8 = vecmax(vcef2)
let x9 = vecmax(vbc1)
let x10 = vecmax(vbc2)
let pmin = x1 + (x2-x1)*(x2 lt x1)
let pmax = x3 + (x4-x3)*(x4 gt x3)
let fmin = x5 + (x6-x5)*(x6 lt x5)
let fmax = x7 + (x8-x7)*(x8 gt x7)
let bcmax = x9 + (x10-x9)*(x10 gt x9)
echo "vce_pair_min_v = $&pmin"
echo "vce_pair_max_v = $&pmax"
echo "vce_ef_min_v = $&fmin"
echo "vce_ef_max_v = $&fmax"
echo "vbc_pair_max_v = $&bcmax"
quit
.endc
.end
