* ---------------------------------------------------------------
* enf_mixload.spice   Shared mixer loads and clock emitter followers
* ---------------------------------------------------------------
* OUTP/OUTN sum both Gilbert cells: 0 .. 5 mA each, VCC - 0.31 V mean.
* CKP/CKN: VCC - 0.31 - Vbe, divider clock and output buffer input.
.subckt enf_mixload VCC GND vbn OUTP OUTN CKP CKN

* shared loads
xrlp  VCC   OUTP GND  rppd w=4u  l=1.65u b=0    ; 125 ohm, 2 x 1.25 mA mean
xrln  VCC   OUTN GND  rppd w=4u  l=1.65u b=0    ; 125 ohm, 2 x 1.25 mA mean

* EF collector drop: Vce = Vbe + 0.31 - 0.3 +- swing (within 1.3 V cold)
xrc   VCC   nc   GND  rppd w=4u  l=0.885u b=0   ; 75 ohm, 4 mA, 0.3 V
xcd   nc    GND  cap_cmim w=36.5u l=36.5u       ; 2 pF, RC 0.15 ns (<= 2 ns)
* cap_cmim bottom plate (MINUS) is GND itself: no estimate needed

* emitter followers
xq7   nc    OUTP CKP  GND  npn13G2 Nx=2         ; 2 mA, near peak fT
xq8   nc    OUTN CKN  GND  npn13G2 Nx=2         ; 2 mA, near peak fT
xm7   CKP   vbn  GND  GND  sg13_hv_nmos w=60u l=0.5u ng=6
+     as=14.4p ad=11.4p ps=82.88u pd=62.28u     ; 2 mA, 10 um fingers
xm8   CKN   vbn  GND  GND  sg13_hv_nmos w=60u l=0.5u ng=6
+     as=14.4p ad=11.4p ps=82.88u pd=62.28u     ; 2 mA, 10 um fingers

* wiring
cw_op OUTP  GND  15f                            ; wire estimate, two cells
cw_on OUTN  GND  15f                            ; wire estimate, two cells
.ends enf_mixload
