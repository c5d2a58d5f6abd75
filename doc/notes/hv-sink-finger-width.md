# hv NMOS sink: finger width must match the vbn reference

Seen: blk_divider at tt (schematic) read 4.28 mA for two latches whose tails
were drawn as 25 x 100 uA (sg13_hv_nmos w=75u l=0.5u ng=8, 9.4 um fingers):
2.14 mA each, 14 % short of 2.5 mA.

Cause: the reference is one 3 um finger; at its Vgs = 1.11 V the model's
width dependence makes a 9.4 um finger carry less current per um than a
3 um one, so the mirror ratio is not the width ratio.

Fix: sinks in enf_latch and enf_outbuf use 3 um fingers (ng = w / 3u, e.g.
w=75u ng=25), the reference's own finger. Check at 1 V drain, tt: 2.47 mA
(ng=25) against 2.13 mA (ng=8) and 1.92 mA (ng=1). At Vds = 0.45 V the
3 um sink gives 2.21 mA (-10 %), so headroom matters as well.
