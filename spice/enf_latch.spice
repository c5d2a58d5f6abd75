* ---------------------------------------------------------------
* enf_latch.spice   CML D-latch of the static divider
* ---------------------------------------------------------------
* Tracks D when CKP is high, holds (regenerates) when CKN is high.
* Levels: high VCC - R_cm*I = VCC - 0.35 V, low VCC - 0.35 - R_L*I.
* Swing R_L*I = 0.27 V (not 0.36): a track or hold device whose base is
* high sits on the low collector, so its Vbc = swing; 0.27 V typ is
* 0.30 V with wcs rppd, the Vbc budget.
.subckt enf_latch VCC GND vbn CKP CKN DP DN QP QN
* common-mode drop
xrcm  VCC  top  GND rppd w=8u l=4.04u b=0  ; 140 ohm x 2.5 mA = 0.35 V: LO high at VCC-0.35 for quad Vbc
* loads
xrlp  top  QP   GND rppd w=4u l=1.4u  b=0  ; 108 ohm x 2.5 mA = 0.27 V swing
* start-up offset: QN load 3 % above QP's, so a latch that starts balanced
* (power-up, clock stopped) regenerates to QP high / QN low by the circuit
xrln  top  QN   GND rppd w=4u l=1.45u b=0  ; 111.6 ohm, +3 %: designed start-up offset
* track pair
xtp   QN   DP   et   GND npn13G2 Nx=2      ; 2 emitters: 2.5 mA full current, below ikf
xtn   QP   DN   et   GND npn13G2 Nx=2      ; matched to xtp
* hold pair (cross-coupled)
xhp   QN   QP   eh   GND npn13G2 Nx=2      ; 2 emitters: full current in hold
xhn   QP   QN   eh   GND npn13G2 Nx=2      ; matched to xhp
* clock pair
xcp   et   CKP  tail GND npn13G2 Nx=2      ; steers 2.5 mA, 1.25 mA/emitter for fT
xcn   eh   CKN  tail GND npn13G2 Nx=2      ; matched to xcp
* tail sink, 25 x 100 uA
mt    tail vbn  GND  GND sg13_hv_nmos w=75u l=0.5u ng=8 as=15.9p ad=12.8p ps=97.2u pd=77.7u ; 2.5 mA, 8 x 9.4 um fingers
* wire estimates
cw_et  et   GND 3f  ; wire estimate
cw_eh  eh   GND 3f  ; wire estimate
cw_t   tail GND 5f  ; wire estimate
cw_qp  QP   GND 5f  ; wire estimate
cw_qn  QN   GND 5f  ; wire estimate
.ends enf_latch
