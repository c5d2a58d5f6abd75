* ---------------------------------------------------------------
* enf_gilbert.spice   Gilbert cell of the image-rejection mixer
* ---------------------------------------------------------------
* RFP/RFN: AC-coupled from the polyphase filter (0.5 pF there), biased
* here from vb_gm (VCC - 1.2 V). LOP/LON: CML divider LO at the quad.
* OUTP collects the current when LOP and RFP are high (or LON and RFN).
* The gm pair's Vbc against the 0.3 V budget: doc/notes/gm-vbc.md.
.subckt enf_gilbert GND vb_gm vbn RFP RFN LOP LON OUTP OUTN

* base bias: 3.3 k x 0.5 pF = 1.65 ns (<= 2 ns rule)
xrbp  vb_gm RFP  GND  rppd w=1u  l=12.6u b=0    ; 3.3 kohm, light load on the filter
xrbn  vb_gm RFN  GND  rppd w=1u  l=12.6u b=0    ; 3.3 kohm

* gm pair
* Each device is eight Nx=1 instances in parallel. The pair's DC current
* difference, commutated by the quad, sets fin/3 at the output, and the kit
* draws a 10 % area mismatch for every instance whatever its Nx: eight
* instances halve the pair's offset against two (third-mismatch-source.md).
xq1a  ca    RFP  ea   GND  npn13G2 Nx=1         ; 1/8 of 1.25 mA avg, 2.5 mA at crest
xq1b  ca    RFP  ea   GND  npn13G2 Nx=1         ; xq1
xq1c  ca    RFP  ea   GND  npn13G2 Nx=1         ; xq1
xq1d  ca    RFP  ea   GND  npn13G2 Nx=1         ; xq1
xq1e  ca    RFP  ea   GND  npn13G2 Nx=1         ; xq1
xq1f  ca    RFP  ea   GND  npn13G2 Nx=1         ; xq1
xq1g  ca    RFP  ea   GND  npn13G2 Nx=1         ; xq1
xq1h  ca    RFP  ea   GND  npn13G2 Nx=1         ; xq1
xq2a  cb    RFN  eb   GND  npn13G2 Nx=1         ; 1/8 of xq2
xq2b  cb    RFN  eb   GND  npn13G2 Nx=1         ; xq2
xq2c  cb    RFN  eb   GND  npn13G2 Nx=1         ; xq2
xq2d  cb    RFN  eb   GND  npn13G2 Nx=1         ; xq2
xq2e  cb    RFN  eb   GND  npn13G2 Nx=1         ; xq2
xq2f  cb    RFN  eb   GND  npn13G2 Nx=1         ; xq2
xq2g  cb    RFN  eb   GND  npn13G2 Nx=1         ; xq2
xq2h  cb    RFN  eb   GND  npn13G2 Nx=1         ; xq2
* Degeneration of 6.7 ohm, not 20. The pair's re at 1.25 mA grows from
* 16 ohm at -40 C to 25 ohm at 85 C, and with 20 ohm the conversion at
* 85 C left 9.2 GHz output power under -17 dBm at slow, 2.7 V (note
* pout-slow-hot). 6.7 ohm raises the pair's gain at 85 C by 3 dB.
xre1  ea    tail GND  rppd w=30u l=0.5u  b=0    ; 6.7 ohm, about a quarter of re at 85 C
xre2  eb    tail GND  rppd w=30u l=0.5u  b=0    ; 6.7 ohm

* tail sink, 25 x IBIAS
* 3 um fingers as the vbn diode: wider ones run 15-25 % low
xmt   tail  vbn  GND  GND  sg13_hv_nmos w=75u l=0.5u ng=25
+     as=14.7p ad=14.7p ps=87.8u pd=87.8u       ; 2.5 mA = 25 x IBIAS

* switching quad, each device as two Nx=1 halves: a quad offset moves
* fin/3 about 15 dB less than the same gm offset
xq3a  OUTP  LOP  ca   GND  npn13G2 Nx=1         ; half of up to 2.5 mA, ikf 2.25 mA each
xq3b  OUTP  LOP  ca   GND  npn13G2 Nx=1         ; other half
xq4a  OUTN  LON  ca   GND  npn13G2 Nx=1         ; half of xq4
xq4b  OUTN  LON  ca   GND  npn13G2 Nx=1         ; other half
xq5a  OUTN  LOP  cb   GND  npn13G2 Nx=1         ; half of xq5
xq5b  OUTN  LOP  cb   GND  npn13G2 Nx=1         ; other half
xq6a  OUTP  LON  cb   GND  npn13G2 Nx=1         ; half of xq6
xq6b  OUTP  LON  cb   GND  npn13G2 Nx=1         ; other half
.ends enf_gilbert
