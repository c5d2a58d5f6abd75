# Mode control drew 66 uA in power-down with RATIO high

Seen: in enf_outbuf as first built (316fe1b, before its merge),
sel_c, the VCC-level complement of RATIO, was pulled down
by xnsc straight to GND. With IBIAS open and RATIO held at vlogic, its 50 k
pull-up then carried about 66 uA from a 3.3 V supply, over the 10 uA of
standby. The standby bench ran only at RATIO = 0, where this stage draws
nothing, so no row showed it.

Fix (spice/enf_outbuf.spice): xnsc's source goes to GND through xmsc, a sink
on the gate line, as sel_l's pull-down already did, so the mode control
draws nothing in power-down whatever RATIO is. The standby rows now run at
RATIO = 0 and 1. With xmsc at two fingers (up to 200 uA) sel_c fell more
slowly than with xnsc to GND, and mode_switch at ss_cold read 0.0079 %
after the edge (0.0051 % before the change); at six fingers (up to 600 uA)
it reads 0.0062 %.

Runs (whole circuit, extracted core): `signoff sim signoff/ennfrac.toml
standby enable third_mode mode_switch` at the three corners at 8996bdf gave a
standby current of 3.61, 3.20 and 4.11 uA (tt, ss_cold, ff_hot) at RATIO = 1,
equal to RATIO = 0 within 1 nA; mode_switch at ss_cold with the six-finger
xmsc was rerun alone (`--corner ss_cold`).
