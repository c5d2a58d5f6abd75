* ---------------------------------------------------------------
* enf_outbuf.spice   cascoded CML output buffer with 2:1 selector
* ---------------------------------------------------------------
* RFOUT is in phase with INP (RATIO = 0) or with LOIP (RATIO = 1).
* Stack: pair Vce = Vcas - Vbe - (Vin - Vbe) and cascode Vce = Vout - Vcas
* + Vbe split the 2 Vbe + 0.3 V from VCC to the pair emitters, each <= 1.3 V.
* Supply in either mode: 5 mA tail, 4 x 1 mA followers, 0.3 mA cascode
* string, 0.3 mA bias replica, at most 66 uA of mode control.
*
* RATIO steers the 5 mA at the sink gates, not by a pair under the tails.
* At 2.7 V, ss_cold, the clock pair's tail sits at VCC - 0.36 - 2 Vbe,
* 0.53 V at its lowest, and the LO pair's at 0.38 V (blk_selector), since
* the latch's LO mean is VCC - 0.465. The 3 um-finger sink already loses
* 10 % at 0.45 V (note hv-sink-finger-width), so a steering pair or hv
* switch in series, 0.1-0.2 V more, cannot fit. Each pair has its own
* sink, and only the selected sink's gate is on the gate line.
.subckt enf_outbuf VCC GND vbn INP INN LOIP LOIN LOQP LOQN RATIO RFOUT
* RATIO pin
xrpd  RATIO GND GND rppd w=0.5u l=97u b=0  ; 50 k pull-down, as the code pins

* ---------------------------------------------------------------
* mode control (VCC level, hv devices only)
* ---------------------------------------------------------------
* sel_c = VCC at RATIO = 0, sel_l = VCC at RATIO = 1; each is the
* complement of the other. RATIO itself drives one hv gate only.
* 50 k pull-ups: with 100 k, sel_l rose in about 5 ns at ss_cold and
* the hand-over outlasted the mode_switch window (note selector-handover).
xrsc  VCC   sel_c GND rppd w=0.5u l=97u b=0  ; 50 k: 66 uA at 3.3 V when pulled down
xnsc  sel_c RATIO ssc GND sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; Ron about 0.8 k with a 1.08 V gate, ss_cold
xrsl  VCC   sel_l GND rppd w=0.5u l=97u b=0  ; 50 k
xnsl  sel_l sel_c ssl GND sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; inverter switch
* Both pull-downs take their current from vbn, so that with the bias off
* (IBIAS open) the mode control draws nothing whatever RATIO is.
xmsc  ssc   vbn   GND GND sg13_hv_nmos w=18u l=0.5u ng=6 as=5.1p ad=4.08p ps=27.4u pd=20.7u ; up to 600 uA, so sel_c falls as fast as with xnsc to GND
xmsl  ssl   vbn   GND GND sg13_hv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=13.4u pd=6.68u ; up to 200 uA, triode at 66 uA

* sink gate switches: vbs to the selected sink, GND to the other
* Each hand-over charges a 0.3 pF sink gate from 0 to vbn. Drawn from vbn
* directly, that kicked every sink of the die and moved an LO period by
* 0.24 % at ff_hot (note selector-vbn-kick), so the charge is drawn through
* 5 k. A capacitor on vbs would hold the kick as well, but it loads the gate
* line at power-up: 8 pF raised xs2d.xq1's peak Vce from 1.38 to 1.47 V.
xrvbs vbn   vbs   GND rppd w=0.5u l=9.6u b=0 ; 5.1 k: 0.2 mA at most, gate RC 1.7 ns
xgc   vbs   sel_c gc  GND sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; Ron about 0.5 k by hand
xgl   vbs   sel_l gl  GND sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; matched to xgc
xdc   gc    sel_l GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the idle gate at 0
xdl   gl    sel_c GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to xdc

* ---------------------------------------------------------------
* LO followers
* ---------------------------------------------------------------
* Both LO I and LO Q get one, so the latches see equal loads in both
* modes. Outputs at VCC - 0.465 - Vbe, about 0.1 V under the clock lines.
* collector drop: Vce = Vbe + 0.165 +- 0.115 swing, Vbc <= -0.05 V
xrcfi VCC   nfi   GND rppd w=2u l=0.885u b=0 ; 150 ohm, 2 mA, 0.3 V
xrcfq VCC   nfq   GND rppd w=2u l=0.885u b=0 ; matched to xrcfi
xccfi nfi   GND   cap_cmim w=25.8u l=25.8u   ; 1 pF, RC 0.15 ns (<= 2 ns)
xccfq nfq   GND   cap_cmim w=25.8u l=25.8u   ; matched to xccfi
xfip  nfi   LOIP  fip  GND npn13G2 Nx=1      ; 1 mA, the density of the clock followers
xfin  nfi   LOIN  fin  GND npn13G2 Nx=1      ; matched to xfip
xfqp  nfq   LOQP  fqp  GND npn13G2 Nx=1      ; LO Q load, matched to xfip
xfqn  nfq   LOQN  fqn  GND npn13G2 Nx=1      ; LO Q load, matched to xfip
xmfip fip   vbn   GND  GND sg13_hv_nmos w=30u l=0.5u ng=10 as=6.12p ad=5.1p ps=40.1u pd=33.4u ; 1 mA = 10 x IBIAS
xmfin fin   vbn   GND  GND sg13_hv_nmos w=30u l=0.5u ng=10 as=6.12p ad=5.1p ps=40.1u pd=33.4u ; 1 mA
xmfqp fqp   vbn   GND  GND sg13_hv_nmos w=30u l=0.5u ng=10 as=6.12p ad=5.1p ps=40.1u pd=33.4u ; 1 mA
xmfqn fqn   vbn   GND  GND sg13_hv_nmos w=30u l=0.5u ng=10 as=6.12p ad=5.1p ps=40.1u pd=33.4u ; 1 mA

* ---------------------------------------------------------------
* output stage
* ---------------------------------------------------------------
* loads
xrout VCC  RFOUT GND rppd w=10u l=1.65u b=0 ; 50 ohm back-termination, open collector
xrdum VCC  cdum  GND rppd w=10u l=1.65u b=0 ; equal dummy 50 ohm, balances the pair
* cascode
xcr   RFOUT vcas er   GND npn13G2 Nx=4     ; 5 mA peak, 1.25 mA/emitter
xcd   cdum  vcas ed   GND npn13G2 Nx=4     ; matched to xcr
* clock-line pair (RATIO = 0), AC coupled
* The clock lines carry the mixer-load followers' offset (about 8 mV rms
* over mismatch, note clock-line-duty), which moved RFOUT's duty by up to
* 2 %. The pair's bases take the clock through xccp/xccn and sit on one
* bias node, so only the pair's own offset reaches RFOUT's crossings: four
* Nx=1 instances a side halve it against one Nx=4 (14 raised the stage's
* own 2 fout by 4.5 dB through their collector capacitance).
xccp  bp   INP  cap_cmim w=27.5u l=27.5u    ; 1.15 pF >= 10 x the base's 0.1 pF; bottom plate at the followers
xccn  bn   INN  cap_cmim w=27.5u l=27.5u    ; matched to xccp
xrbp  vbb  bp   GND rppd w=1u l=3.55u b=0   ; 1 k: 1.15 pF + 0.1 pF -> 1.25 ns
xrbn  vbb  bn   GND rppd w=1u l=3.55u b=0   ; matched to xrbp
xpna  er   bn   tail GND npn13G2 Nx=1       ; 5 mA peak, 1.25 mA an instance
xpnb  er   bn   tail GND npn13G2 Nx=1
xpnc  er   bn   tail GND npn13G2 Nx=1
xpnd  er   bn   tail GND npn13G2 Nx=1
xppa  ed   bp   tail GND npn13G2 Nx=1       ; matched to xpna
xppb  ed   bp   tail GND npn13G2 Nx=1
xppc  ed   bp   tail GND npn13G2 Nx=1
xppd  ed   bp   tail GND npn13G2 Nx=1
* bias node: a replica of the clock lines' level, VCC - 0.36 V - Vbe, at
* 0.3 mA; 30 mV above them, which the sink's headroom at 2.7 V can use
xrbb  VCC  nbb  GND rppd w=1u l=4.35u b=0   ; 1.2 k, 0.36 V at 0.3 mA
xqbb  nbb  nbb  vbb  GND npn13G2 Nx=1       ; diode
xmbb  vbb  vbn  GND  GND sg13_hv_nmos w=9u l=0.5u ng=3 as=2.04p ad=1.02p ps=13.4u pd=6.68u ; 300 uA
xcbb  vbb  VCC  cap_cmim w=18.3u l=18.3u    ; 0.5 pF to VCC, as the clock lines' reference
cbpc  INP  GND  0.115p                      ; xccp bottom-plate estimate, 10 %
cbpn  INN  GND  0.115p                      ; xccn bottom-plate estimate, 10 %
* LO I pair (RATIO = 1)
xsn   er   fin  tlo  GND npn13G2 Nx=4      ; matched to xpn
xsp   ed   fip  tlo  GND npn13G2 Nx=4      ; matched to xpn
* idle-pair neutralisation
* The idle pair's base-collector capacitance puts its input on er and ed
* differentially: LO I (fin/3) at RFOUT in the 2/3 mode, the clock in the
* fin/3 mode. Each base also drives the opposite collector through the
* base-collector junction of a matched device with base and emitter tied,
* so that the leak reaches er and ed in common mode only.
xnpna ed   bn   bn   GND npn13G2 Nx=1      ; cancel xppa-d's Cbc
xnpnb ed   bn   bn   GND npn13G2 Nx=1
xnpnc ed   bn   bn   GND npn13G2 Nx=1
xnpnd ed   bn   bn   GND npn13G2 Nx=1
xnppa er   bp   bp   GND npn13G2 Nx=1      ; cancel xpna-d's Cbc
xnppb er   bp   bp   GND npn13G2 Nx=1
xnppc er   bp   bp   GND npn13G2 Nx=1
xnppd er   bp   bp   GND npn13G2 Nx=1
xnsn  ed   fin  fin  GND npn13G2 Nx=4      ; cancels xsp's Cbc
xnsp  er   fip  fip  GND npn13G2 Nx=4      ; cancels xsn's Cbc
* tail sinks, 50 x 100 uA each, 3 um fingers as in the vbn reference;
* one is on at a time
xmt   tail gc   GND  GND sg13_hv_nmos w=150u l=0.5u ng=50 as=26.5p ad=25.5p ps=174u pd=167u ; 5 mA
xmtl  tlo  gl   GND  GND sg13_hv_nmos w=150u l=0.5u ng=50 as=26.5p ad=25.5p ps=174u pd=167u ; 5 mA, matched to xmt
* cascode base: VCC - 0.3 mA x 832 ohm = VCC - 0.25 V
xrcas VCC  vcas GND rppd w=1u l=2.95u b=0  ; 832 ohm: Vcas = VCC - 0.25 V
xmcas vcas vbn  GND  GND sg13_hv_nmos w=9u l=0.5u ng=3 as=2.04p ad=1.02p ps=13.4u pd=6.68u ; 300 uA string sink
xccas vcas VCC  cap_cmim w=36.5u l=36.5u   ; 2.0 pF to VCC, RC = 1.67 ns <= 2 ns
cbp   VCC  GND  0.2p                       ; cap_cmim bottom-plate estimate, 10 %

* wire estimates
cw_er  er   GND 8f  ; wire estimate, two pairs and two neutralising devices
cw_ed  ed   GND 8f  ; wire estimate, two pairs and two neutralising devices
cw_t   tail GND 10f ; wire estimate
cw_tl  tlo  GND 10f ; wire estimate
cw_o   RFOUT GND 20f ; wire estimate
cw_d   cdum GND 20f ; wire estimate
cw_fip fip  GND 5f  ; wire estimate
cw_fin fin  GND 5f  ; wire estimate
cw_fqp fqp  GND 5f  ; wire estimate
cw_fqn fqn  GND 5f  ; wire estimate
cw_bp  bp   GND 5f  ; wire estimate
cw_bn  bn   GND 5f  ; wire estimate
cw_vbb vbb  GND 10f ; wire estimate, to both bias resistors
cw_nbb nbb  GND 2f  ; wire estimate
cw_gc  gc   GND 3f  ; wire estimate
cw_gl  gl   GND 3f  ; wire estimate
cw_sc  sel_c GND 10f ; wire estimate, across the selector
cw_sl  sel_l GND 10f ; wire estimate, across the selector
cw_vbs vbs  GND 5f  ; wire estimate
cw_ssc ssc  GND 2f  ; wire estimate
cw_ssl ssl  GND 2f  ; wire estimate
.ends enf_outbuf
