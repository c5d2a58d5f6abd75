* run at tt, 3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=3.0
.param vlogic=1.2
.include cells.spice
.subckt enf_div2 VCC GND vbn CKP CKN LOIP LOIN LOQP LOQN
xm  VCC GND vbn CKP CKN LOQN LOQP LOIP LOIN enf_latch
xs  VCC GND vbn CKN CKP LOIP LOIN LOQP LOQN enf_latch
.ends enf_div2
.param fck=6.2g ack=0.1
vvcc  VCC  0    PWL(0 0 50n {vdd})
vmeas VCC  vccd DC 0
iref  0    vbn  DC 100u
mref  vbn  vbn  0 0 sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
cvbn  vbn  0    1p
vsp   VCC  bsp  DC 0.31 SIN(0.31 {-ack} {fck})
vsn   VCC  bsn  DC 0.31 SIN(0.31 {ack} {fck})
rsp   bsp  bp   125
rsn   bsn  bn   125
vcef  VCC  cef  DC 0.3
xefp  cef  bp   CKP  0 npn13G2 Nx=2
xefn  cef  bn   CKN  0 npn13G2 Nx=2
mefp  CKP  vbn  0 0 sg13_hv_nmos w=60u l=0.5u ng=6 as=12.2p ad=10.2p ps=75.5u pd=60.4u
mefn  CKN  vbn  0 0 sg13_hv_nmos w=60u l=0.5u ng=6 as=12.2p ad=10.2p ps=75.5u pd=60.4u
cwcp  CKP  0    20f
cwcn  CKN  0    20f
xdiv  vccd 0 vbn CKP CKN LOIP LOIN LOQP LOQN enf_div2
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
cwip  LOIP 0 20f
cwin  LOIN 0 20f
cwqp  LOQP 0 20f
cwqn  LOQN 0 20f
.save v(VCC) v(CKP) v(CKN) v(LOIP) v(LOIN) v(LOQP) v(LOQN) i(vmeas)  v(xdiv.xm.et) v(xdiv.xm.eh) v(xdiv.xm.tail) v(xdiv.xs.et) v(xdiv.xs.eh) v(xdiv.xs.tail)
.control
set num_threads=1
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
.param vdd=3.0
.param vlogic=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
