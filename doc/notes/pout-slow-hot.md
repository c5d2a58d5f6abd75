# Output power under -17 dBm at slow process, 2.7 V, 85 C

Seen: the spurs bench at 9.2 GHz, high range, with the ss_cold corner moved
to 85 C (ss MOS, wcs HBT, rppd and cap_cmim, 2.7 V, vlogic 1.08 V), read
-17.73 dBm into 50 ohm against the specification's -17 dBm. The extracted
core (enf_ppf, enf_gilbert) was simulated with the other blocks as schematics,
and the trim search chose code 1/4 as at ss_cold. The same circuit read
-14.77 dBm at -40 C and -16.30 dBm at tt moved to 85 C. Division and every
spur held (fin/3 -38.5, fin -32.7, 4/3 fin -27.7 dBc). No row ran this corner,
because the locked corners pair slow process with -40 C only, and
doc/crossings.md took output power at slow and hot from blk_outbuf alone on
a fixed 0.2 V pk drive.

Run: `signoff sim signoff/ennfrac.toml spurs --corner ss_cold --at temp=85
--at point=high9.2 --at pin_dbm=-4 --samples 0`, and the same with `--corner`
tt, ss_cold and ff_hot at the sign-off temperatures, at bb644e7 (before) and
on copies of it with the resistor changed in the schematic and the layout
script (trials); the chosen circuit is 67f7b7e.

## 1. Cause

The clock lines' fundamental (the spurs bench's clock_a_mv) fell from 145 mV
pk at -40 C to 97.6 mV pk at 85 C, at ss and 2.7 V (3.5 dB), and RFOUT lost
3.0 dB. The gm pair's emitter resistance re at 1.25 mA grows from 16 ohm at
-40 C to 25 ohm at 85 C, so with 20 ohm of degeneration the pair's gain
falls by 1.9 dB (hand arithmetic). The rest of the clock's loss is taken to
come round the loop of mixer, mixer load and divider, since the latches'
clock pairs and the quads switch less fully on a smaller drive when kT/q is
larger. The LO amplitude was not probed in these runs.

The extracted Gilbert cells cost 1.0 dB of this at 85 C. With the cell's
schematic in place of its layout (the enf_gilbert entry taken out of a copy
of benches/whole.toml) the same run read -16.70 dBm, and at -40 C the
difference was only 0.37 dB (-14.40 against -14.77 dBm).

## 2. Fix

The degeneration resistors xre1 and xre2 of enf_gilbert went from 20 ohm
(rppd w=10 l=0.5) to 6.7 ohm (w=30 l=0.5). The layout keeps each resistor's
outer end under the emitter drop and extends it toward the tail sink. The
pair's gain at 85 C then rises by about 3 dB, and the output swing stays
bounded by the 2.5 mA tail, so the quads' Vce and Vbc limits are unchanged.

Each attempt below is one spurs run at slow, 2.7 V, 85 C and 9.2 GHz.

| degeneration | cell | pout dBm | clock mV pk |
|---|---|---|---|
| 20 ohm (before) | extracted | -17.73 | 97.6 |
| 13.3 ohm (w=15) | extracted | -16.98 | 109.5 |
| 10 ohm (w=20) | extracted | -16.61 | 116.3 |
| 6.7 ohm (w=30), chosen | extracted | -16.25 | 123.8 |
| 5 ohm (w=40) | extracted | -16.07 | 127.8 |
| 20 / 13.3 / 10 ohm | schematic | -16.70 / -16.07 / -15.77 | 114 / 127 / 135 |

The 5 ohm trial gained only 0.18 dB more. The 6.7 ohm resistor left the
9.2 GHz figures at the sign-off corners as listed below (before / after,
extracted core, samples 0).

| corner | pout dBm | 4/3 fin dBc | fin/3 dBc | fin dBc | clock mV pk |
|---|---|---|---|---|---|
| tt | -14.83 / -14.08 | -33.09 / -31.86 | -40.58 / -40.66 | -41.42 / -41.92 | 137 / 174 |
| ss_cold | -14.77 / -14.21 | -30.96 / -28.02 | -37.85 / -37.92 | -39.28 / -38.84 | 145 / 187 |
| ff_hot | -15.50 / -14.51 | -34.66 / -50.80 | -44.57 / -44.72 | -42.01 / -43.95 | 123 / 153 |

The larger clock moves the 4/3 fin tone, because that tone is the clock
lines' own 2 fout cancelled by the output stage's (doc/notes/outbuf-own-2fout.md).
At ss_cold and 6.5 GHz, high range, which is the image row's worst point, it
read -23.77 dBc against -25.16. The six mismatch samples at tt and 9.2 GHz
read worst 4/3 fin -28.49 dBc (was -30.15), fin/3 -29.11 (was -27.53) and
fin -33.58 (was -31.04). The 10 ohm trial read -27.06, -28.57 and -33.02 dBc
on the same samples, so the chosen value is better on all three. blk_outbuf
drives the output stage from its own sources, so the stage's own 2 fout in
signoff/pending is unchanged.

`make mismatch` (30 samples, tt, 9.2 GHz) on the new circuit (67f7b7e)
read the 4/3 fin tone at -27.10 dBc worst and -30.96 median, against -26.12
and -32.39 at f1433f9 with 20 ohm. fin/3 read -26.55 worst (was -24.42), fin
-30.18 (was -30.19), and pout -14.80 dBm worst (was -15.77).

A full `signoff run signoff/ennfrac.toml` on 67f7b7e passed every row. Its
agree row read 2.86 dB at ss_cold, sample 2, against 1.75 dB with 20 ohm and
a limit of 3 dB. In that sample the trim search chose code 1/4 where it had
chosen 1/3, and the model's loop runs then read fin/3 at -29.30 dBc against
-30.81, while the whole circuit read -32.19 against -32.59 dBc. The gap is
between the model's loop runs and the whole circuit, not in the fit, which
follows its loop runs within 0.1 dB. 10 ohm read 3.04 dB on the same sample
and 8 ohm 2.83 dB (agree at ss_cold, both samples, on trial copies of
bb644e7), and 20 ohm 1.75 dB in the same bench at bb644e7.

The other hot crossings at 2.7 V read more on the new circuit (spurs,
9.2 GHz): -15.70 dBm at tt and -15.51 dBm at ff with bcs passives, so slow
and hot stays the worst corner for output power. The row pout_ss_hot of
signoff/ennfrac.toml holds it.
