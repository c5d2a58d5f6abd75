* divider_tb.sp   block bench of enf_div2 (two enf_latch): toggle, levels, I/Q phase
.include ../../spice/enf_latch.spice
.include ../../spice/enf_div2.spice

* clock frequency and per-side amplitude at the follower bases (0.2 V diff pk)
.param fck=6.2g ack=0.1 ph=0

* supply: 0 -> vdd in 50 ns with the clock running
vvcc  VCC  0    PWL(0 0 50n {vdd})
vmeas VCC  vccd DC 0                      ; divider supply current
* bias reference of the common convention: 100 uA into a diode hv NMOS
iref  0    vbn  DC 100u
xmref  vbn  vbn  0 0 sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
cvbn  vbn  0    1p

* clock (ph=90 with a slow fck: a stopped clock, CKP high)
* clock: mixer-load-like source (VCC-0.31, 125 ohm) into npn13G2 followers
vsp   VCC  bsp  DC 0.31 SIN(0.31 {-ack} {fck} 0 0 {ph})
vsn   VCC  bsn  DC 0.31 SIN(0.31 {ack} {fck} 0 0 {ph})
rsp   bsp  bp   125
rsn   bsn  bn   125
vcef  VCC  cef  DC 0.3                    ; follower collectors 0.3 V below VCC
xefp  cef  bp   CKP  0 npn13G2 Nx=2
xefn  cef  bn   CKN  0 npn13G2 Nx=2
xmefp  CKP  vbn  0 0 sg13_hv_nmos w=60u l=0.5u ng=20 as=10.7p ad=10.2p ps=70.1u pd=66.8u
xmefn  CKN  vbn  0 0 sg13_hv_nmos w=60u l=0.5u ng=20 as=10.7p ad=10.2p ps=70.1u pd=66.8u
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
xmqi1  ei1 vbn 0 0 sg13_hv_nmos w=36u l=0.5u ng=12 as=6.63p ad=6.12p ps=43.4u pd=40.1u
xmqi2  ei2 vbn 0 0 sg13_hv_nmos w=36u l=0.5u ng=12 as=6.63p ad=6.12p ps=43.4u pd=40.1u
xqq1  cq LOQP eq1 0 npn13G2 Nx=2
xqq2  cq LOQN eq1 0 npn13G2 Nx=2
xqq3  cq LOQN eq2 0 npn13G2 Nx=2
xqq4  cq LOQP eq2 0 npn13G2 Nx=2
xmqq1  eq1 vbn 0 0 sg13_hv_nmos w=36u l=0.5u ng=12 as=6.63p ad=6.12p ps=43.4u pd=40.1u
xmqq2  eq2 vbn 0 0 sg13_hv_nmos w=36u l=0.5u ng=12 as=6.63p ad=6.12p ps=43.4u pd=40.1u
cwip  LOIP 0 20f                          ; wire estimate
cwin  LOIN 0 20f                          ; wire estimate
cwqp  LOQP 0 20f                          ; wire estimate
cwqn  LOQN 0 20f                          ; wire estimate

.save v(VCC) v(CKP) v(CKN) v(LOIP) v(LOIN) v(LOQP) v(LOQN) i(vmeas)
+ v(xdiv.xm.et) v(xdiv.xm.eh) v(xdiv.xm.tail) v(xdiv.xs.et) v(xdiv.xs.eh) v(xdiv.xs.tail)

.control
set num_threads=1
* one run: tag, clock frequency
* run 3g0
* 2.25 GHz: fin/2 at 4.5 GHz in, which the start-up walk passes; a divider that
* double-toggles there makes fclk = fin/2 self-consistent
  alterparam fck=2.25g
  reset
  tran 1p 75n 50n 2p
  let vi = v(LOIP)-v(LOIN)
  let vq = v(LOQP)-v(LOQN)
  let vck = v(CKP)-v(CKN)
  meas tran tp10 TRIG vi VAL=0 TD=60n RISE=1 TARG vi VAL=0 TD=60n RISE=11
  meas tran tc20 TRIG vck VAL=0 TD=60n RISE=1 TARG vck VAL=0 TD=60n RISE=21
  meas tran ti WHEN vi=0 RISE=2 TD=60n
  meas tran tq WHEN vq=0 RISE=2 TD=60n
  meas tran lohi MAX v(LOIP) FROM=60n TO=75n
  meas tran lolo MIN v(LOIP) FROM=60n TO=75n
  meas tran lqhi MAX v(LOQN) FROM=60n TO=75n
  meas tran lqlo MIN v(LOQN) FROM=60n TO=75n
  meas tran lodp MAX vi FROM=60n TO=75n
  meas tran vcc  AVG v(VCC) FROM=60n TO=75n
  meas tran idd  AVG i(vmeas) FROM=60n TO=75n
  let tper = tp10/10
  let fout = 1/tper
  let ratio = fout/(1/(tc20/20))
  let dt = tq - ti
  let dtw = dt - tper*floor(dt/tper + 0.5)
  let fghz = fout/1e9
  echo "fout_ghz_2g25 = $&fghz" 
  let r_err = (ratio - 0.5)/0.5*100
  echo "ratio_err_pct_2g25 = $&r_err"
  let x = lohi - vcc
  echo "lo_high_v_2g25 = $&x"
  let x = lolo - vcc
  echo "lo_low_v_2g25 = $&x"
  let x = lqhi - vcc
  echo "loq_high_v_2g25 = $&x"
  let x = lqlo - vcc
  echo "loq_low_v_2g25 = $&x"
  echo "lo_diff_pk_v_2g25 = $&lodp"
  meas tran ckdp MAX vck FROM=60n TO=75n
  echo "ck_diff_pk_v_2g25 = $&ckdp"
  let x = dtw*1e12
  echo "iq_q_lag_ps_2g25 = $&x"
  let x = dtw/tper*360
  echo "iq_q_lag_deg_2g25 = $&x"
  let x = idd*1000
  echo "idd_ma_2g25 = $&x"
* Vce and Vbc of the 12 divider npn13G2 (settled window 50-75 ns)
  let vce = vector(12)
  let vbc = vector(12)
  let vcn = vector(12)
  let vtl = vector(2)
* latch xm
  let et = v(xdiv.xm.et)
  let eh = v(xdiv.xm.eh)
  let tl = v(xdiv.xm.tail)
  let qp = v(LOIP)
  let qn = v(LOIN)
  let vce[0] = vecmax(qn - et)
  let vcn[0] = vecmin(qn - et)
  let vce[1] = vecmax(qp - et)
  let vcn[1] = vecmin(qp - et)
  let vce[2] = vecmax(qn - eh)
  let vcn[2] = vecmin(qn - eh)
  let vce[3] = vecmax(qp - eh)
  let vcn[3] = vecmin(qp - eh)
  let vce[4] = vecmax(et - tl)
  let vcn[4] = vecmin(et - tl)
  let vce[5] = vecmax(eh - tl)
  let vcn[5] = vecmin(eh - tl)
  let vbc[0] = vecmax(v(LOQN) - qn)
  let vbc[1] = vecmax(v(LOQP) - qp)
  let vbc[2] = vecmax(qp - qn)
  let vbc[3] = vecmax(qn - qp)
  let vbc[4] = vecmax(v(CKP) - et)
  let vbc[5] = vecmax(v(CKN) - eh)
  let vtl[0] = vecmin(tl)
* latch xs
  let et = v(xdiv.xs.et)
  let eh = v(xdiv.xs.eh)
  let tl = v(xdiv.xs.tail)
  let qp = v(LOQP)
  let qn = v(LOQN)
  let vce[6] = vecmax(qn - et)
  let vcn[6] = vecmin(qn - et)
  let vce[7] = vecmax(qp - et)
  let vcn[7] = vecmin(qp - et)
  let vce[8] = vecmax(qn - eh)
  let vcn[8] = vecmin(qn - eh)
  let vce[9] = vecmax(qp - eh)
  let vcn[9] = vecmin(qp - eh)
  let vce[10] = vecmax(et - tl)
  let vcn[10] = vecmin(et - tl)
  let vce[11] = vecmax(eh - tl)
  let vcn[11] = vecmin(eh - tl)
  let vbc[6] = vecmax(v(LOIP) - qn)
  let vbc[7] = vecmax(v(LOIN) - qp)
  let vbc[8] = vecmax(qp - qn)
  let vbc[9] = vecmax(qn - qp)
  let vbc[10] = vecmax(v(CKN) - et)
  let vbc[11] = vecmax(v(CKP) - eh)
  let vtl[1] = vecmin(tl)
  let vcemax = vecmax(vce)
  echo "vce_max_v_2g25 = $&vcemax"
  let vcemin = vecmin(vcn)
  echo "vce_min_v_2g25 = $&vcemin"
  let vtmin = vecmin(vtl)
  echo "tail_vds_min_v_2g25 = $&vtmin"
  let vbcmax = vecmax(vbc)
  echo "vbc_max_v_2g25 = $&vbcmax"
* run 6g2
  alterparam fck=3.0g
  reset
  tran 1p 75n 50n 2p
  let vi = v(LOIP)-v(LOIN)
  let vq = v(LOQP)-v(LOQN)
  let vck = v(CKP)-v(CKN)
  meas tran tp10 TRIG vi VAL=0 TD=60n RISE=1 TARG vi VAL=0 TD=60n RISE=11
  meas tran tc20 TRIG vck VAL=0 TD=60n RISE=1 TARG vck VAL=0 TD=60n RISE=21
  meas tran ti WHEN vi=0 RISE=2 TD=60n
  meas tran tq WHEN vq=0 RISE=2 TD=60n
  meas tran lohi MAX v(LOIP) FROM=60n TO=75n
  meas tran lolo MIN v(LOIP) FROM=60n TO=75n
  meas tran lqhi MAX v(LOQN) FROM=60n TO=75n
  meas tran lqlo MIN v(LOQN) FROM=60n TO=75n
  meas tran lodp MAX vi FROM=60n TO=75n
  meas tran vcc  AVG v(VCC) FROM=60n TO=75n
  meas tran idd  AVG i(vmeas) FROM=60n TO=75n
  let tper = tp10/10
  let fout = 1/tper
  let ratio = fout/(1/(tc20/20))
  let dt = tq - ti
  let dtw = dt - tper*floor(dt/tper + 0.5)
  let fghz = fout/1e9
  echo "fout_ghz_3g0 = $&fghz" 
  let r_err = (ratio - 0.5)/0.5*100
  echo "ratio_err_pct_3g0 = $&r_err"
  let x = lohi - vcc
  echo "lo_high_v_3g0 = $&x"
  let x = lolo - vcc
  echo "lo_low_v_3g0 = $&x"
  let x = lqhi - vcc
  echo "loq_high_v_3g0 = $&x"
  let x = lqlo - vcc
  echo "loq_low_v_3g0 = $&x"
  echo "lo_diff_pk_v_3g0 = $&lodp"
  meas tran ckdp MAX vck FROM=60n TO=75n
  echo "ck_diff_pk_v_3g0 = $&ckdp"
  let x = dtw*1e12
  echo "iq_q_lag_ps_3g0 = $&x"
  let x = dtw/tper*360
  echo "iq_q_lag_deg_3g0 = $&x"
  let x = idd*1000
  echo "idd_ma_3g0 = $&x"
* Vce and Vbc of the 12 divider npn13G2 (settled window 50-75 ns)
  let vce = vector(12)
  let vbc = vector(12)
  let vcn = vector(12)
  let vtl = vector(2)
* latch xm
  let et = v(xdiv.xm.et)
  let eh = v(xdiv.xm.eh)
  let tl = v(xdiv.xm.tail)
  let qp = v(LOIP)
  let qn = v(LOIN)
  let vce[0] = vecmax(qn - et)
  let vcn[0] = vecmin(qn - et)
  let vce[1] = vecmax(qp - et)
  let vcn[1] = vecmin(qp - et)
  let vce[2] = vecmax(qn - eh)
  let vcn[2] = vecmin(qn - eh)
  let vce[3] = vecmax(qp - eh)
  let vcn[3] = vecmin(qp - eh)
  let vce[4] = vecmax(et - tl)
  let vcn[4] = vecmin(et - tl)
  let vce[5] = vecmax(eh - tl)
  let vcn[5] = vecmin(eh - tl)
  let vbc[0] = vecmax(v(LOQN) - qn)
  let vbc[1] = vecmax(v(LOQP) - qp)
  let vbc[2] = vecmax(qp - qn)
  let vbc[3] = vecmax(qn - qp)
  let vbc[4] = vecmax(v(CKP) - et)
  let vbc[5] = vecmax(v(CKN) - eh)
  let vtl[0] = vecmin(tl)
* latch xs
  let et = v(xdiv.xs.et)
  let eh = v(xdiv.xs.eh)
  let tl = v(xdiv.xs.tail)
  let qp = v(LOQP)
  let qn = v(LOQN)
  let vce[6] = vecmax(qn - et)
  let vcn[6] = vecmin(qn - et)
  let vce[7] = vecmax(qp - et)
  let vcn[7] = vecmin(qp - et)
  let vce[8] = vecmax(qn - eh)
  let vcn[8] = vecmin(qn - eh)
  let vce[9] = vecmax(qp - eh)
  let vcn[9] = vecmin(qp - eh)
  let vce[10] = vecmax(et - tl)
  let vcn[10] = vecmin(et - tl)
  let vce[11] = vecmax(eh - tl)
  let vcn[11] = vecmin(eh - tl)
  let vbc[6] = vecmax(v(LOIP) - qn)
  let vbc[7] = vecmax(v(LOIN) - qp)
  let vbc[8] = vecmax(qp - qn)
  let vbc[9] = vecmax(qn - qp)
  let vbc[10] = vecmax(v(CKN) - et)
  let vbc[11] = vecmax(v(CKP) - eh)
  let vtl[1] = vecmin(tl)
  let vcemax = vecmax(vce)
  echo "vce_max_v_3g0 = $&vcemax"
  let vcemin = vecmin(vcn)
  echo "vce_min_v_3g0 = $&vcemin"
  let vtmin = vecmin(vtl)
  echo "tail_vds_min_v_3g0 = $&vtmin"
  let vbcmax = vecmax(vbc)
  echo "vbc_max_v_3g0 = $&vbcmax"
* run 6g2
  alterparam fck=6.2g
  reset
  tran 1p 75n 50n 2p
  let vi = v(LOIP)-v(LOIN)
  let vq = v(LOQP)-v(LOQN)
  let vck = v(CKP)-v(CKN)
  meas tran tp10 TRIG vi VAL=0 TD=60n RISE=1 TARG vi VAL=0 TD=60n RISE=11
  meas tran tc20 TRIG vck VAL=0 TD=60n RISE=1 TARG vck VAL=0 TD=60n RISE=21
  meas tran ti WHEN vi=0 RISE=2 TD=60n
  meas tran tq WHEN vq=0 RISE=2 TD=60n
  meas tran lohi MAX v(LOIP) FROM=60n TO=75n
  meas tran lolo MIN v(LOIP) FROM=60n TO=75n
  meas tran lqhi MAX v(LOQN) FROM=60n TO=75n
  meas tran lqlo MIN v(LOQN) FROM=60n TO=75n
  meas tran lodp MAX vi FROM=60n TO=75n
  meas tran vcc  AVG v(VCC) FROM=60n TO=75n
  meas tran idd  AVG i(vmeas) FROM=60n TO=75n
  let tper = tp10/10
  let fout = 1/tper
  let ratio = fout/(1/(tc20/20))
  let dt = tq - ti
  let dtw = dt - tper*floor(dt/tper + 0.5)
  let fghz = fout/1e9
  echo "fout_ghz_6g2 = $&fghz" 
  let r_err = (ratio - 0.5)/0.5*100
  echo "ratio_err_pct_6g2 = $&r_err"
  let x = lohi - vcc
  echo "lo_high_v_6g2 = $&x"
  let x = lolo - vcc
  echo "lo_low_v_6g2 = $&x"
  let x = lqhi - vcc
  echo "loq_high_v_6g2 = $&x"
  let x = lqlo - vcc
  echo "loq_low_v_6g2 = $&x"
  echo "lo_diff_pk_v_6g2 = $&lodp"
  let x = dtw*1e12
  echo "iq_q_lag_ps_6g2 = $&x"
  let x = dtw/tper*360
  echo "iq_q_lag_deg_6g2 = $&x"
  let x = idd*1000
  echo "idd_ma_6g2 = $&x"
* Vce and Vbc of the 12 divider npn13G2 (settled window 50-75 ns)
  let vce = vector(12)
  let vbc = vector(12)
  let vcn = vector(12)
  let vtl = vector(2)
* latch xm
  let et = v(xdiv.xm.et)
  let eh = v(xdiv.xm.eh)
  let tl = v(xdiv.xm.tail)
  let qp = v(LOIP)
  let qn = v(LOIN)
  let vce[0] = vecmax(qn - et)
  let vcn[0] = vecmin(qn - et)
  let vce[1] = vecmax(qp - et)
  let vcn[1] = vecmin(qp - et)
  let vce[2] = vecmax(qn - eh)
  let vcn[2] = vecmin(qn - eh)
  let vce[3] = vecmax(qp - eh)
  let vcn[3] = vecmin(qp - eh)
  let vce[4] = vecmax(et - tl)
  let vcn[4] = vecmin(et - tl)
  let vce[5] = vecmax(eh - tl)
  let vcn[5] = vecmin(eh - tl)
  let vbc[0] = vecmax(v(LOQN) - qn)
  let vbc[1] = vecmax(v(LOQP) - qp)
  let vbc[2] = vecmax(qp - qn)
  let vbc[3] = vecmax(qn - qp)
  let vbc[4] = vecmax(v(CKP) - et)
  let vbc[5] = vecmax(v(CKN) - eh)
  let vtl[0] = vecmin(tl)
* latch xs
  let et = v(xdiv.xs.et)
  let eh = v(xdiv.xs.eh)
  let tl = v(xdiv.xs.tail)
  let qp = v(LOQP)
  let qn = v(LOQN)
  let vce[6] = vecmax(qn - et)
  let vcn[6] = vecmin(qn - et)
  let vce[7] = vecmax(qp - et)
  let vcn[7] = vecmin(qp - et)
  let vce[8] = vecmax(qn - eh)
  let vcn[8] = vecmin(qn - eh)
  let vce[9] = vecmax(qp - eh)
  let vcn[9] = vecmin(qp - eh)
  let vce[10] = vecmax(et - tl)
  let vcn[10] = vecmin(et - tl)
  let vce[11] = vecmax(eh - tl)
  let vcn[11] = vecmin(eh - tl)
  let vbc[6] = vecmax(v(LOIP) - qn)
  let vbc[7] = vecmax(v(LOIN) - qp)
  let vbc[8] = vecmax(qp - qn)
  let vbc[9] = vecmax(qn - qp)
  let vbc[10] = vecmax(v(CKN) - et)
  let vbc[11] = vecmax(v(CKP) - eh)
  let vtl[1] = vecmin(tl)
  let vcemax = vecmax(vce)
  echo "vce_max_v_6g2 = $&vcemax"
  let vcemin = vecmin(vcn)
  echo "vce_min_v_6g2 = $&vcemin"
  let vtmin = vecmin(vtl)
  echo "tail_vds_min_v_6g2 = $&vtmin"
  let vbcmax = vecmax(vbc)
  echo "vbc_max_v_6g2 = $&vbcmax"
* run 9g5
  alterparam fck=9.5g
  reset
  tran 1p 75n 50n 2p
  let vi = v(LOIP)-v(LOIN)
  let vq = v(LOQP)-v(LOQN)
  let vck = v(CKP)-v(CKN)
  meas tran tp10 TRIG vi VAL=0 TD=60n RISE=1 TARG vi VAL=0 TD=60n RISE=11
  meas tran tc20 TRIG vck VAL=0 TD=60n RISE=1 TARG vck VAL=0 TD=60n RISE=21
  meas tran ti WHEN vi=0 RISE=2 TD=60n
  meas tran tq WHEN vq=0 RISE=2 TD=60n
  meas tran lohi MAX v(LOIP) FROM=60n TO=75n
  meas tran lolo MIN v(LOIP) FROM=60n TO=75n
  meas tran lqhi MAX v(LOQN) FROM=60n TO=75n
  meas tran lqlo MIN v(LOQN) FROM=60n TO=75n
  meas tran lodp MAX vi FROM=60n TO=75n
  meas tran vcc  AVG v(VCC) FROM=60n TO=75n
  meas tran idd  AVG i(vmeas) FROM=60n TO=75n
  let tper = tp10/10
  let fout = 1/tper
  let ratio = fout/(1/(tc20/20))
  let dt = tq - ti
  let dtw = dt - tper*floor(dt/tper + 0.5)
  let fghz = fout/1e9
  echo "fout_ghz_9g5 = $&fghz" 
  let r_err = (ratio - 0.5)/0.5*100
  echo "ratio_err_pct_9g5 = $&r_err"
  let x = lohi - vcc
  echo "lo_high_v_9g5 = $&x"
  let x = lolo - vcc
  echo "lo_low_v_9g5 = $&x"
  let x = lqhi - vcc
  echo "loq_high_v_9g5 = $&x"
  let x = lqlo - vcc
  echo "loq_low_v_9g5 = $&x"
  echo "lo_diff_pk_v_9g5 = $&lodp"
  let x = dtw*1e12
  echo "iq_q_lag_ps_9g5 = $&x"
  let x = dtw/tper*360
  echo "iq_q_lag_deg_9g5 = $&x"
  let x = idd*1000
  echo "idd_ma_9g5 = $&x"
* Vce and Vbc of the 12 divider npn13G2 (settled window 50-75 ns)
  let vce = vector(12)
  let vbc = vector(12)
  let vcn = vector(12)
  let vtl = vector(2)
* latch xm
  let et = v(xdiv.xm.et)
  let eh = v(xdiv.xm.eh)
  let tl = v(xdiv.xm.tail)
  let qp = v(LOIP)
  let qn = v(LOIN)
  let vce[0] = vecmax(qn - et)
  let vcn[0] = vecmin(qn - et)
  let vce[1] = vecmax(qp - et)
  let vcn[1] = vecmin(qp - et)
  let vce[2] = vecmax(qn - eh)
  let vcn[2] = vecmin(qn - eh)
  let vce[3] = vecmax(qp - eh)
  let vcn[3] = vecmin(qp - eh)
  let vce[4] = vecmax(et - tl)
  let vcn[4] = vecmin(et - tl)
  let vce[5] = vecmax(eh - tl)
  let vcn[5] = vecmin(eh - tl)
  let vbc[0] = vecmax(v(LOQN) - qn)
  let vbc[1] = vecmax(v(LOQP) - qp)
  let vbc[2] = vecmax(qp - qn)
  let vbc[3] = vecmax(qn - qp)
  let vbc[4] = vecmax(v(CKP) - et)
  let vbc[5] = vecmax(v(CKN) - eh)
  let vtl[0] = vecmin(tl)
* latch xs
  let et = v(xdiv.xs.et)
  let eh = v(xdiv.xs.eh)
  let tl = v(xdiv.xs.tail)
  let qp = v(LOQP)
  let qn = v(LOQN)
  let vce[6] = vecmax(qn - et)
  let vcn[6] = vecmin(qn - et)
  let vce[7] = vecmax(qp - et)
  let vcn[7] = vecmin(qp - et)
  let vce[8] = vecmax(qn - eh)
  let vcn[8] = vecmin(qn - eh)
  let vce[9] = vecmax(qp - eh)
  let vcn[9] = vecmin(qp - eh)
  let vce[10] = vecmax(et - tl)
  let vcn[10] = vecmin(et - tl)
  let vce[11] = vecmax(eh - tl)
  let vcn[11] = vecmin(eh - tl)
  let vbc[6] = vecmax(v(LOIP) - qn)
  let vbc[7] = vecmax(v(LOIN) - qp)
  let vbc[8] = vecmax(qp - qn)
  let vbc[9] = vecmax(qn - qp)
  let vbc[10] = vecmax(v(CKN) - et)
  let vbc[11] = vecmax(v(CKP) - eh)
  let vtl[1] = vecmin(tl)
  let vcemax = vecmax(vce)
  echo "vce_max_v_9g5 = $&vcemax"
  let vcemin = vecmin(vcn)
  echo "vce_min_v_9g5 = $&vcemin"
  let vtmin = vecmin(vtl)
  echo "tail_vds_min_v_9g5 = $&vtmin"
  let vbcmax = vecmax(vbc)
  echo "vbc_max_v_9g5 = $&vbcmax"
* run 12g
  alterparam fck=12g
  reset
  tran 1p 75n 50n 2p
  let vi = v(LOIP)-v(LOIN)
  let vq = v(LOQP)-v(LOQN)
  let vck = v(CKP)-v(CKN)
  meas tran tp10 TRIG vi VAL=0 TD=60n RISE=1 TARG vi VAL=0 TD=60n RISE=11
  meas tran tc20 TRIG vck VAL=0 TD=60n RISE=1 TARG vck VAL=0 TD=60n RISE=21
  meas tran ti WHEN vi=0 RISE=2 TD=60n
  meas tran tq WHEN vq=0 RISE=2 TD=60n
  meas tran lohi MAX v(LOIP) FROM=60n TO=75n
  meas tran lolo MIN v(LOIP) FROM=60n TO=75n
  meas tran lqhi MAX v(LOQN) FROM=60n TO=75n
  meas tran lqlo MIN v(LOQN) FROM=60n TO=75n
  meas tran lodp MAX vi FROM=60n TO=75n
  meas tran vcc  AVG v(VCC) FROM=60n TO=75n
  meas tran idd  AVG i(vmeas) FROM=60n TO=75n
  let tper = tp10/10
  let fout = 1/tper
  let ratio = fout/(1/(tc20/20))
  let dt = tq - ti
  let dtw = dt - tper*floor(dt/tper + 0.5)
  let fghz = fout/1e9
  echo "fout_ghz_12g = $&fghz" 
  let r_err = (ratio - 0.5)/0.5*100
  echo "ratio_err_pct_12g = $&r_err"
  let x = lohi - vcc
  echo "lo_high_v_12g = $&x"
  let x = lolo - vcc
  echo "lo_low_v_12g = $&x"
  let x = lqhi - vcc
  echo "loq_high_v_12g = $&x"
  let x = lqlo - vcc
  echo "loq_low_v_12g = $&x"
  echo "lo_diff_pk_v_12g = $&lodp"
  let x = dtw*1e12
  echo "iq_q_lag_ps_12g = $&x"
  let x = dtw/tper*360
  echo "iq_q_lag_deg_12g = $&x"
  let x = idd*1000
  echo "idd_ma_12g = $&x"
* Vce and Vbc of the 12 divider npn13G2 (settled window 50-75 ns)
  let vce = vector(12)
  let vbc = vector(12)
  let vcn = vector(12)
  let vtl = vector(2)
* latch xm
  let et = v(xdiv.xm.et)
  let eh = v(xdiv.xm.eh)
  let tl = v(xdiv.xm.tail)
  let qp = v(LOIP)
  let qn = v(LOIN)
  let vce[0] = vecmax(qn - et)
  let vcn[0] = vecmin(qn - et)
  let vce[1] = vecmax(qp - et)
  let vcn[1] = vecmin(qp - et)
  let vce[2] = vecmax(qn - eh)
  let vcn[2] = vecmin(qn - eh)
  let vce[3] = vecmax(qp - eh)
  let vcn[3] = vecmin(qp - eh)
  let vce[4] = vecmax(et - tl)
  let vcn[4] = vecmin(et - tl)
  let vce[5] = vecmax(eh - tl)
  let vcn[5] = vecmin(eh - tl)
  let vbc[0] = vecmax(v(LOQN) - qn)
  let vbc[1] = vecmax(v(LOQP) - qp)
  let vbc[2] = vecmax(qp - qn)
  let vbc[3] = vecmax(qn - qp)
  let vbc[4] = vecmax(v(CKP) - et)
  let vbc[5] = vecmax(v(CKN) - eh)
  let vtl[0] = vecmin(tl)
* latch xs
  let et = v(xdiv.xs.et)
  let eh = v(xdiv.xs.eh)
  let tl = v(xdiv.xs.tail)
  let qp = v(LOQP)
  let qn = v(LOQN)
  let vce[6] = vecmax(qn - et)
  let vcn[6] = vecmin(qn - et)
  let vce[7] = vecmax(qp - et)
  let vcn[7] = vecmin(qp - et)
  let vce[8] = vecmax(qn - eh)
  let vcn[8] = vecmin(qn - eh)
  let vce[9] = vecmax(qp - eh)
  let vcn[9] = vecmin(qp - eh)
  let vce[10] = vecmax(et - tl)
  let vcn[10] = vecmin(et - tl)
  let vce[11] = vecmax(eh - tl)
  let vcn[11] = vecmin(eh - tl)
  let vbc[6] = vecmax(v(LOIP) - qn)
  let vbc[7] = vecmax(v(LOIN) - qp)
  let vbc[8] = vecmax(qp - qn)
  let vbc[9] = vecmax(qn - qp)
  let vbc[10] = vecmax(v(CKN) - et)
  let vbc[11] = vecmax(v(CKP) - eh)
  let vtl[1] = vecmin(tl)
  let vcemax = vecmax(vce)
  echo "vce_max_v_12g = $&vcemax"
  let vcemin = vecmin(vcn)
  echo "vce_min_v_12g = $&vcemin"
  let vtmin = vecmin(vtl)
  echo "tail_vds_min_v_12g = $&vtmin"
  let vbcmax = vecmax(vbc)
  echo "vbc_max_v_12g = $&vbcmax"
* run osc
  alterparam ack=0
  alterparam fck=6.2g
  reset
  tran 1p 75n 50n 2p
  let vi = v(LOIP)-v(LOIN)
  let vq = v(LOQP)-v(LOQN)
  let vck = v(CKP)-v(CKN)
  meas tran tp10 TRIG vi VAL=0 TD=60n RISE=1 TARG vi VAL=0 TD=60n RISE=11
  meas tran ti WHEN vi=0 RISE=2 TD=60n
  meas tran tq WHEN vq=0 RISE=2 TD=60n
  meas tran lohi MAX v(LOIP) FROM=60n TO=75n
  meas tran lolo MIN v(LOIP) FROM=60n TO=75n
  meas tran lqhi MAX v(LOQN) FROM=60n TO=75n
  meas tran lqlo MIN v(LOQN) FROM=60n TO=75n
  meas tran lodp MAX vi FROM=60n TO=75n
  meas tran vcc  AVG v(VCC) FROM=60n TO=75n
  meas tran idd  AVG i(vmeas) FROM=60n TO=75n
  let tper = tp10/10
  let fout = 1/tper
  let dt = tq - ti
  let dtw = dt - tper*floor(dt/tper + 0.5)
  let fghz = fout/1e9
  echo "fself_ghz = $&fghz" 
  let x = lohi - vcc
  echo "lo_high_v_osc = $&x"
  let x = lolo - vcc
  echo "lo_low_v_osc = $&x"
  let x = lqhi - vcc
  echo "loq_high_v_osc = $&x"
  let x = lqlo - vcc
  echo "loq_low_v_osc = $&x"
  echo "lo_diff_pk_v_osc = $&lodp"
  let x = dtw*1e12
  echo "iq_q_lag_ps_osc = $&x"
  let x = dtw/tper*360
  echo "iq_q_lag_deg_osc = $&x"
  let x = idd*1000
  echo "idd_ma_osc = $&x"
* Vce and Vbc of the 12 divider npn13G2 (settled window 50-75 ns)
  let vce = vector(12)
  let vbc = vector(12)
  let vcn = vector(12)
  let vtl = vector(2)
* latch xm
  let et = v(xdiv.xm.et)
  let eh = v(xdiv.xm.eh)
  let tl = v(xdiv.xm.tail)
  let qp = v(LOIP)
  let qn = v(LOIN)
  let vce[0] = vecmax(qn - et)
  let vcn[0] = vecmin(qn - et)
  let vce[1] = vecmax(qp - et)
  let vcn[1] = vecmin(qp - et)
  let vce[2] = vecmax(qn - eh)
  let vcn[2] = vecmin(qn - eh)
  let vce[3] = vecmax(qp - eh)
  let vcn[3] = vecmin(qp - eh)
  let vce[4] = vecmax(et - tl)
  let vcn[4] = vecmin(et - tl)
  let vce[5] = vecmax(eh - tl)
  let vcn[5] = vecmin(eh - tl)
  let vbc[0] = vecmax(v(LOQN) - qn)
  let vbc[1] = vecmax(v(LOQP) - qp)
  let vbc[2] = vecmax(qp - qn)
  let vbc[3] = vecmax(qn - qp)
  let vbc[4] = vecmax(v(CKP) - et)
  let vbc[5] = vecmax(v(CKN) - eh)
  let vtl[0] = vecmin(tl)
* latch xs
  let et = v(xdiv.xs.et)
  let eh = v(xdiv.xs.eh)
  let tl = v(xdiv.xs.tail)
  let qp = v(LOQP)
  let qn = v(LOQN)
  let vce[6] = vecmax(qn - et)
  let vcn[6] = vecmin(qn - et)
  let vce[7] = vecmax(qp - et)
  let vcn[7] = vecmin(qp - et)
  let vce[8] = vecmax(qn - eh)
  let vcn[8] = vecmin(qn - eh)
  let vce[9] = vecmax(qp - eh)
  let vcn[9] = vecmin(qp - eh)
  let vce[10] = vecmax(et - tl)
  let vcn[10] = vecmin(et - tl)
  let vce[11] = vecmax(eh - tl)
  let vcn[11] = vecmin(eh - tl)
  let vbc[6] = vecmax(v(LOIP) - qn)
  let vbc[7] = vecmax(v(LOIN) - qp)
  let vbc[8] = vecmax(qp - qn)
  let vbc[9] = vecmax(qn - qp)
  let vbc[10] = vecmax(v(CKN) - et)
  let vbc[11] = vecmax(v(CKP) - eh)
  let vtl[1] = vecmin(tl)
  let vcemax = vecmax(vce)
  echo "vce_max_v_osc = $&vcemax"
  let vcemin = vecmin(vcn)
  echo "vce_min_v_osc = $&vcemin"
  let vtmin = vecmin(vtl)
  echo "tail_vds_min_v_osc = $&vtmin"
  let vbcmax = vecmax(vbc)
  echo "vbc_max_v_osc = $&vbcmax"
* run dc: clock stopped with CKP high (master tracks, slave holds) from
* power-up; each latch must come up in one definite state, set by the
* designed load offset (QN load +3 %), not by chance
  alterparam ack=0.1
  alterparam fck=1k
  alterparam ph=90
  reset
  tran 1p 75n 50n 2p
  let vi = v(LOIP)-v(LOIN)
  let vq = v(LOQP)-v(LOQN)
  meas tran lodc AVG vi FROM=70n TO=75n
  meas tran lqdc AVG vq FROM=70n TO=75n
  echo "lo_i_stopped_v = $&lodc"
  echo "lo_q_stopped_v = $&lqdc"
.endc
.end
