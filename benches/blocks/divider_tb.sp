* divider_tb.sp   block bench of enf_div2 (two enf_latch): toggle, levels, I/Q phase
.include ../../spice/enf_latch.spice
.include ../../spice/enf_div2.spice

* clock frequency and per-side amplitude at the follower bases (0.2 V diff pk)
.param fck=6.2g ack=0.1

* supply: 0 -> vdd in 50 ns with the clock running
vvcc  VCC  0    PWL(0 0 50n {vdd})
vmeas VCC  vccd DC 0                      ; divider supply current
* bias reference of the common convention: 100 uA into a diode hv NMOS
iref  0    vbn  DC 100u
mref  vbn  vbn  0 0 sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
cvbn  vbn  0    1p

* clock: mixer-load-like source (VCC-0.31, 125 ohm) into npn13G2 followers
vsp   VCC  bsp  DC 0.31 SIN(0.31 {-ack} {fck})
vsn   VCC  bsn  DC 0.31 SIN(0.31 {ack} {fck})
rsp   bsp  bp   125
rsn   bsn  bn   125
vcef  VCC  cef  DC 0.3                    ; follower collectors 0.3 V below VCC
xefp  cef  bp   CKP  0 npn13G2 Nx=2
xefn  cef  bn   CKN  0 npn13G2 Nx=2
mefp  CKP  vbn  0 0 sg13_hv_nmos w=60u l=0.5u ng=6 as=12.2p ad=10.2p ps=75.5u pd=60.4u
mefn  CKN  vbn  0 0 sg13_hv_nmos w=60u l=0.5u ng=6 as=12.2p ad=10.2p ps=75.5u pd=60.4u
cwcp  CKP  0    20f                       ; wire estimate
cwcn  CKN  0    20f                       ; wire estimate

* device under test
xdiv  vccd 0 vbn CKP CKN LOIP LOIN LOQP LOQN enf_div2

* next stage: one Gilbert quad per LO pair, collectors at VCC-0.3
vcq   VCC  cq   DC 0.3
xqi1  cq LOIP ei1 0 npn13G2 Nx=2
xqi2  cq LOIN ei1 0 npn13G2 Nx=2
xqi3  cq LOIN ei2 0 npn13G2 Nx=2
xqi4  cq LOIP ei2 0 npn13G2 Nx=2
mqi1  ei1 vbn 0 0 sg13_hv_nmos w=37.5u l=0.5u ng=4 as=7.97p ad=6.38p ps=47.6u pd=38.1u
mqi2  ei2 vbn 0 0 sg13_hv_nmos w=37.5u l=0.5u ng=4 as=7.97p ad=6.38p ps=47.6u pd=38.1u
xqq1  cq LOQP eq1 0 npn13G2 Nx=2
xqq2  cq LOQN eq1 0 npn13G2 Nx=2
xqq3  cq LOQN eq2 0 npn13G2 Nx=2
xqq4  cq LOQP eq2 0 npn13G2 Nx=2
mqq1  eq1 vbn 0 0 sg13_hv_nmos w=37.5u l=0.5u ng=4 as=7.97p ad=6.38p ps=47.6u pd=38.1u
mqq2  eq2 vbn 0 0 sg13_hv_nmos w=37.5u l=0.5u ng=4 as=7.97p ad=6.38p ps=47.6u pd=38.1u
cwip  LOIP 0 20f                          ; wire estimate
cwin  LOIN 0 20f                          ; wire estimate
cwqp  LOQP 0 20f                          ; wire estimate
cwqn  LOQN 0 20f                          ; wire estimate

.save v(VCC) v(CKP) v(CKN) v(LOIP) v(LOIN) v(LOQP) v(LOQN) i(vmeas)
+ v(xdiv.xm.et) v(xdiv.xm.eh) v(xdiv.xm.tail) v(xdiv.xs.et) v(xdiv.xs.eh) v(xdiv.xs.tail)

.control
set num_threads=1
* one run: tag, clock frequency
foreach tag 3g0 6g2 9g5
  if $tag eq '3g0'
    alterparam fck=3.0g
  end
  if $tag eq '6g2'
    alterparam fck=6.2g
  end
  if $tag eq '9g5'
    alterparam fck=9.5g
  end
  reset
  tran 1p 75n 50n 2p
  meas tran tp10 TRIG v(LOIP,LOIN) VAL=0 TD=60n RISE=1 TARG v(LOIP,LOIN) VAL=0 TD=60n RISE=11
  meas tran tc20 TRIG v(CKP,CKN) VAL=0 TD=60n RISE=1 TARG v(CKP,CKN) VAL=0 TD=60n RISE=21
  meas tran ti WHEN v(LOIP,LOIN)=0 RISE=2 TD=60n
  meas tran tq WHEN v(LOQP,LOQN)=0 RISE=2 TD=60n
  meas tran lohi MAX v(LOIP) FROM=60n TO=75n
  meas tran lolo MIN v(LOIP) FROM=60n TO=75n
  meas tran lqhi MAX v(LOQN) FROM=60n TO=75n
  meas tran lqlo MIN v(LOQN) FROM=60n TO=75n
  meas tran lodp MAX v(LOIP,LOIN) FROM=60n TO=75n
  meas tran vcc  AVG v(VCC) FROM=60n TO=75n
  meas tran idd  AVG i(vmeas) FROM=60n TO=75n
  let tper = tp10/10
  let fout = 1/tper
  let ratio = fout/(1/(tc20/20))
  let dt = tq - ti
  let dtw = dt - tper*floor(dt/tper + 0.5)
  echo "fout_ghz_$tag = $&fout" 
  let r_err = (ratio - 0.5)/0.5*100
  echo "ratio_err_pct_$tag = $&r_err"
  let x = lohi - vcc
  echo "lo_high_v_$tag = $&x"
  let x = lolo - vcc
  echo "lo_low_v_$tag = $&x"
  let x = lqhi - vcc
  echo "loq_high_v_$tag = $&x"
  let x = lqlo - vcc
  echo "loq_low_v_$tag = $&x"
  echo "lo_diff_pk_v_$tag = $&lodp"
  let x = dtw*1e12
  echo "iq_q_lag_ps_$tag = $&x"
  let x = dtw/tper*360
  echo "iq_q_lag_deg_$tag = $&x"
  let x = idd*1000
  echo "idd_ma_$tag = $&x"
* Vce and Vbc of the 12 divider npn13G2 (settled window 50-75 ns)
  let vce = vector(12)
  let vbc = vector(12)
  let vcn = vector(12)
  let vtl = vector(2)
  let k = 0
  foreach l xm xs
    if $l eq 'xm'
      let qp = v(LOIP)
      let qn = v(LOIN)
      let dp = v(LOQN)
      let dn = v(LOQP)
      let cp = v(CKP)
      let cn = v(CKN)
    else
      let qp = v(LOQP)
      let qn = v(LOQN)
      let dp = v(LOIP)
      let dn = v(LOIN)
      let cp = v(CKN)
      let cn = v(CKP)
    end
    let et = v(xdiv.$l.et)
    let eh = v(xdiv.$l.eh)
    let tl = v(xdiv.$l.tail)
    let vce[k] = vecmax(qn - et)
    let vce[k+1] = vecmax(qp - et)
    let vce[k+2] = vecmax(qn - eh)
    let vce[k+3] = vecmax(qp - eh)
    let vce[k+4] = vecmax(et - tl)
    let vce[k+5] = vecmax(eh - tl)
    let vcn[k] = vecmin(qn - et)
    let vcn[k+1] = vecmin(qp - et)
    let vcn[k+2] = vecmin(qn - eh)
    let vcn[k+3] = vecmin(qp - eh)
    let vcn[k+4] = vecmin(et - tl)
    let vcn[k+5] = vecmin(eh - tl)
    let vtl[k/6] = vecmin(tl)
    let vbc[k] = vecmax(dp - qn)
    let vbc[k+1] = vecmax(dn - qp)
    let vbc[k+2] = vecmax(qp - qn)
    let vbc[k+3] = vecmax(qn - qp)
    let vbc[k+4] = vecmax(cp - et)
    let vbc[k+5] = vecmax(cn - eh)
    let k = k + 6
  end
  let vcemax = vecmax(vce)
  echo "vce_max_v_$tag = $&vcemax"
  let vcemin = vecmin(vcn)
  echo "vce_min_v_$tag = $&vcemin"
  let vtmin = vecmin(vtl)
  echo "tail_vds_min_v_$tag = $&vtmin"
  let vbcmax = vecmax(vbc)
  echo "vbc_max_v_$tag = $&vbcmax"
end
.endc
.end
