# Loop locked with the LO at fin instead of fin/3

Seen (whole circuit, schematic, tt, 6.0 GHz, from the operating point and from
power-up): the divider settled with LO_I and LO_Q at 6.00 GHz, the mixer output
at 12 GHz (about 0.1 V peak) on a DC offset, and RFOUT 0.05 V peak at 12 GHz.
ratio_error_pct read 200 %. The same happened at 4.5 and 9.2 GHz.

Cause: with the LO at fin, the lower sideband falls to DC and the upper one sits
at 2 fin. The first-cut latches toggled up to a 20 GHz clock and ran free near
15 GHz, so 50-100 mV of upper-sideband residue at 9-18 GHz was enough to clock
them. The DC term skews the clock, the LO leaves quadrature, image rejection
collapses, and the residue sustains itself.

Fix: 0.29 pF cap_cmim on each latch output, raised to 0.40 pF after the first
whole sign-off run, in which the startup bench still found the upper-sideband
lock at 4.5 GHz from power-up at ff_hot (three of four code settings) and a
56 % reading at tt (that one a measurement fault, see ratio-harmonics.md). The divider now runs free near
5 GHz and cannot follow a weak clock at 2 fin, while a 3-9.2 GHz clock of the
lower-sideband mode (0.15-0.2 V peak) still divides. With it the loop locked
on the lower sideband at 4.5, 6.0 and 9.2 GHz at tt from the operating point
(exploration decks built from the function bench's run.sp). With 0.40 pF the
startup bench locked at ff_hot low4.5 (codes 0/0 and 7/7), ss_cold high9.2
(0/0) and tt low4.5 (0/7).

Also tried, without effect on this mode: a DC-blocked clock (1 pF and 1.5 kohm
to a bias level) and a 46 ohm emitter resistor on each latch's track-side
clock transistor.
