* enf_mixload
.subckt enf_mixload VCC GND vbn OUTP OUTN CKP CKN
xrcm VCC vl GND rppd w=20u l=0.81u b=0
xrlp vl OUTP GND rppd w=4u l=1.5u b=0
xrln vl OUTN GND rppd w=4u l=1.5u b=0
xrc VCC nc GND rppd w=4u l=0.885u b=0
xcd nc GND cap_cmim w=36.5u l=36.5u
xq7 nc OUTP CKP GND npn13G2 nx=2
xq8 nc OUTN CKN GND npn13G2 nx=2
xm7 CKP vbn GND GND sg13_hv_nmos w=60u l=0.5u ng=20 as=12.3p ad=11.4p ps=74.2u pd=67.6u
xm8 CKN vbn GND GND sg13_hv_nmos w=60u l=0.5u ng=20 as=12.3p ad=11.4p ps=74.2u pd=67.6u
cw_op OUTP  GND  15f
cw_on OUTN  GND  15f
.ends enf_mixload
