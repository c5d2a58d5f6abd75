* run at ff, 3.3 V, 85 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 85
.param vdd=3.3
.param vlogic=1.32
.include cells.spice
.subckt enf_irm VCC GND vb_gm vbn IIP IIN IQP IQN LOIP LOIN LOQP LOQN CKP CKN
xgi   GND vb_gm vbn IIP IIN LOIP LOIN op on  enf_gilbert
xgq   GND vb_gm vbn IQP IQN LOQP LOQN on op  enf_gilbert
xl    VCC GND vbn op on CKP CKN              enf_mixload
.ends enf_irm
.param fin=6.0e9 lodc=0
.param arf=0.158
.param tin={1/fin} tlo={3/fin} tedge=25p
.param lohi={vdd-0.35} lolo={vdd-0.71}
vcc   vcc   0  {vdd}
vccb  vccb  0  {vdd}
ibias vccb  vbn 100u
xmb   vbn   vbn 0 0 sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
cvbn  vbn   0  1p
vbg   vccb  vbgi 1.1
rbg   vbgi  vb_gm 1k
vrip  sip 0 sin(0 {arf} {fin} 0)
vrin  sin 0 sin(0 {-arf} {fin} 0)
vrqp  sqp 0 sin(0 {arf} {fin} {0.75*tin})
vrqn  sqn 0 sin(0 {-arf} {fin} {0.75*tin})
rsip  sip  sip1 100
rsin  sin  sin1 100
rsqp  sqp  sqp1 100
rsqn  sqn  sqn1 100
ccip  sip1 iip 1.5p
ccin  sin1 iin 1.5p
ccqp  sqp1 iqp 1.5p
ccqn  sqn1 iqn 1.5p
vloip lip 0 pulse({lolo+lodc*0.36} {lohi} {0.25*tlo} {tedge} {tedge} {0.5*tlo-tedge} {tlo})
vloin lin 0 pulse({lohi-lodc*0.36} {lolo} {0.25*tlo} {tedge} {tedge} {0.5*tlo-tedge} {tlo})
vloqp lqp 0 pulse({lolo+lodc*0.36} {lohi} {0.5*tlo} {tedge} {tedge} {0.5*tlo-tedge} {tlo})
vloqn lqn 0 pulse({lohi-lodc*0.36} {lolo} {0.5*tlo} {tedge} {tedge} {0.5*tlo-tedge} {tlo})
rlip  lip  loip 50
rlin  lin  loin 50
rlqp  lqp  loqp 50
rlqn  lqn  loqn 50
xirm  vcc 0 vb_gm vbn iip iin iqp iqn loip loin loqp loqn ckp ckn enf_irm
vcl   vccb  vcl 1.2
xla1  vcl ckp ela1 0 npn13G2 Nx=2
xla2  vcl ckn ela1 0 npn13G2 Nx=2
xlat1 ela1 vbn 0 0 sg13_hv_nmos w=90u l=0.5u ng=10 as=19.8p ad=17.1p ps=112.4u pd=93.8u
xlb1  vcl ckp elb1 0 npn13G2 Nx=2
xlb2  vcl ckn elb1 0 npn13G2 Nx=2
xlbt1 elb1 vbn 0 0 sg13_hv_nmos w=90u l=0.5u ng=10 as=19.8p ad=17.1p ps=112.4u pd=93.8u
xob1  vcl ckp eob 0 npn13G2 Nx=4
xob2  vcl ckn eob 0 npn13G2 Nx=4
xobt  eob vbn 0 0 sg13_hv_nmos w=150u l=0.5u ng=16 as=31.31p ad=28.5p ps=175.43u pd=156.08u
cwp   ckp 0 20f
cwn   ckn 0 20f
.save v(vcc) v(ckp) v(ckn) i(vcc) v(iip) v(iin) v(iqp) v(iqn) v(loip) v(loin) v(loqp) v(loqn)  v(xirm.op) v(xirm.on) v(xirm.xl.nc)  v(xirm.xgi.ca) v(xirm.xgi.cb) v(xirm.xgi.ea) v(xirm.xgi.eb) v(xirm.xgi.tail)  v(xirm.xgq.ca) v(xirm.xgq.cb) v(xirm.xgq.ea) v(xirm.xgq.eb) v(xirm.xgq.tail)
.control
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
let tl = 3/fi
let nper = ceil(3e-9/tl)
let tst = nper*tl
let tsp = 2*nper*tl
let dt = tl/500
tran $&dt $&tsp $&tst $&dt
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
.param vdd=3.3
.param vlogic=1.32
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
