* outbuf_tb.sp   block bench of enf_outbuf: output power at 6.13 GHz, Vce, 2 fout floor
.include ../../spice/enf_outbuf.spice

* fout and per-side amplitude at the follower bases (0.2 V diff pk)
.param fo=6.13g ack=0.1

* supply: 0 -> vdd in 50 ns
vvcc  VCC  0    PWL(0 0 50n {vdd})
vmeas VCC  vccd DC 0                      ; buffer supply current
* bias reference of the common convention: 100 uA into a diode hv NMOS
iref  0    vbn  DC 100u
xmref vbn  vbn  0 0 sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
cvbn  vbn  0    1p

* input: mixer-load-like source (VCC-0.31, 125 ohm) into npn13G2 followers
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

* LO I/Q: a stopped divider, latch levels (VCC-0.35, VCC-0.58) through 95 ohm
vlip  VCC  slip DC 0.35
vlin  VCC  slin DC 0.58
vlqp  VCC  slqp DC 0.35
vlqn  VCC  slqn DC 0.58
rlip  slip LOIP 95
rlin  slin LOIN 95
rlqp  slqp LOQP 95
rlqn  slqn LOQN 95

* device under test, RATIO = 0
xbuf  vccd 0 vbn INP INN LOIP LOIN LOQP LOQN 0 RFOUT enf_outbuf
* load: pad estimate, 20 pF DC block, 50 ohm
cpad  RFOUT 0   50f                       ; pad estimate
cdc   RFOUT out 20p
rl    out  0    50

.save v(VCC) v(INP) v(INN) v(RFOUT) v(out) i(vmeas)
+ v(xbuf.cdum) v(xbuf.vcas) v(xbuf.er) v(xbuf.ed) v(xbuf.tail)

.control
set num_threads=1
tran 1p 70n 50n 1p
* fundamental over 60 whole periods, 60 ns .. 60 ns + 60/fo
let f0 = 6.13e9
let t0 = 60e-9
let t1 = t0 + 60/f0
let vc = v(out)*cos(2*pi*f0*time)
let vs = v(out)*sin(2*pi*f0*time)
meas tran ic INTEG vc FROM=60n TO=69.788n
meas tran is INTEG vs FROM=60n TO=69.788n
let a1 = 2*sqrt(ic^2 + is^2)/(69.788e-9 - 60e-9)
let pw = a1^2/(2*50)
let pout_dbm = 10*log10(pw/1e-3)
echo "pout_dbm = $&pout_dbm"
let x = a1*1000
echo "vout_pk_mv = $&x"
* 2 fout on the symmetric drive: the stage's own floor of the 4/3 fin tone
let vc2 = v(out)*cos(4*pi*f0*time)
let vs2 = v(out)*sin(4*pi*f0*time)
meas tran ic2 INTEG vc2 FROM=60n TO=69.788n
meas tran is2 INTEG vs2 FROM=60n TO=69.788n
let a2 = 2*sqrt(ic2^2 + is2^2)/(69.788e-9 - 60e-9)
let x = 20*log10(a2/a1)
echo "second_dbc = $&x"
meas tran idd AVG i(vmeas) FROM=60n TO=69.788n
let x = idd*1000
echo "idd_ma = $&x"
meas tran vcc AVG v(VCC) FROM=60n TO=69.788n
meas tran vcas AVG v(xbuf.vcas) FROM=60n TO=69.788n
let x = vcas - vcc
echo "vcas_rel_v = $&x"
* Vce and Vbc of the four npn13G2 (window 50-70 ns)
let vce = vector(4)
let vcn = vector(4)
let vbc = vector(4)
let vce[0] = vecmax(v(RFOUT) - v(xbuf.er))
let vcn[0] = vecmin(v(RFOUT) - v(xbuf.er))
let vce[1] = vecmax(v(xbuf.cdum) - v(xbuf.ed))
let vcn[1] = vecmin(v(xbuf.cdum) - v(xbuf.ed))
let vce[2] = vecmax(v(xbuf.er) - v(xbuf.tail))
let vcn[2] = vecmin(v(xbuf.er) - v(xbuf.tail))
let vce[3] = vecmax(v(xbuf.ed) - v(xbuf.tail))
let vcn[3] = vecmin(v(xbuf.ed) - v(xbuf.tail))
let vbc[0] = vecmax(v(xbuf.vcas) - v(RFOUT))
let vbc[1] = vecmax(v(xbuf.vcas) - v(xbuf.cdum))
let vbc[2] = vecmax(v(INN) - v(xbuf.er))
let vbc[3] = vecmax(v(INP) - v(xbuf.ed))
let x = vecmax(vce)
echo "vce_max_v = $&x"
let x = vecmin(vcn)
echo "vce_min_v = $&x"
let x = vecmax(vbc)
echo "vbc_max_v = $&x"
let x = vecmin(v(xbuf.tail))
echo "tail_vds_min_v = $&x"
.endc
.end
