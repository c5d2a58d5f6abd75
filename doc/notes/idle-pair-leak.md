# Idle selector pair leaked its input into RFOUT

Seen: the closing CI run of 79e71dd (`.ci/run` on a clean clone, extracted
core) failed the agree row: 3.04 dB at ss_cold, 9.2 GHz, sample 2 (limit
3 dB; 1.45 dB at worst before the selector was added). The model bench's
own loop run read fin/3 at -32.07 dBc at RFOUT and -28.91 dBc on the clock
lines, while the model, which passes the clock lines' tone through the
output stage, read -29.71 dBc. At tt, 9.2 GHz, nominal, the spurs bench's
fin/3 moved from -42.26 dBc (7bc1fa1, before the selector) to -51.36 dBc,
and its 4/3 fin from -47.32 to -44.24 dBc.

Cause: in the 2/3 mode the idle LO I pair is off, but its base-collector
capacitance (Nx=4, about 20 fF a device) still drives LO I, which is at
fin/3, differentially into the cascode emitters er and ed: about 40 uA
against the 2.5 mA output amplitude, near -35 dBc, with a phase set by the
LO. It adds to the fin/3 tone that the clock lines carry, and the
real-number model has no such path. In the fin/3 mode the idle clock pair
does the same with the clock.

Fix (spice/enf_outbuf.spice): each selector base also drives the opposite
collector node through the base-collector junction of a matched Nx=4
device with base and emitter tied (xnpn, xnpp, xnsn, xnsp), so the leak
reaches er and ed in common mode only. Runs after the fix (extracted core):
spurs at tt, 9.2 GHz, nominal: fin/3 -41.66 dBc, fin -42.06 dBc, 4/3 fin
-41.39 dBc; agree at ss_cold, 9.2 GHz: 0.37 dB (sample 1) and 2.89 dB
(sample 2), met with 0.11 dB to spare. In sample 2 the loop run still reads
fin/3 2.4 dB lower at RFOUT than the model does from the same clock lines
(-30.32 against -27.87 dBc), so some direct path to RFOUT remains that the
model does not carry. The 2/3 fin tone of the fin/3 mode did not improve
(-24.73 against -25.66 dBc at ss_cold, 9.2 GHz), so it is not this leak but
LO I's own second harmonic. mode_switch at ss_cold reads 0.0064 % (0.0084 % in the closing CI run of 9df8a30, with the wire estimates of the mode-control nets added).

The standby bench failed in the same CI run at ff_hot, RATIO = 1: ngspice
stopped with too small a time step 18 ns after IBIAS fell, while the loop
still ran free at a 5 ns largest step. At 1 ns (and at 2 ns) the same deck
runs to its end; the bench now takes 1 ns, and ff_hot gives 4.11 uA at both
RATIO levels.

The stress bench's least Vce after the ramp (vce_min_v, printed, no row) is
now set by these junction devices, whose base is tied to the emitter, so
their Vce is their reverse Vcb (0.04 to 0.06 V at +2 dBm in the closing CI
run of bb859eb); the input pair's own least Vce there is 0.41 to 0.48 V.
