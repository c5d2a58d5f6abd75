* ---------------------------------------------------------------
* enf_ppf.spice   tunable single-stage RC polyphase filter, I/Q trim
* ---------------------------------------------------------------
* Ring of 4 branches; branch k: R from its own input, C from the
* previous input, to filter node fk. Inputs +,+,-,- (na,na,nb,nb):
* f2,f4 copy the input (Q), f1,f3 are all-pass rotated by
* -2 atan(wRC) (I), so V(OQP,OQN) = +j V(OIP,OIN) at the pole.
* Pole 1/(2 pi R C): R 195 ohm (RANGE=0, 5.41 GHz) or 137 ohm
* (RANGE=1, 7.73 GHz) in the I branches; C set by the trim search
* (loaded pole).
* Island {na,f1,f2} and {nb,f3,f4} at vppf (0.3 V DC).

* trim unit: switch at the low-Z (input) side, unit C to the filter node
* Q bank: 3.0 um unit (14 fF) on a 6 um switch
.subckt enf_ppf_unit LO HI G GND
Xsw    LO   G    y   GND sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.6u pd=12.6u ; Ron 200 ohm tt vs 1/wCu 1.2 k at 9.2 GHz; 5.4 fF a side
Xcu    HI   y        cap_cmim w=3.0u l=3.0u           ; unit 14 fF, bottom plate on switch side
Xry    y    LO   GND rppd  w=0.5u l=38u b=0          ; 20 kohm: biases y when off, 6x the off-switch reactance at 9.2 GHz
.ends enf_ppf_unit

* I bank: unit C and switch width 1.35 times the Q bank's (same Ron x Cu),
* so one I code turns the phase 1.35 times as far and the corners' spread
* of CI takes fewer codes
.subckt enf_ppf_unit_i LO HI G GND
Xsw    LO   G    y   GND sg13_lv_nmos w=8.1u l=0.13u ng=1 as=2.35p ad=2.35p ps=16.8u pd=16.8u ; Ron 148 ohm tt vs 1/wCu 915 ohm at 9.2 GHz; 7.3 fF a side
Xcu    HI   y        cap_cmim w=3.5u l=3.5u           ; unit 18.9 fF, bottom plate on switch side
Xry    y    LO   GND rppd  w=0.5u l=38u b=0          ; 20 kohm: biases y when off, 8x the off-switch reactance at 9.2 GHz
.ends enf_ppf_unit_i

* one branch: fixed R, range segment, fixed C, 3-bit unit bank (1,2,4)
* wcf: side of the fixed C; wrf, wrs: widths of the fixed R and the
* range segment (same lengths in every branch)
* Q branch: 3.0 um units; wcf 5.2u (41 fF), wrf 1.5u, wrs 0.75u
.subckt enf_ppf_branch RIN CIN F RANGE B0 B1 B2 GND wcf=5.2u wrf=1.5u wrs=0.75u
Xrf    RIN  F    GND rppd     w={wrf} l=1.38u b=0    ; 287 ohm (Q)
Xms    RIN  RANGE x  GND sg13_lv_nmos w=40u l=0.13u ng=4 as=11.6p ad=11.6p ps=98u pd=98u ; Ron 30 ohm tt, 64 ss_cold; input side
Xrs    x    F    GND rppd     w={wrs} l=1.54u b=0    ; 627 ohm (Q)
Xcf    F    CIN      cap_cmim w={wcf} l={wcf}        ; fixed part of C
* bank
Xu1    CIN  F    B0 GND enf_ppf_unit                 ; bit 0: 1 unit
Xu2    CIN  F    B1 GND enf_ppf_unit                 ; bit 1: 2 units
Xu3    CIN  F    B1 GND enf_ppf_unit
Xu4    CIN  F    B2 GND enf_ppf_unit                 ; bit 2: 4 units
Xu5    CIN  F    B2 GND enf_ppf_unit
Xu6    CIN  F    B2 GND enf_ppf_unit
Xu7    CIN  F    B2 GND enf_ppf_unit
.ends enf_ppf_branch

* I branch: 3.5 um units; wcf 8.6u (112 fF), wrf 2.2u, wrs 1.1u
.subckt enf_ppf_branch_i RIN CIN F RANGE B0 B1 B2 GND wcf=8.6u wrf=2.2u wrs=1.1u
Xrf    RIN  F    GND rppd     w={wrf} l=1.38u b=0    ; 195 ohm (I): low-range pole with C
Xms    RIN  RANGE x  GND sg13_lv_nmos w=40u l=0.13u ng=4 as=11.6p ad=11.6p ps=98u pd=98u ; Ron 30 ohm tt, 64 ss_cold; input side
Xrs    x    F    GND rppd     w={wrs} l=1.54u b=0    ; 427 ohm (I): (427+Ron) || 195 = 137 ohm
Xcf    F    CIN      cap_cmim w={wcf} l={wcf}        ; fixed part of C
* bank
Xu1    CIN  F    B0 GND enf_ppf_unit_i               ; bit 0: 1 unit
Xu2    CIN  F    B1 GND enf_ppf_unit_i               ; bit 1: 2 units
Xu3    CIN  F    B1 GND enf_ppf_unit_i
Xu4    CIN  F    B2 GND enf_ppf_unit_i               ; bit 2: 4 units
Xu5    CIN  F    B2 GND enf_ppf_unit_i
Xu6    CIN  F    B2 GND enf_ppf_unit_i
Xu7    CIN  F    B2 GND enf_ppf_unit_i
.ends enf_ppf_branch_i

.subckt enf_ppf GND IP IN vppf RANGE CI0 CI1 CI2 CQ0 CQ1 CQ2 OIP OIN OQP OQN
* input coupling: 1.5 pF >= 10 x branch C
Xcip   na   IP       cap_cmim w=31.6u l=31.6u        ; 1.5 pF, bottom plate at EF side
Xcin   nb   IN       cap_cmim w=31.6u l=31.6u        ; 1.5 pF, bottom plate at EF side
* island bias: 620 ohm x ~2.7 pF (1.5 in + 1.0 out + strays) = 1.7 ns typ, 1.85 wcs
Xrba   na   vppf GND rppd     w=2u  l=4.55u b=0      ; 620 ohm, light load on the filter input
Xrbb   nb   vppf GND rppd     w=2u  l=4.55u b=0      ; 620 ohm
* gate lines: 1 pF each holds the gates still against the channel
* coupling (the 1 kohm pin drive alone let them ripple +-15 mV past
* vlogic); 1 k x 1 p = 1 ns
Xdrg   RANGE GND     cap_cmim w=25.8u l=25.8u        ; 1 pF gate decoupling
Xdi0   CI0  GND      cap_cmim w=25.8u l=25.8u        ; 1 pF gate decoupling
Xdi1   CI1  GND      cap_cmim w=25.8u l=25.8u        ; 1 pF gate decoupling
Xdi2   CI2  GND      cap_cmim w=25.8u l=25.8u        ; 1 pF gate decoupling
Xdq0   CQ0  GND      cap_cmim w=25.8u l=25.8u        ; 1 pF gate decoupling
Xdq1   CQ1  GND      cap_cmim w=25.8u l=25.8u        ; 1 pF gate decoupling
Xdq2   CQ2  GND      cap_cmim w=25.8u l=25.8u        ; 1 pF gate decoupling
* pin pull-downs
* 50 k from each pin to GND: an open pin reads 0 (low range, code 0), and
* a gate driven from vlogic through 1 k sits 2 % under it, which keeps the
* ripple that the RF couples onto the gate line from lifting the gate-bulk
* voltage past vlogic.
Xpdr   RANGE GND GND     rppd w=0.5u l=97u b=0       ; 50 k pull-down
Xpi0   CI0  GND  GND     rppd w=0.5u l=97u b=0       ; 50 k pull-down
Xpi1   CI1  GND  GND     rppd w=0.5u l=97u b=0       ; 50 k pull-down
Xpi2   CI2  GND  GND     rppd w=0.5u l=97u b=0       ; 50 k pull-down
Xpq0   CQ0  GND  GND     rppd w=0.5u l=97u b=0       ; 50 k pull-down
Xpq1   CQ1  GND  GND     rppd w=0.5u l=97u b=0       ; 50 k pull-down
Xpq2   CQ2  GND  GND     rppd w=0.5u l=97u b=0       ; 50 k pull-down
* ring: I branches 1,3 (rotated) on CI, Q branches 2,4 (copy) on CQ.
* The copy's C acts only through the load, so the Q pair's amplitude
* follows its impedance level: Q branches at 1.47 times the I branches'
* R (287 || 627 ohm against 195 || 427, same l, 1.5/2.2 of the width)
* and 0.37 of their fixed C. That takes out the I/Q amplitude error
* that the unit switches' Ron and the off units' switch side leave in
* the I branches, so the valley of the search lies inside both banks.
* The I units are 1.35 times the Q units (doc/notes/i-bank-centre.md).
* Codes on the extracted filter (ppf_trim, CI/CQ, low / high range):
* tt 3/3 3/3, ss_cold 2/1 1/3, ff_hot 5/4 5/4.
Xb1    na   nb   f1   RANGE CI0 CI1 CI2 GND enf_ppf_branch_i wcf=8.6u wrf=2.2u wrs=1.1u
Xb2    na   na   f2   RANGE CQ0 CQ1 CQ2 GND enf_ppf_branch   wcf=5.2u wrf=1.5u wrs=0.75u
Xb3    nb   na   f3   RANGE CI0 CI1 CI2 GND enf_ppf_branch_i wcf=8.6u wrf=2.2u wrs=1.1u
Xb4    nb   nb   f4   RANGE CQ0 CQ1 CQ2 GND enf_ppf_branch   wcf=5.2u wrf=1.5u wrs=0.75u
* output coupling to the gm bases, biased there through 3.3 kohm
* (3.3k x 0.5p = 1.65 ns). 0.5 pF passes about 85 % to the gm base
* and loads the filter node far less than 1.5 pF with its plate.
Xco1   f1   OIP      cap_cmim w=18.3u l=18.3u        ; 0.5 pF; bottom plate on the gm side, not on f
Xco3   f3   OIN      cap_cmim w=18.3u l=18.3u        ; 0.5 pF
Xco2   f2   OQP      cap_cmim w=18.3u l=18.3u        ; 0.5 pF
Xco4   f4   OQN      cap_cmim w=18.3u l=18.3u        ; 0.5 pF
.ends enf_ppf
