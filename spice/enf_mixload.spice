* ---------------------------------------------------------------
* enf_mixload.spice   Shared mixer loads and clock emitter followers
* ---------------------------------------------------------------
* OUTP/OUTN sum both Gilbert cells: 0 .. 5 mA each, VCC - 0.36 V mean.
* CKP/CKN: VCC - 0.36 - Vbe, divider clock and output buffer input.
.subckt enf_mixload VCC GND vbn OUTP OUTN CKP CKN

* shared loads: output range VCC-0.10 .. VCC-0.62 (cold) keeps the
* quads within Vbc <= 0.3 V (LO high VCC-0.35) and Vce <= 1.3 V
xrcm  VCC   vl   GND  rppd w=20u l=0.81u b=0    ; 14 ohm common, 5 mA: tops 0.07 V down
xrlp  vl    OUTP GND  rppd w=4u  l=1.5u  b=0    ; 115 ohm, 2 x 1.25 mA mean
xrln  vl    OUTN GND  rppd w=4u  l=1.5u  b=0    ; 115 ohm, 2 x 1.25 mA mean

* EF collector drop: Vce = Vbe + 0.06 +- swing (within 1.3 V cold)
xrc   VCC   nc   GND  rppd w=4u  l=0.885u b=0   ; 75 ohm, 4 mA, 0.3 V
xcd   nc    GND  cap_cmim w=36.5u l=36.5u       ; 2 pF, RC 0.15 ns (<= 2 ns)
* cap_cmim bottom plate (MINUS) is GND itself: no estimate needed

* emitter followers
* four Nx=1 instances a side: one Nx=2 instance moved the clock lines'
* mean by up to 15 mV over mismatch (note clock-line-duty)
xq7a  nc    OUTP CKP  GND  npn13G2 Nx=1         ; 2 mA in four
xq7b  nc    OUTP CKP  GND  npn13G2 Nx=1
xq7c  nc    OUTP CKP  GND  npn13G2 Nx=1
xq7d  nc    OUTP CKP  GND  npn13G2 Nx=1
xq8a  nc    OUTN CKN  GND  npn13G2 Nx=1         ; matched to xq7a-d
xq8b  nc    OUTN CKN  GND  npn13G2 Nx=1
xq8c  nc    OUTN CKN  GND  npn13G2 Nx=1
xq8d  nc    OUTN CKN  GND  npn13G2 Nx=1
* 3 um fingers as the vbn diode: wider ones run 15-25 % low
xm7   CKP   vbn  GND  GND  sg13_hv_nmos w=60u l=0.5u ng=20
+     as=12.3p ad=11.4p ps=74.2u pd=67.6u       ; 2 mA = 20 x IBIAS
xm8   CKN   vbn  GND  GND  sg13_hv_nmos w=60u l=0.5u ng=20
+     as=12.3p ad=11.4p ps=74.2u pd=67.6u       ; 2 mA = 20 x IBIAS

* wiring
cw_op OUTP  GND  15f                            ; wire estimate, two cells
cw_on OUTN  GND  15f                            ; wire estimate, two cells
.ends enf_mixload
