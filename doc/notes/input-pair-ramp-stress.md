# Input pair over 1.5 V at the end of the supply ramp

Seen (stress bench, tt, 3.3 V, schematic): Vce of the input pair reached
1.74 V at 49.8 ns, at the end of the 50 ns ramp, and 1.46 V settled.

Cause: two things. vb_in had been moved to VCC - 0.6 V for Vbc margin, which
added 0.2 V to the off device's Vce. And the 2 kohm vb_in string also had to
charge the pair's 2 pF of base caps while the supply rose at 66 V/us, so the
bases lagged VCC by 0.27 V, a time constant of about 5 ns with that load.

Fix: vb_in back at VCC - 0.4 V from a 400 ohm string at 1 mA, 750 ohm base
resistors, and a 60 ohm common load resistor in enf_s2d to keep Vbc in
budget. The same bench then read 1.27 V at tt and the sign-off run 1.374 V at
ss_cold (doc/levels.md). The vb_gm string has the same kind of load lag and
is listed in signoff/pending.
