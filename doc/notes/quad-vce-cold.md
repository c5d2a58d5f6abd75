# Mixer quad over the 1.3 V Vce budget at ss_cold

Cause: with 125 ohm loads straight to VCC the top of each shared load sits at
VCC - 0.03 V (a load nearly empty), while the quad emitters fall to LO high - Vbe -
the LO-crossing dip, about VCC - 1.37 V at -40 C: quad Vce reached 1.337 V (6.0 GHz)
and 1.346 V (9.2 GHz) in blk_mixer at ss_cold. The EF Vbc was also at 0.30 V.

Fix (enf_mixload): a 14 ohm common resistor from VCC to both loads (5 mA, 0.07 V) and
R_L 115 ohm (output range 0.52 V instead of 0.56 V). Quad Vce max is now 1.255 /
1.266 V at ss_cold, quad Vbc max 0.27 V, EF Vbc max 0.24 V; the clock level moves to
VCC - 0.36 - Vbe and fout at CKP-CKN is 0.34-0.37 V peak differential.
