* ---------------------------------------------------------------
* enf_outbuf.spice   cascoded CML output buffer, 50 ohm back-terminated
* ---------------------------------------------------------------
* RFOUT is in phase with INP (INN's device drives the RFOUT side).
* Stack: pair Vce = Vcas - Vbe - (Vin - Vbe) and cascode Vce = Vout - Vcas
* + Vbe split the 2 Vbe + 0.3 V from VCC to the pair emitters, each <= 1.3 V.
.subckt enf_outbuf VCC GND vbn INP INN LOIP LOIN LOQP LOQN RATIO RFOUT
* RATIO pin
xrpd  RATIO GND GND rppd w=0.5u l=97u b=0  ; 50 k pull-down, as the code pins
* loads
xrout VCC  RFOUT GND rppd w=10u l=1.65u b=0 ; 50 ohm back-termination, open collector
xrdum VCC  cdum  GND rppd w=10u l=1.65u b=0 ; equal dummy 50 ohm, balances the pair
* cascode
xcr   RFOUT vcas er   GND npn13G2 Nx=4     ; 5 mA peak, 1.25 mA/emitter
xcd   cdum  vcas ed   GND npn13G2 Nx=4     ; matched to xcr
* input pair
xpn   er   INN  tail GND npn13G2 Nx=4      ; 5 mA peak, 1.25 mA/emitter
xpp   ed   INP  tail GND npn13G2 Nx=4      ; matched to xpn
* tail sink, 50 x 100 uA, 3 um fingers as in the vbn reference
xmt   tail vbn  GND  GND sg13_hv_nmos w=150u l=0.5u ng=50 as=26.5p ad=25.5p ps=174u pd=167u ; 5 mA
* cascode base: VCC - 0.3 mA x 832 ohm = VCC - 0.25 V
xrcas VCC  vcas GND rppd w=1u l=2.95u b=0  ; 832 ohm: Vcas = VCC - 0.25 V
xmcas vcas vbn  GND  GND sg13_hv_nmos w=9u l=0.5u ng=3 as=2.04p ad=1.02p ps=13.4u pd=6.68u ; 300 uA string sink
xccas vcas VCC  cap_cmim w=36.5u l=36.5u   ; 2.0 pF to VCC, RC = 1.67 ns <= 2 ns
cbp   VCC  GND  0.2p                       ; cap_cmim bottom-plate estimate, 10 %
* wire estimates
cw_er  er   GND 5f  ; wire estimate
cw_ed  ed   GND 5f  ; wire estimate
cw_t   tail GND 10f ; wire estimate
cw_o   RFOUT GND 20f ; wire estimate
cw_d   cdum GND 20f ; wire estimate
.ends enf_outbuf
