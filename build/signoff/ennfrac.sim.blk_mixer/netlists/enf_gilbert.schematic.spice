* enf_gilbert
.subckt enf_gilbert GND vb_gm vbn RFP RFN LOP LON OUTP OUTN
xrbp vb_gm RFP GND rppd w=1u l=4.35u b=0
xrbn vb_gm RFN GND rppd w=1u l=4.35u b=0
xq1 ca RFP ea GND npn13G2 nx=2
xq2 cb RFN eb GND npn13G2 nx=2
xre1 ea tail GND rppd w=6u l=0.65u b=0
xre2 eb tail GND rppd w=6u l=0.65u b=0
xmt tail vbn GND GND sg13_hv_nmos w=75u l=0.5u ng=25 as=14.7p ad=14.7p ps=87.8u pd=87.8u
xq3 OUTP LOP ca GND npn13G2 nx=2
xq4 OUTN LON ca GND npn13G2 nx=2
xq5 OUTN LOP cb GND npn13G2 nx=2
xq6 OUTP LON cb GND npn13G2 nx=2
cw_ca ca    GND  5f
cw_cb cb    GND  5f
cw_tl tail  GND  5f
.ends enf_gilbert
