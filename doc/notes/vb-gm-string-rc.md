# vb_gm string too slow at power-up

The vb_gm string (2.25 kohm from VCC, a 0.5 mA sink) charges its own 0.79 pF
decoupling cap and, through the 3.3 kohm base resistors, the four 0.5 pF
coupling caps at the gm bases: about 3 pF in all. Its time constant was
6.5 ns (AC impedance of the node in the whole circuit at its operating point,
tt), over the 2 ns that every bias and decoupling RC must meet so that the
50 ns supply ramp stays quasi-static.

Fix: the string runs at 2 mA (hv NMOS sink 20 x IBIAS) through 570 ohm. The
drop stays 1.09 V, as before, and the time constant is 1.62 ns at tt (same
AC measurement). Supply current rises by 1.4 mA (27.8 mA at 3.0 V, tt, from
the operating point). Stress at 3.3 V after the change, schematic
(`signoff sim signoff/ennfrac.toml stress --corner tt,ss_cold,ff_hot --at vdd=3.3`):
largest Vce 1.265 V (tt), 1.375 V (ss_cold), 1.161 V (ff_hot), each at the
input pair as before; lv terminal voltage 1.177, 1.061 and 1.293 V.

With the gm devices as eight Nx=1 instances each, the same AC measurement
gives 1.52 ns at tt (schematic).
