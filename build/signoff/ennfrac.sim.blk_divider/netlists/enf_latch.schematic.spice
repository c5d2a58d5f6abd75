* enf_latch
.subckt enf_latch VCC GND vbn CKP CKN DP DN QP QN
xrcm VCC top GND rppd w=8u l=4.23u b=0
xrlp top QP GND rppd w=4u l=1.3u b=0
xrln top QN GND rppd w=4u l=1.34u b=0
xtp QN DP et GND npn13G2 nx=2
xtn QP DN et GND npn13G2 nx=2
xhp QN QP eh GND npn13G2 nx=3
xhn QP QN eh GND npn13G2 nx=3
xcp et CKP tail GND npn13G2 nx=2
xcn eh CKN tail GND npn13G2 nx=2
xmt tail vbn GND GND sg13_hv_nmos w=75u l=0.5u ng=25 as=13.3p ad=12.2p ps=86.8u pd=80.2u
cw_et  et   GND 3f
cw_eh  eh   GND 3f
cw_t   tail GND 5f
cw_qp  QP   GND 5f
cw_qn  QN   GND 5f
.ends enf_latch
