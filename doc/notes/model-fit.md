# Fitting the real-number model to its block runs

The first fit of model/enf_model.sv moved every parameter at once, against
every tone of the clock lines and of RFOUT in the three loop runs, and ended in
a poor minimum: an RMS misfit of 0.32 to 0.44, the clock-line fin/3 10 dB off
and the output pole at 220 GHz or 3.7 GHz (model bench and agree bench at tt,
high9.2, schematic loop decks). Four causes were found and mended.

1. The LO's own fundamental is no measure of where the quads switch. Its
   edges are not symmetric, so its fundamental sits 8 to 10 degrees from the
   phase that its zero crossings give. The quads switch at the crossings
   (the LO swing is eight times 2Vt), so every tone is now referred to the
   phase of the square wave whose edges are the LO's crossings
   (model_blocks.edge_phasor), in the loop runs and in the model alike.
2. The gm delays only move the loop's LO phase against the RF and none of the
   tones referred to the LO. They are set first from that phase, and the
   gains from the carrier, before the fit starts.
3. Both feedthroughs are linear in the clock-line fin/3 and fin, so they are
   solved for directly from four extra model runs before the fit.
4. The output buffer does not act on the clock lines, so it is fitted after
   them, on its own tones. A hard limiter with the DC transfer's linear range
   (44 mV) turned the clock-line fin/3 over at the output, where the loop run
   passes it with its phase kept: at 6 GHz the buffer is far softer than at
   DC. Its swing and linear range are now fitted too, starting from the
   nominal loop run's output carrier and half its clock-line swing, and its
   tones are weighed against the carrier, a tone more than 50 dB under it
   counting a tenth, since there it moves by several dB from one loop run to
   the next. The DC sweep of enf_outbuf alone that first gave the limiter was
   dropped, since its operating point did not converge at ff_hot (make sweep,
   first run) and the fit moved the limiter anyway.

After the changes the clock-line tones of the three loop runs are met within
about 1 dB (RMS misfit 0.05 to 0.08) and the output's fin/3 within 1 to 2 dB.

A bench failure met on the way: the front-end run (enf_s2d and enf_ppf into
the mixer) found no operating point with enf_mixload in place, at tt on
mismatch sample 1, although the whole circuit converges (the trouble sat at
enf_s2d's input pair). The run now loads the filter with both Gilbert cells
alone, their collectors at VCC and their quads held balanced, which
converges; the mixer load does not reach the filter's output, so the bases'
figures do not depend on it beyond the gm pairs' own load.
