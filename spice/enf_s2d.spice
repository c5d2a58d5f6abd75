* ---------------------------------------------------------------
* enf_s2d.spice   single-to-differential input buffer, EF outputs
* ---------------------------------------------------------------
* RFIN at 0 V DC, matched by 50 ohm rppd. Pair bases sit at vb_in
* (VCC - 0.4 V), so the on-side Vbc at the RF crest is
* (R_cm + R_L) 2.5 mA - 0.2 V, about 0.25 V, and the off side's Vce is
* 0.2 V + R_cm I + Vbe. The pair limits: 2.5 mA x 120 ohm = 0.3 V a side.
* Follower collectors sit 0.37 V below VCC (shared decoupled rppd),
* so their Vce stays under 1.3 V cold at the lowest output.
.subckt enf_s2d VCC GND RFIN vb_in vbn OP ON
* input match and coupling
Xrt    RFIN GND  GND  rppd     w=10u  l=1.65u b=0   ; 50 ohm termination
Xcin   b1   RFIN      cap_cmim w=25.8u l=25.8u      ; 1 pF, bottom plate to 50 ohm side
cbin   RFIN GND  100f                              ; cmim bottom plate estimate
Xcref  b2   GND       cap_cmim w=25.8u l=25.8u      ; 1 pF, equal AC ground of 2nd base
* 750 ohm: 0.75 ns, so the bases lag a 66 V/us supply ramp by only 0.05 V
Xrb1   b1   vb_in GND rppd     w=1u   l=2.65u b=0   ; 750 ohm, 7 % load on the 50 ohm input
Xrb2   b2   vb_in GND rppd     w=1u   l=2.65u b=0   ; 750 ohm, matches Xrb1
* differential pair
Xq1    c1   b1   e  GND npn13G2 Nx=2               ; 1 mA each, Nx=2 keeps 2 mA crest below ikf
Xq2    c2   b2   e  GND npn13G2 Nx=2               ; matches Xq1
Xmt    e    vbn  GND GND sg13_hv_nmos w=75u l=0.5u ng=25 as=22.5p ad=22.5p ps=165u pd=165u ; tail 2.5 mA (k=25): 0.3 V a side into the filter, 3 um fingers
* loads
Xrcm   VCC  cm   GND rppd     w=8u   l=1.65u b=0    ; 60 ohm: 0.15 V common drop, Vbc and Vce both in budget
Xrl1   cm   c1   GND rppd     w=4u   l=1.58u b=0    ; 120 ohm: 0.3 V limited swing a side
Xrl2   cm   c2   GND rppd     w=4u   l=1.58u b=0    ; matches Xrl1
* emitter followers
Xref   VCC  ce   GND rppd     w=8u   l=2.0u  b=0    ; 75 ohm x 5 mA: EF collector 0.37 V down
Xcde   ce   VCC       cap_cmim w=45u  l=45u        ; 3 pF decoupling, 75 ohm x 3 pF = 0.23 ns
cbde   VCC  GND  300f                              ; cmim bottom plate estimate
Xqf1   ce   c1   ON  GND npn13G2 Nx=2              ; EF 2.5 mA; c1 falls with b1 up: ON
Xqf2   ce   c2   OP  GND npn13G2 Nx=2              ; EF 2.5 mA
Xmf1   ON   vbn  GND GND sg13_hv_nmos w=75u l=0.5u ng=25 as=22.5p ad=22.5p ps=165u pd=165u ; 2.5 mA (k=25), 3 um fingers
Xmf2   OP   vbn  GND GND sg13_hv_nmos w=75u l=0.5u ng=25 as=22.5p ad=22.5p ps=165u pd=165u ; 2.5 mA (k=25), 3 um fingers
* power-down keepers
* With the sinks off the followers' emitters would float up to VCC, and at
* enable their whole Vbe would fall within 4 ns through the filter's 1.5 pF
* couplings onto the island. A few uA keep each near VCC - 0.75 V, so only
* the load drop and the Vbe's last 0.2 V move, at the pace of the sinks.
Xpop   OP   GND  GND rppd     w=0.5u l=2880u b=0    ; 1.5 M, 1.8 uA in power-down
Xpon   ON   GND  GND rppd     w=0.5u l=2880u b=0    ; matches Xpop
cw_op  OP   GND  10f                               ; wire estimate
cw_on  ON   GND  10f                               ; wire estimate
.ends enf_s2d
