* ---------------------------------------------------------------------------
* enf_bias.spice   Sink gate line and VCC-referenced bias levels
* ---------------------------------------------------------------------------
.subckt enf_bias VCC GND IBIAS vbn vb_in vb_gm vppf

* reference and buffered gate line
* An open IBIAS pin is power-down: the 1 M pull-down discharges the pin and
* the gate line in about 1 us, which the reference's subthreshold current
* alone would not. It takes 2.5 uA of the bias current when on, and the
* reference's narrower finger makes that up. The width was set by the
* supply current at three corners, since 3.7 % narrower gives only 2.5 %
* less current at this finger width.
xrpd   IBIAS GND   GND     rppd w=0.5u l=1920u b=0                                                ; 1 M
* The follower keeps IBIAS from charging about 2 pF of sink gates, which
* alone would take 30 ns or more; the loop it closes is shown stable by
* the bias_loop testbench.
xmref  IBIAS vbn   GND GND sg13_hv_nmos w=2.89u l=0.5u ng=1 as=0.98p ad=0.98p ps=6.46u pd=6.46u ; 97.5 uA: the pull-down takes the rest, so the sinks keep 3 um a 100 uA
xmsf   VCC   IBIAS vbn GND sg13_hv_nmos w=10u  l=0.5u ng=1 as=3.4p  ad=3.4p  ps=20.7u pd=20.7u ; follower, 0.5 mA, pole above the loop crossover
xrsf   vbn   GND   GND     rppd w=1u l=8.3u b=0                                                   ; 2.2 k: follower standing current
cw_vbn vbn   GND   150f                                                                           ; wire estimate, gate line across the die

* vb_in = VCC - 0.4 V, input pair bases
* 400 ohm, not a few k: the string also charges the input pair's 2 pF of
* base caps while the supply ramps, and with 2 k the bases lagged 0.27 V,
* which put 1.74 V across the input pair at the end of the ramp.
xrin   VCC   vb_in GND     rppd w=2u l=2.84u b=0                                                  ; 400 ohm x 1 mA
xmin   vb_in vbn   GND GND sg13_hv_nmos w=30u  l=0.5u ng=10 as=5.1p ad=5.1p ps=40u pd=40u       ; 1 mA, 3 um fingers as the reference
xcin   vb_in VCC   cap_cmim w=24u l=24u                                                           ; 0.86 pF: 0.4 k x 0.86 pF = 0.34 ns
cbp_in VCC   GND   86f                                                                            ; bottom-plate estimate, 10 %

* vb_gm = VCC - 1.2 V, gm pair bases
* 1.2 V keeps the gm pair's Vbc near 0.3 V at the RF crest and the LO
* dip, and leaves the Gilbert tails 0.5 V at 2.7 V, -40 C. The string
* also charges the four gm bases' 0.5 pF coupling caps at power-up: with
* the decoupling that is about 3 pF, so it runs at 2 mA through 570 ohm
* for a 1.8 ns time constant (2.25 k at 0.5 mA gave 7 ns).
xrgm   VCC   vb_gm GND     rppd w=2u l=4.15u b=0                                                  ; 570 ohm x 1.9 mA (sink and gm base current), the 1.09 V drop of the 2.25 k string
xmgm   vb_gm vbn   GND GND sg13_hv_nmos w=60u  l=0.5u ng=20 as=12.3p ad=11.4p ps=74.2u pd=67.6u ; 2 mA = 20 x IBIAS, 3 um fingers as the reference
xcgm   vb_gm VCC   cap_cmim w=23u l=23u                                                           ; 0.79 pF: 570 ohm x (0.79 + 2.2) pF = 1.7 ns
cbp_gm VCC   GND   79f                                                                            ; bottom-plate estimate, 10 %

* vppf = 0.1 VCC, filter island
* The string runs only while IBIAS is up, so the island sits at 0 V in
* power-down. At enable the string is on by the time the IBIAS pin reaches
* about 1.2 V, some 10 ns before the sinks, so the island is at its level
* when vb_gm and the input followers fall. Their fall pulls the island
* down through its coupling caps; the string's 300 ohm source resistance,
* a quarter of that of a 200 uA string, holds it above 0 V at 2.7 V as well
* (doc/notes/enable-island-dip.md).
xrp1   VCC   vtop  GND     rppd w=2.25u l=25.85u b=0                                              ; 2.95 k, 900 uA; the switch's Ron taken off
xmpd   vtop  IBIAS vppf GND sg13_hv_nmos w=45u  l=0.5u ng=9 as=7.7p ad=7.7p ps=60u pd=60u        ; power-down switch, Ron about 50 ohm at 2.1 V Vgs
xrp2   vppf  GND   GND     rppd w=2.25u l=2.65u b=0                                               ; 333 ohm: 0.3 V at 3.0 V
xcp    vppf  GND   cap_cmim w=30u l=30u                                                           ; 1.35 pF: 300 ohm x 1.35 pF = 0.4 ns
cw_vtop vtop GND   5f                                                                            ; wire estimate
.ends enf_bias
