* ---------------------------------------------------------------
* enf_gilbert.spice   Gilbert cell of the image-rejection mixer
* ---------------------------------------------------------------
* RFP/RFN: AC-coupled from the polyphase filter (1.5 pF there), biased
* here from vb_gm (VCC - 1.1 V). LOP/LON: CML divider LO at the quad.
* OUTP collects the current when LOP and RFP are high (or LON and RFN).
.subckt enf_gilbert GND vb_gm vbn RFP RFN LOP LON OUTP OUTN

* base bias: 1.2 k x 1.5 pF = 1.8 ns (<= 2 ns rule)
xrbp  vb_gm RFP  GND  rppd w=1u  l=4.35u b=0    ; 1.2 kohm
xrbn  vb_gm RFN  GND  rppd w=1u  l=4.35u b=0    ; 1.2 kohm

* gm pair
xq1   ca    RFP  ea   GND  npn13G2 Nx=2         ; 1.25 mA avg, 2.5 mA at crest
xq2   cb    RFN  eb   GND  npn13G2 Nx=2         ; 1.25 mA avg, 2.5 mA at crest
xre1  ea    tail GND  rppd w=6u  l=0.65u b=0    ; 40 ohm, linear to 0.15 V pk
xre2  eb    tail GND  rppd w=6u  l=0.65u b=0    ; 40 ohm, linear to 0.15 V pk

* tail sink, 25 x IBIAS
xmt   tail  vbn  GND  GND  sg13_hv_nmos w=75u l=0.5u ng=8
+     as=17.06p ad=14.25p ps=97.39u pd=78.04u   ; 2.5 mA, 9.4 um fingers

* switching quad
xq3   OUTP  LOP  ca   GND  npn13G2 Nx=2         ; up to 2.5 mA, ikf 4.5 mA
xq4   OUTN  LON  ca   GND  npn13G2 Nx=2         ; up to 2.5 mA, ikf 4.5 mA
xq5   OUTN  LOP  cb   GND  npn13G2 Nx=2         ; up to 2.5 mA, ikf 4.5 mA
xq6   OUTP  LON  cb   GND  npn13G2 Nx=2         ; up to 2.5 mA, ikf 4.5 mA

* wiring
cw_ca ca    GND  5f                             ; wire estimate
cw_cb cb    GND  5f                             ; wire estimate
cw_tl tail  GND  5f                             ; wire estimate
.ends enf_gilbert
