* selector_tb.sp   block bench of the enf_outbuf selector and LO followers
.include ../../spice/enf_latch.spice
.include ../../spice/enf_div2.spice
.include ../../spice/enf_outbuf.spice

* fout and per-side amplitude at the follower bases (0.2 V diff pk)
.param fo=6.13g ack=0.1

* supply: 0 -> vdd in 50 ns. The windows open 30 ns after the ramp: at
* 60-70 ns the buffer current still read 0.12 mA above its 80-90 ns value.
vvcc  VCC  0    PWL(0 0 50n {vdd})
vmeas VCC  vccd DC 0                      ; buffer supply current
* bias reference of the common convention: 100 uA into a diode hv NMOS
iref  0    vbn  DC 100u
xmref vbn  vbn  0 0 sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
cvbn  vbn  0    1p

* clock lines: mixer-load-like source (VCC-0.31, 125 ohm) into npn13G2 followers
vsp   VCC  bsp  DC 0.31 SIN(0.31 {-ack} {fo})
vsn   VCC  bsn  DC 0.31 SIN(0.31 {ack} {fo})
rsp   bsp  bp   125
rsn   bsn  bn   125
vcef  VCC  cef  DC 0.3                    ; follower collectors 0.3 V below VCC
xefp  cef  bp   INP  0 npn13G2 Nx=2
xefn  cef  bn   INN  0 npn13G2 Nx=2
xmefp INP  vbn  0 0 sg13_hv_nmos w=60u l=0.5u ng=20 as=10.7p ad=10.2p ps=70.1u pd=66.8u
xmefn INN  vbn  0 0 sg13_hv_nmos w=60u l=0.5u ng=20 as=10.7p ad=10.2p ps=70.1u pd=66.8u
cwip  INP  0    20f                       ; wire estimate
cwin  INN  0    20f                       ; wire estimate

* LO I/Q from the divider on the same clock, with one Gilbert quad per LO pair
xdiv  VCC 0 vbn INP INN LOIP LOIN LOQP LOQN enf_div2
vcq   VCC  cq   DC 0.3
xqi1  cq LOIP ei1 0 npn13G2 Nx=2
xqi2  cq LOIN ei1 0 npn13G2 Nx=2
xqi3  cq LOIN ei2 0 npn13G2 Nx=2
xqi4  cq LOIP ei2 0 npn13G2 Nx=2
xmqi1 ei1 vbn 0 0 sg13_hv_nmos w=36u l=0.5u ng=12 as=6.63p ad=6.12p ps=43.4u pd=40.1u
xmqi2 ei2 vbn 0 0 sg13_hv_nmos w=36u l=0.5u ng=12 as=6.63p ad=6.12p ps=43.4u pd=40.1u
xqq1  cq LOQP eq1 0 npn13G2 Nx=2
xqq2  cq LOQN eq1 0 npn13G2 Nx=2
xqq3  cq LOQN eq2 0 npn13G2 Nx=2
xqq4  cq LOQP eq2 0 npn13G2 Nx=2
xmqq1 eq1 vbn 0 0 sg13_hv_nmos w=36u l=0.5u ng=12 as=6.63p ad=6.12p ps=43.4u pd=40.1u
xmqq2 eq2 vbn 0 0 sg13_hv_nmos w=36u l=0.5u ng=12 as=6.63p ad=6.12p ps=43.4u pd=40.1u
cwlip LOIP 0    20f                       ; wire estimate
cwlin LOIN 0    20f                       ; wire estimate
cwlqp LOQP 0    20f                       ; wire estimate
cwlqn LOQN 0    20f                       ; wire estimate

* RATIO: 0 to 92 ns, then vlogic, through 1 k
vratio rsrc 0   PWL(0 0 92n 0 92.5n {vlogic})
rratio rsrc RATIO 1k

* device under test
xbuf  vccd 0 vbn INP INN LOIP LOIN LOQP LOQN RATIO RFOUT enf_outbuf
* load: pad estimate, 20 pF DC block, 50 ohm
cpad  RFOUT 0   50f                       ; pad estimate
cdc   RFOUT out 20p
rl    out  0    50

.save v(VCC) v(INP) v(INN) v(LOIP) v(LOIN) v(LOQP) v(LOQN) v(RFOUT) v(out) i(vmeas)
+ v(xbuf.cdum) v(xbuf.vcas) v(xbuf.er) v(xbuf.ed) v(xbuf.tail) v(xbuf.tlo)
+ v(xbuf.fip) v(xbuf.fin) v(xbuf.fqp) v(xbuf.fqn) v(xbuf.nfi) v(xbuf.nfq)
+ v(xbuf.sel_c) v(xbuf.sel_l) v(xbuf.gc) v(xbuf.gl) v(vbn)

.control
set num_threads=1
tran 1p 112n 70n 1p

* ---------------------------------------------------------------
* output: RATIO = 0 over 60 periods of fo, RATIO = 1 over 30 of fo/2
* ---------------------------------------------------------------
let f0 = 6.13e9
let f1 = f0/2
let vc = v(out)*cos(2*pi*f0*time)
let vs = v(out)*sin(2*pi*f0*time)
let wc = v(out)*cos(2*pi*f1*time)
let ws = v(out)*sin(2*pi*f1*time)
meas tran c00 INTEG vc FROM=80n TO=89.788n
meas tran s00 INTEG vs FROM=80n TO=89.788n
meas tran c01 INTEG wc FROM=80n TO=89.788n
meas tran s01 INTEG ws FROM=80n TO=89.788n
meas tran c10 INTEG vc FROM=102n TO=111.788n
meas tran s10 INTEG vs FROM=102n TO=111.788n
meas tran c11 INTEG wc FROM=102n TO=111.788n
meas tran s11 INTEG ws FROM=102n TO=111.788n
let a00 = 2*sqrt(c00^2 + s00^2)/9.788e-9
let a01 = 2*sqrt(c01^2 + s01^2)/9.788e-9
let a10 = 2*sqrt(c10^2 + s10^2)/9.788e-9
let a11 = 2*sqrt(c11^2 + s11^2)/9.788e-9
let x = 10*log10(a00^2/(2*50)/1e-3)
echo "pout_dbm_r0 = $&x"
let x = 20*log10(a01/a00)
echo "half_dbc_r0 = $&x"
let x = 10*log10(a11^2/(2*50)/1e-3)
echo "pout_dbm_r1 = $&x"
let x = 20*log10(a10/a11)
echo "second_dbc_r1 = $&x"
meas tran idd0 AVG i(vmeas) FROM=80n TO=89.788n
meas tran idd1 AVG i(vmeas) FROM=102n TO=111.788n
let x = idd0*1000
echo "idd_ma_r0 = $&x"
let x = idd1*1000
echo "idd_ma_r1 = $&x"

* ---------------------------------------------------------------
* mode control levels and tail headroom
* ---------------------------------------------------------------
meas tran vcc AVG v(VCC) FROM=80n TO=89.788n
meas tran sc0 AVG v(xbuf.sel_c) FROM=80n TO=89.788n
meas tran sl0 AVG v(xbuf.sel_l) FROM=80n TO=89.788n
meas tran sc1 AVG v(xbuf.sel_c) FROM=102n TO=111.788n
meas tran sl1 AVG v(xbuf.sel_l) FROM=102n TO=111.788n
meas tran gl0 MAX v(xbuf.gl) FROM=80n TO=89.788n
meas tran gc1 MAX v(xbuf.gc) FROM=102n TO=111.788n
meas tran tc0 MIN v(xbuf.tail) FROM=80n TO=89.788n
meas tran tl1 MIN v(xbuf.tlo) FROM=102n TO=111.788n
echo "sel_c_r0_v = $&sc0"
echo "sel_l_r0_v = $&sl0"
echo "sel_c_r1_v = $&sc1"
echo "sel_l_r1_v = $&sl1"
echo "idle_gate_r0_v = $&gl0"
echo "idle_gate_r1_v = $&gc1"
* branch currents from the drops on their loads
meas tran lr0 AVG v(RFOUT) FROM=80n TO=89.788n
meas tran ld0 AVG v(xbuf.cdum) FROM=80n TO=89.788n
meas tran fi0 AVG v(xbuf.nfi) FROM=80n TO=89.788n
meas tran fq0 AVG v(xbuf.nfq) FROM=80n TO=89.788n
meas tran lr1 AVG v(RFOUT) FROM=102n TO=111.788n
meas tran ld1 AVG v(xbuf.cdum) FROM=102n TO=111.788n
meas tran fi1 AVG v(xbuf.nfi) FROM=102n TO=111.788n
meas tran fq1 AVG v(xbuf.nfq) FROM=102n TO=111.788n
meas tran vb0 AVG v(vbn) FROM=80n TO=89.788n
meas tran vb1 AVG v(vbn) FROM=102n TO=111.788n
echo "vbn_r0_v = $&vb0"
echo "vbn_r1_v = $&vb1"
let x = 2*vcc - lr0 - ld0
echo "load_drop_v_r0 = $&x"
let x = 2*vcc - lr1 - ld1
echo "load_drop_v_r1 = $&x"
let x = vcc - fi0
echo "lo_i_drop_v_r0 = $&x"
let x = vcc - fq0
echo "lo_q_drop_v_r0 = $&x"
let x = vcc - fi1
echo "lo_i_drop_v_r1 = $&x"
let x = vcc - fq1
echo "lo_q_drop_v_r1 = $&x"
echo "tail_vds_min_r0_v = $&tc0"
echo "tail_vds_min_r1_v = $&tl1"
let x = vcc
echo "vcc_v = $&x"

* ---------------------------------------------------------------
* Vce and Vbc of every selector, cascode and follower npn13G2
* ---------------------------------------------------------------
* mode 0 is 70-92 ns, mode 1 is 92-112 ns with the toggle itself
let m0 = (time gt 70e-9) * (time lt 92e-9)
let m1 = time ge 92e-9
let vce_all = -10
let vcn_all = 10
let vbc_all = -10
let k = 0
* one device: c b e nodes, then the same six figures
foreach dev xcr xcd xpn xpp xsn xsp xfip xfin xfqp xfqn
  if k eq 0
    let c = v(RFOUT)
    let b = v(xbuf.vcas)
    let e = v(xbuf.er)
  end
  if k eq 1
    let c = v(xbuf.cdum)
    let b = v(xbuf.vcas)
    let e = v(xbuf.ed)
  end
  if k eq 2
    let c = v(xbuf.er)
    let b = v(INN)
    let e = v(xbuf.tail)
  end
  if k eq 3
    let c = v(xbuf.ed)
    let b = v(INP)
    let e = v(xbuf.tail)
  end
  if k eq 4
    let c = v(xbuf.er)
    let b = v(xbuf.fin)
    let e = v(xbuf.tlo)
  end
  if k eq 5
    let c = v(xbuf.ed)
    let b = v(xbuf.fip)
    let e = v(xbuf.tlo)
  end
  if k eq 6
    let c = v(xbuf.nfi)
    let b = v(LOIP)
    let e = v(xbuf.fip)
  end
  if k eq 7
    let c = v(xbuf.nfi)
    let b = v(LOIN)
    let e = v(xbuf.fin)
  end
  if k eq 8
    let c = v(xbuf.nfq)
    let b = v(LOQP)
    let e = v(xbuf.fqp)
  end
  if k eq 9
    let c = v(xbuf.nfq)
    let b = v(LOQN)
    let e = v(xbuf.fqn)
  end
  let ce = c - e
  let bc = b - c
  let x = vecmax(ce - 10*(1 - m0))
  echo "vce_max_v_r0_$dev = $&x"
  let y = vecmax(ce - 10*(1 - m1))
  echo "vce_max_v_r1_$dev = $&y"
  if x gt vce_all
    let vce_all = x
  end
  if y gt vce_all
    let vce_all = y
  end
  let x = vecmin(ce + 10*(1 - m0))
  echo "vce_min_v_r0_$dev = $&x"
  let y = vecmin(ce + 10*(1 - m1))
  echo "vce_min_v_r1_$dev = $&y"
  if x lt vcn_all
    let vcn_all = x
  end
  if y lt vcn_all
    let vcn_all = y
  end
  let x = vecmax(bc - 10*(1 - m0))
  echo "vbc_max_v_r0_$dev = $&x"
  let y = vecmax(bc - 10*(1 - m1))
  echo "vbc_max_v_r1_$dev = $&y"
  if x gt vbc_all
    let vbc_all = x
  end
  if y gt vbc_all
    let vbc_all = y
  end
  let k = k + 1
end
echo "vce_max_v = $&vce_all"
echo "vce_min_v = $&vcn_all"
echo "vbc_max_v = $&vbc_all"
let x = k
echo "devices = $&x"
.endc
.end
