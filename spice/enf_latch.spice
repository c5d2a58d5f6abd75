* ---------------------------------------------------------------
* enf_latch.spice   CML D-latch of the static divider
* ---------------------------------------------------------------
* Tracks D when CKP is high, holds (regenerates) when CKN is high.
* Levels: high VCC - R_cm*I = VCC - 0.35 V, low VCC - 0.35 - R_L*I.
* Swing R_L*I = 0.23 V (not 0.36): a track or hold device whose base is
* high sits on the low collector, so its Vbc = swing and its Vce = Vbe -
* swing; 0.23 V keeps Vbc <= 0.3 V with wcs rppd. Not lower: at 0.2 V the
* divider double-toggled at a 3 GHz sine clock, ff_hot (note latch-swing-vbc).
.subckt enf_latch VCC GND vbn CKP CKN DP DN QP QN
* common-mode drop
xrcm  VCC  top  GND rppd w=8u l=4.23u b=0  ; 146 ohm: LO high at VCC-0.35 for quad Vbc
* loads
xrlp  top  QP   GND rppd w=4u l=1.3u  b=0  ; 93 ohm x 2.5 mA = 0.23 V swing
* start-up offset: QN load 3 % above QP's, so a latch that starts balanced
* (power-up, clock stopped) regenerates to QP high / QN low by the circuit
xrln  top  QN   GND rppd w=4u l=1.34u b=0  ; 95.8 ohm, +3 %: designed start-up offset
* track pair
xtp   QN   DP   et   GND npn13G2 Nx=2      ; 2 emitters: 2.5 mA full current, below ikf
xtn   QP   DN   et   GND npn13G2 Nx=2      ; matched to xtp
* hold pair (cross-coupled); 3 emitters, larger than the track pair: with
* Nx=2 a 0.15 V pk sine clock at 3 GHz, ff_hot, double-toggled
xhp   QN   QP   eh   GND npn13G2 Nx=3      ; regenerates through slow clock crossings
xhn   QP   QN   eh   GND npn13G2 Nx=3      ; matched to xhp
* clock pair
xcp   et   CKP  tail GND npn13G2 Nx=2      ; steers 2.5 mA, 1.25 mA/emitter for fT
xcn   eh   CKN  tail GND npn13G2 Nx=2      ; matched to xcp
* tail sink, 25 x 100 uA
* 3 um fingers as in the vbn reference: 9.4 um fingers gave 14 % less current
xmt   tail vbn  GND  GND sg13_hv_nmos w=75u l=0.5u ng=25 as=13.3p ad=12.2p ps=86.8u pd=80.2u ; 2.5 mA
* output poles
* 0.40 pF on each output slows the divider: it runs free at 2.3-3.5 GHz
* and divides a 0.2 V clock to 9.5 GHz at ss_cold but not at 12 GHz
* (blk_divider). Faster, it followed a 9-18 GHz clock of 50-100 mV, and
* the loop locked on the upper sideband (LO = fin, mixer output at 2 fin);
* see doc/notes/upper-sideband-lock.md.
xcqp   QP   VCC cap_cmim w=16.3u l=16.3u  ; 0.40 pF, bottom plate on VCC
xcqn   QN   VCC cap_cmim w=16.3u l=16.3u  ; 0.40 pF, matches xcqp
* wire estimates
cw_et  et   GND 3f  ; wire estimate
cw_eh  eh   GND 3f  ; wire estimate
cw_t   tail GND 5f  ; wire estimate
cw_qp  QP   GND 5f  ; wire estimate
cw_qn  QN   GND 5f  ; wire estimate
.ends enf_latch
