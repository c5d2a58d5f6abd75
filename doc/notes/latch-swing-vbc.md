# CML latch swing set by Vbc, Vce and low-frequency toggling

Seen (blk_divider, schematic): with R_L = 108 ohm (swing about 0.30 V with
edge overshoot) vbc_max_v = 0.301 at tt, over the +0.3 V budget before wcs
rppd adds 10 %. With R_L = 98 ohm, vce_min_v = 0.395 at ff_hot.
With R_L = 80 ohm (0.2 V) the 3 GHz sine clock at ff_hot gave fout = 3 GHz
(ratio error 100 %): each slow clock crossing let the loop toggle twice
(self-oscillation 20.5 GHz there).

Cause: in a CML latch a track or hold device whose base is high sits on the
low collector: Vbc = swing, Vce = Vbe - swing, smallest hot (Vbe ~0.72 V).
Too small a swing lowers the hold pair's regeneration during the clock
crossing, so a slow sine clock double-toggles.

Fix: R_L = 93 ohm (0.23 V static), R_cm = 146 ohm (LO high VCC - 0.35 V);
LO low is VCC - 0.58 V, not VCC - 0.71 V. Open: vce_min_v about 0.39 V at
ff_hot on the track/hold devices, 0.01 V under the 0.4 V budget.

Second failure, same mechanism: with hold pair Nx=2 (R_L = 93 ohm), a
0.15 V pk differential sine clock at 3 GHz, ff_hot, gave fout = fclk
(exploration deck from the blk_divider run.sp; tt and ss_cold divided).
Fix: hold pair Nx=3 (more regeneration through the slow crossing); then
3 GHz at 0.15 V pk divides at ff_hot, and ss_cold still divides to 20 GHz
at 0.2 V pk. Still open: 2 GHz at 0.15 V pk, ff_hot, fails (below the
3 GHz lowest clock).
