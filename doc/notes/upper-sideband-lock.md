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

Fix: 0.29 pF cap_cmim on each latch output. The divider now runs free near
5 GHz and cannot follow a weak clock at 2 fin, while a 3-9.2 GHz clock of the
lower-sideband mode (0.15-0.2 V peak) still divides. With it the loop locked
on the lower sideband at 4.5, 6.0 and 9.2 GHz at tt from the operating point
(exploration decks built from the function bench's run.sp).

Also tried, without effect on this mode: a DC-blocked clock (1 pF and 1.5 kohm
to a bias level) and a 46 ohm emitter resistor on each latch's track-side
clock transistor.
