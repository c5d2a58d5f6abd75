# RF at the gm bases too small to clock the divider

Seen (whole circuit, schematic, tt, AC at 6 GHz, 0.4 V source EMF): 0.117 V
differential at the gm bases, 0.075 V in transient. The mixer output then
stayed under the divider's sensitivity.

Cause: the island bias resistors (300 ohm) loaded the filter input, and each
1.5 pF output coupling cap put its bottom plate (about 150 fF) and the gm base
on the filter node, about 170 fF against a branch C of about 137 fF.

Fix: output coupling 0.5 pF with the gm bases biased through 3.3 kohm (1.65 ns),
island bias 620 ohm (1.7 ns), the input pair's tail at 2.5 mA with vb_in at
VCC - 0.6 V, and 20 ohm gm degeneration. AC at the gm bases rose to 0.165 V.
