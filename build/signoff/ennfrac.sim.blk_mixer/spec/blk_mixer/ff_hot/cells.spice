* The cells of bench blk_mixer
* enf_gilbert
.subckt enf_gilbert GND vb_gm vbn RFP RFN LOP LON OUTP OUTN
xrbp vb_gm RFP GND rppd w=1u l=4.35u b=0
xrbn vb_gm RFN GND rppd w=1u l=4.35u b=0
xq1 ca RFP ea GND npn13G2 nx=2
xq2 cb RFN eb GND npn13G2 nx=2
xre1 ea tail GND rppd w=6u l=0.65u b=0
xre2 eb tail GND rppd w=6u l=0.65u b=0
xmt tail vbn GND GND sg13_hv_nmos w=75u l=0.5u ng=8 as=17.06p ad=14.25p ps=97.39u pd=78.04u
xq3 OUTP LOP ca GND npn13G2 nx=2
xq4 OUTN LON ca GND npn13G2 nx=2
xq5 OUTN LOP cb GND npn13G2 nx=2
xq6 OUTP LON cb GND npn13G2 nx=2
cw_ca ca    GND  5f
cw_cb cb    GND  5f
cw_tl tail  GND  5f
.ends enf_gilbert

* enf_mixload
.subckt enf_mixload VCC GND vbn OUTP OUTN CKP CKN
xrlp VCC OUTP GND rppd w=4u l=1.65u b=0
xrln VCC OUTN GND rppd w=4u l=1.65u b=0
xrc VCC nc GND rppd w=4u l=0.885u b=0
xcd nc GND cap_cmim w=36.5u l=36.5u
xq7 nc OUTP CKP GND npn13G2 nx=2
xq8 nc OUTN CKN GND npn13G2 nx=2
xm7 CKP vbn GND GND sg13_hv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xm8 CKN vbn GND GND sg13_hv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
cw_op OUTP  GND  15f
cw_on OUTN  GND  15f
.ends enf_mixload
