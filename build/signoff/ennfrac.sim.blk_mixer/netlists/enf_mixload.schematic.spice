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
