# enf_ppf: e <= 0.1 over a whole range is out of reach for one stage

- Seen: blk_frontend trim search (64 codes, 0.1 GHz steps): best worst-band
  e = 0.177 / 0.180 / 0.184 (low range) and 0.158 / 0.163 / 0.167 (high
  range) at tt / ss_cold / ff_hot.
- Cause: one RC stage turns the I/Q phase by 2 atan(f/fp); over a band of
  1.44:1 (4.5-6.5 GHz) or 1.42:1 (6.5-9.2 GHz) that is +-10 degrees about
  90 at best, so e >= 2 sin(5.2 deg) = 0.18 at the edges; the loading of
  the copy pair takes a little of it back in the high range.
- Not fixed. Ways out: a second, staggered PPF stage; or a trim code chosen
  per sub-band of fin (about 1.2:1 each), which the code span allows.
