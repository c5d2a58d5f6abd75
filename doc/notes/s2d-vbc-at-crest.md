# enf_s2d: pair Vbc over +0.3 V at the RF crest

- Seen: blk_frontend transient, once the tail carried its full 2 mA, with
  R_cm = 100 ohm and R_L = 150 ohm: vbc_pair_max_v = 0.35 V (tt), 0.40 V
  (ss_cold), 0.30 V (ff_hot).
- Cause: the driven base peaks at vb_in + 0.2 V = VCC - 0.2 V while its
  collector bottoms at VCC - (R_cm + R_L) x 2 mA; so Vbc is about
  (R_cm + R_L) x 2 mA - 0.15 V.
- Fix: R_cm 80 ohm, R_L 120 ohm: Vbc 0.24 / 0.28 / 0.20 V; the off-side Vce
  stays at or below 1.18 V cold.
