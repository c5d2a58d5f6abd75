# Sign-off run time against 4fd818e, and the output stage's own 2 fout

## 1. Run time of 4fd818e on this machine

`make signoff` on a clean clone of 4fd818e, 2026-12-24, an 8-core AMD EPYC
machine (no SMT), nothing else running except a few single-process block
decks of section 3: 21.6 min of wall time, SIGNOFF PASS on all three
configurations, 120.7 CPU-minutes of ngspice (benches/cpu_table.py). The
same tree read 275.5 on the machine of the previous closing run. The parts:

| part | runs | CPU min |
|---|---|---|
| agree | 6 | 29.9 |
| startup | 24 | 26.1 |
| spurs | 22 | 21.2 |
| stress | 9 | 9.9 |
| third_mode | 6 | 5.5 |
| enable | 6 | 5.0 |
| neighbours | 1 | 4.1 |
| model, and fault q_tail | 1 + 1 | 3.7 + 3.4 |
| function, and fault lo_swap | 3 + 1 | 2.8 + 1.1 |
| ripple | 3 | 2.7 |
| mode_switch | 3 | 2.1 |
| standby | 6 | 1.1 |
| enf_ppf, enf_gilbert | 9 | 2.0 |

The budget, 0.60 of it, is 72.4 CPU-minutes on this machine.

One agree run took about 300 s: four loop runs of 32 ns (about 50 s each),
the whole circuit (57 s), the front-end run (22 s), the trim search (5 s).

## 2. Levers measured

The levers were measured without new simulation where the waveforms of the
4fd818e run allow it: a replay script (outside the project) reran the
agree bench's extraction and fit in Python and Icarus on that run's own
ngspice logs and tables, and a truncation of each run's waveform at an
earlier stop time gives exactly what a shorter run would have written.

| lever | effect on figures | CPU saved | kept |
|---|---|---|---|
| agree without the ripple loop run | the model's fin/3 and third_delta_db equal to every printed digit at all six samples (the supply terms act only with ripple on VCC) | 50 s a run, 5.0 min in all | yes |
| agree's fit on the nominal loop run alone | third_delta_db moved by up to 2.5 dB (ff_hot sample 1: 0.31 to 2.77 dB) | 150 s a run | no |
| agree's fit on the nominal run and one raised run | up to 1.4 dB (ss_cold sample 2 with loop_i: 1.68 to 3.08 dB, over the row) | 100 s a run | no |
| agree's loop runs with a 16 or 24-period window | third_delta_db moved by up to 0.77 dB (tt sample 1: 0.53 to 0.95 dB) | about a third of each loop run | no |
| spurs runs with a 16-period window (22 to 27 ns in place of 32 to 40) | fin/3, fin, image and pout within 0.18 dB at all 22 runs; ratio errors up to 6.1e-4 % against 3.6e-4 %; FFT floor up to 10 dB higher, still 55 dB or more under each tone | about a third of each transient | not yet applied |
| power-ups with a 16-period window from 68 ns (79 ns at 4.5 GHz, 74 at 9.2) | startup ratio errors at most 0.0010 % over the 24 runs (0.00067 % before), lock times equal | 12 to 21 % of each startup run | not yet applied |
| 16 steps an input period in power-ups | ratio error 0.0037 % at tt, low4.5_i0q7 (0.0004 % at 24 steps) | 26 % | no |
| abstol 1e-8, vntol 1e-4 | startup at tt, low4.5_i0q7: 9 % fewer iterations, ratio equal within 5e-6 %, lock one LO period later | 9 % | not yet applied |
| bypass=1 | no change in iterations | none | no |

A profile of a short whole-circuit power-up (perf) gave 30 % of the time in
the PSP MOS model, 5 % in the kit's resistor model and 39 % in ngspice
itself, so the lv switches and hv sinks, not the HBTs, cost most per step.

The windows and tolerances above, together about 20 CPU-minutes, are not
enough for 72.4: the estimate after them is about 100. The cut stays open in
signoff/pending.

## 3. The output stage's own 2 fout

blk_outbuf (symmetric drive of 0.1 V a side at the follower bases, 189 mV pk
at the stage's inputs, 6.13 GHz) reads -24.4 dBc at tt, -23.7 at ss_cold and
-25.0 at ff_hot. The loop's clock lines carry 122 to 145 mV pk at 9.2 GHz
and up to 240 mV pk at 4.5 GHz (spurs, 4fd818e run). The tone grows about
with the square of the drive: -28.6 dBc at 127 mV, -32.2 dBc at 95 mV (tt).

Variants of the deck, each on the schematic (decks outside the project,
phasor of the 2 fout tone at RFOUT against the fundamental, tt, 189 mV):

| change | 2 fout | phasor (1e-3) |
|---|---|---|
| none | -24.4 dBc | 58.6 - 13.8j |
| 50 fF more on the tail | -22.5 | 71.0 - 23.5j |
| 50 fF more on er | -22.2 | 77.3 - 6.6j |
| 50 fF more on ed, cdum or RFOUT | -24.4 to -24.5 | within 6 of none |
| ideal 5 mA tail | -27.5 | 38.3 - 17.5j |
| sink gate held by an ideal source | -25.7 (with 0.5 mA bleeds) | |
| no idle pair and neutralisers | -25.7 | 49.6 - 15.2j |
| 0.5 mA bleed from er and ed | -27.9 | 38.7 - 11.7j |
| 1 mA bleeds | -29.0 | 34.2 - 9.4j |
| 0.5 mA bleeds and ideal tail | -32.4 (tt), -32.9 (ss_cold), -32.5 (ff_hot) | 18.6 - 15.0j |
| split tail, 20 ohm, 0.5 mA bleeds | -30.1 / -29.5 / -30.6, pout 1.0 dB lower | |
| split tail, 40 ohm, 0.5 mA bleeds | -33.1 / -32.7 / -33.4, pout 2.5 dB lower | |
| capacitor tail to RFOUT, 300 fF | -29.1 | 23.6 + 26.0j |

So the tone comes from the cascode emitters' swing (the cascode turns off
each half period, and the log of its Vbe puts 2 fout on er) and from the
tail sink's drain capacitance, which the tail's 2 fout swing (25 mV at
189 mV drive) charges. Keeping the cascodes on with a bleed and taking the
capacitance off the tail reach -32 dBc, but a bleed costs supply (1 mA for
0.5 mA a side, 33.7 of the plan's 34 mA) and no sink with less drain
capacitance at the same current density fits the tail's 0.48 V at 2.7 V,
ss_cold. Degeneration costs output power that the -17 dBm row (1.5 dB of
margin) does not have. No change is made to spice/enf_outbuf.spice yet;
the row stays open in signoff/pending.
