# enf_ppf: I/Q amplitude error from unit-switch loss; trim codes off centre

- Seen: blk_frontend AC at the mid code (4,4), first cut with equal fixed C
  (7.1 um side) in all four branches: I/Q amplitude ratio 1.07-1.09 at tt,
  1.12-1.17 at ss_cold; the best tt code was CI = 6, and ff_hot pegged CI at 7.
- Cause: each on unit is Ron (about 200 ohm at tt, 420 at ss_cold, w = 6 um)
  in series with its 14 fF unit cap, which puts a conductance in parallel with
  the branch C; with inputs +,+,-,- the I pair takes (Y_R - Y_C) and the Q pair
  (Y_R + Y_C), so that loss shows as an amplitude error. The fixed C was also
  too small for the loaded pole.
- Fix: fixed C of the I branches 8.8 um side, of the Q branches 6.5 um side
  (the copy's C acts only through the load); mid-code ratio at tt is now
  0.98-1.03. Best codes: tt (3,3), ss_cold (2,1), ff_hot (5,5) in both ranges.
- Checked in the same runs: CQ moves the worst-band e from the best value up
  to 0.34-0.45, and CI up to 0.36-0.47, so both codes act.
