# Mixer sinks ran 15-25 % low with 9.4 um fingers

Same cause as hv-sink-finger-width.md (finger width against the 3 um vbn
reference). In the mixer: tail sinks drawn w=75u ng=8 and EF sinks w=60u ng=6 gave
idd 8.0 mA at tt and 6.8 mA at ss_cold for 9 mA in blk_mixer; the mirror alone
(DC sweep, Vds 1.0 V) read 1.86 / 2.13 / 2.28 mA at -40 / 27 / 85 C for 2.5 mA.

Fix: enf_gilbert and enf_mixload sinks use 3 um fingers (w=75u ng=25, w=60u ng=20),
as do the bench's load sinks. blk_mixer idd is now 9.2 / 8.8 / 9.5 mA
(tt / ss_cold / ff_hot, schematic).
