# Gilbert gm pair over the +0.3 V Vbc budget (unmet)

Cause: Vbc(gm) = vb_gm + RF crest - (LO high - Vbe(quad) - LO-crossing dip). With
vb_gm = VCC - 1.1 V and LO high = VCC - 0.35 V (0.75 V apart), 0.15 V peak at the
base, Vbe 0.9-1.0 V and a 0.12 V dip, blk_mixer reads 0.41 / 0.47 / 0.35 V
(tt / ss_cold / ff_hot, 6.0 GHz); 0.29 / 0.35 / 0.23 V with the LO static. The pair's
Vce stays >= 0.48 V, so the 0.4 V Vce figure alone does not show it: a Vbc of 0.3 V
needs Vce >= Vbe - 0.3 V, about 0.7 V cold.

Not fixed inside enf_gilbert: lowering the bases needs a DC current through the
1.2 kohm bias resistors, drawn from vb_gm, a 2 kohm level shared by both cells.
Trial in blk_mixer with vb_gm = VCC - 1.27 V: Vbc max 0.23 / 0.29 V (tt / ss_cold),
gm Vce >= 0.66 V, but the tail sink Vds falls to 0.46 V at ss_cold (tail current
about 9 % under its value at 1 V; idd 8.70 against 8.86 mA). Open: a lower vb_gm
(about VCC - 1.27 V) in enf_bias, accepting that sink headroom, or a higher LO.

Change after this run: vb_gm moved to VCC - 1.2 V in enf_bias (the gm bases
are now biased through 3.3 kohm from 0.5 pF coupling caps, see
weak-rf-drive.md). The Vbc figure is not re-measured in blk_mixer yet; the
stress bench reports the largest Vce of every npn13G2, not its Vbc.
