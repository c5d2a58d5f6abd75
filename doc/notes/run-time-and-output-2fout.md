# Sign-off run time against 4fd818e, and the output stage's own 2 fout

## 1. Run time of 4fd818e on this machine

`make signoff` on a clean clone of 4fd818e, 2026-12-24, an 8-core AMD EPYC
machine (no SMT), nothing else running except a few single-process block
decks of section 4: 21.6 min of wall time, SIGNOFF PASS on all three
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

Each lever was then run on one bench at one corner with `signoff sim` and
compared with the 4fd818e run by ngspice's own count of Newton iterations,
which, unlike CPU seconds, does not depend on how loaded the machine is (with
six to fourteen processes on the 8 cores a run's CPU time per iteration moved
by up to a third).

| lever | effect on figures | iterations | kept |
|---|---|---|---|
| agree without the ripple loop run | the model's fin/3 and third_delta_db equal to every printed digit at all six samples (the supply terms act only with ripple on VCC) | 36 000 of 210 000 a sample | yes |
| spectra read 16 fin/3 periods, not 48 (spurs, third_mode, neighbours, agree's whole-circuit run: 22 ns at 9.2 GHz, 27 at 4.5, 24 at 6.5, in place of 32 to 40) | on the waveforms of all 22 spurs, 6 third_mode, 4 neighbours and 6 agree runs: every tone and pout within 0.18 dB, ratio errors at most 9.1e-4 % (at most 3.6e-4 % before), FFT floors up to 10 dB higher and still 55 dB or more under each tone | spurs at tt, 9.2 GHz: 38 842 to 26 824 | yes |
| power-ups read 16 periods from 68 ns (startup 79 ns at 4.5 GHz and 74 at 9.2, function 76 ns, in place of 100, 84 and 92) | startup ratio errors at most 0.0010 % over the 24 runs (0.00067 % before), lock times equal; function at tt 0.0014 % (0.00029 % before), idd 32.68 mA (32.71) | startup at tt, low4.5_i0q7: 41 250 to 27 040 with the tolerances below | yes |
| stress to 70 ns, not 80 | on the 9 stress runs' waveforms every largest Vce, Vbc and lv voltage within 0.3 mV (each falls at the ramp's end, 50 ns); the least Vce after 60 ns within 0.9 mV | stress at tt, 3.3 V: 42 491 to 30 791 with the tolerances | yes |
| abstol 1e-7 and vntol 1e-4 in every transient but standby's | spurs at tt, 9.2 GHz: every tone within 0.01 dB; the agree loop runs rerun at all six samples: model fin/3 within 0.035 dB; the other benches at tt within their printed digits (table below) | 13 % (abstol 1e-8) and 17 % (1e-7) on that spurs run; 9 % on the loop runs | yes |
| abstol 1e-6 | spurs at tt, 9.2 GHz: image moved 0.40 dB, fin/3 0.16 dB | 20 % | no |
| reltol 2e-3 | no figure moved by 0.01 dB | 2.5 % | no (too little) |
| enable reads 16 or 24 periods | ratio error at ss_cold 0.0048 % (16) and 0.0044 % (24) against 0.0026 %: the window opens 48 ns after the step, while vb_gm still settles | 15 to 26 % of each enable run | no |
| a power-up window opened at 62 or 58 ns, not 68 | startup ratio errors up to 0.0022 % (62 ns) and 0.0104 % (58 ns), over the 0.01 % row, against 0.0010 %: the delays still settle after lock | 8 to 14 % | no |
| 8 or 10 ns of settling from the operating point, not 16 | spurs fin/3 moved by up to 1.48 dB (8 ns) and 0.85 dB (10 ns) | a third of each spectrum | no |
| the agree loop runs with 10 or 12 ns of settling | model fin/3 moved by up to 1.9 dB | 19 % of each loop run | no |
| the operating point held balanced (LO I and LO Q shorted by a switch that opens 10 ps into the run) | the slow drift after the start is the same as from the one-sided point: fin/3 -41.64 dB 4 ns in, -40.56 dB at 16 ns, -40.49 dB at 24 ns, against -41.62, -40.58 and -40.51 | none, since the settling stays | no |
| agree's fit on the nominal loop run alone | third_delta_db moved by up to 2.5 dB (ff_hot sample 1: 0.31 to 2.77 dB) | 150 s a run | no |
| agree's fit on the nominal run and one raised run | up to 1.4 dB (ss_cold sample 2 with loop_i: 1.68 to 3.08 dB, over the row) | 100 s a run | no |
| agree's loop runs with a 16 or 24-period window | third_delta_db moved by up to 0.77 dB (tt sample 1: 0.53 to 0.95 dB) | about a third of each loop run | no |
| 16 steps an input period in power-ups | ratio error 0.0037 % at tt, low4.5_i0q7 (0.0004 % at 24 steps) | 26 % | no |
| bypass=1 | no change in iterations | none | no |

The figures of the benches rerun at one corner with every kept lever, against
the 4fd818e run (schematic leaves, extracted enf_ppf and enf_gilbert):

| bench, corner, condition | 4fd818e | with the cuts | iterations |
|---|---|---|---|
| spurs, tt, high9.2 | fin/3 -40.53, fin -41.39, image -33.10 dBc, pout -14.83 dBm | -40.57, -41.42, -33.09, -14.83 | 0.69 of 4fd818e's (window alone) |
| spurs, tt, high9.2, samples 1 to 6 | image worst -30.16 dBc (sample 4) | -30.16 | |
| startup, tt, low4.5_i0q7 | 1.95e-4 %, lock 38.39 ns | 6.1e-4 %, 38.39 ns | 0.66 |
| stress, tt, 3.3 V (6.0 GHz; high9.2_i0q0; +2 dBm) | Vce 1.2727, 1.2756, 1.2793 V | 1.2727, 1.2758, 1.2794 V | 0.72 |
| enable, tt, high9.2_i7q7 | 8.9e-4 %, Vce 1.173 V | 9.0e-4 %, 1.173 V | 0.85 |
| third_mode, tt, high9.2 | 2/3 fin -25.92 dBc, pout -13.97 dBm | -25.92, -13.98 | 0.63 |
| neighbours, ss_cold, high9.2 | image_max -27.48 dBc | -27.46 | |
| ripple, tt | sideband -44.450 dBc | -44.449 | |
| model, tt, high9.2 | image -33.588, fin/3 -40.037 dBc | -33.591, -40.038 | |
| agree, tt, samples 1 and 2 | 0.525, 0.368 dB | 0.541, 0.414 dB | 0.70 |
| standby, tt, RATIO 1 | (defaults kept) | 3.62 uA | |

From the iteration counts of these runs, the whole sign-off of the cut tree is
estimated at about 83 CPU-minutes on this machine, 0.69 of 4fd818e's, with
mode_switch's second edge (a third window) adding about a minute. The rest is
spent where no lever measured here holds the figures: the 24 power-ups of the
startup row, whose window must open 18 ns after the ramp, the six agree
samples' three loop runs, whose fit needs 48 periods after 16 ns of settling,
and the 16 ns of settling in front of every spectrum. The measured total of
the closing run is in section 3.

## 3. The closing run, measured three ways

The closing CI run (`.ci/run` on a clean clone of 5a11909, HOME empty, this
machine, 17.9 min of wall time, exit 0, SIGNOFF PASS on all three
configurations) took 99.2 CPU-minutes of ngspice for the sign-off, and 0.6
more for the first `make`. Three comparisons with 4fd818e follow.

- Full runs, one after the other: 120.7 against 99.2, 0.82. The machine was
  not equally fast in both runs: the standby runs, whose decks did not change,
  took 1.27 s per thousand Newton iterations in the first and 1.48 s in the
  second, and most unchanged ratios moved by a similar amount.
- Side by side: both trees' `make signoff` at the same time, each pinned to
  four of the eight cores (taskset). The older tree there already had the
  agree bench without its ripple loop run (4b034b7's benches on 4fd818e's
  circuit): 129.1 against 99.1 CPU-minutes, 0.77. 4fd818e's six ripple loop
  runs held 228 946 Newton iterations, 5.8 CPU-minutes at that run's agree
  rate of 1.51 s per thousand, so 4fd818e itself comes to about 134.9, and the
  ratio to about 0.73.
- Newton iterations, which do not depend on the machine's speed: 5 809 236 in
  the 4fd818e run against 4 182 163, 0.72. By part: spurs 0.60, neighbours
  0.61, third_mode 0.64, function 0.68, startup 0.70, agree 0.70, stress
  0.73, enable 0.84, ripple 0.88, model 0.92, mode_switch 1.27 (its third
  window).

So the cuts reach about 0.73 of 4fd818e's ngspice time, not 0.60, and
budget-cpu-0.60 stays in signoff/pending with that figure. All that `make
test` ran took 113.8 CPU-minutes, so the estimate for two cores of this
machine is 64.2 minutes (99.2 / 2 + 14.6); cpu_table printed 63.9, having
counted the first `make`'s 0.6 CPU-minutes, which ran outside `make test`,
as part of it. `.ci/run` on a clean clone of 2d56ad6, whose benches are the
same, read 110.1 CPU-minutes of ngspice and an estimate of 71.3 minutes
(19.9 min of wall time, SIGNOFF PASS on all three): the same work costs about
a tenth more or less from one run to the next on this machine, which is why
the comparisons above lean on the side-by-side run and the iteration count. The machine of the eaf86cc run read 2.28 times
this machine's CPU time for the same tree, which would put the two-core
estimate there near 146 minutes, over CI's 120.

Every row's worst in the 4fd818e run and in the closing run follows
(`benches/worst_table.py` on both runs' report.json). Every dB figure is
within 0.08 dB, every voltage within 0.3 mV, the supply current within
0.03 mA. The ratio errors of the runs with the shorter window read higher
(function 0.0018 % against 0.00034 %, startup 0.0010 % against 0.00067 %),
since a 16-period window resolves the ratio three times more coarsely; each
of them stays at least five times under its 0.01 % limit, and a slipped
cycle still reads 3 % or more. The enable and mode_switch windows did not
change, and their rows read as before.

| row | limit | 4fd818e | 5a11909 | change | unit |
|---|---|---|---|---|---|
| function_tt | at most 0.01 | 0.00028935 | 0.0014112 | +0.001122 | % |
| function | at most 0.01 | 0.00034218 | 0.0017531 | +0.001411 | % |
| idd | at most 40 | 32.709 | 32.679 | -0.02951 | mA |
| division | at most 0.01 | 0.00025254 | 0.00046084 | +0.0002083 | % |
| third | at most -20 | -37.77 | -37.85 | -0.0792 | dBc |
| fin | at most -20 | -39.224 | -39.288 | -0.0637 | dBc |
| image | at most -10 | -25.136 | -25.166 | -0.0294 | dBc |
| pout | at least -17 | -15.494 | -15.497 | -0.003 | dBm |
| ripple | at most -35 | -43.4 | -43.393 | +0.0067 | dBc |
| agree | at most 3 | 1.6753 | 1.7517 | +0.07643 | dB |
| startup | at most 0.01 | 0.00066756 | 0.00099605 | +0.0003285 | % |
| stress | at most 1.5 | 1.3806 | 1.3805 | -6e-05 | V |
| division_mismatch | at most 0.01 | 0.00036017 | 0.00058189 | +0.0002217 | % |
| third_mismatch | at most -20 | -27.529 | -27.529 | -0.0007 | dBc |
| fin_mismatch | at most -20 | -31.087 | -31.043 | +0.0437 | dBc |
| image_mismatch | at most -10 | -30.164 | -30.145 | +0.0191 | dBc |
| third_stretch | (stretch, not itemised) | -40.535 | -40.576 | -0.0417 |  |
| fin_stretch | (stretch, not itemised) | -41.385 | -41.416 | -0.0313 |  |
| image_stretch | (stretch, not itemised) | -26.271 | -26.273 | -0.0014 |  |
| lv_stress_tt | at most 1.2 | 1.1775 | 1.1774 | -9e-05 | V |
| lv_stress_ss_cold | at most 1.08 | 1.0615 | 1.0614 | -0.00012 | V |
| lv_stress_ff_hot | at most 1.32 | 1.2928 | 1.2927 | -5e-05 | V |
| bias_loop_peaking | at most 2.3 | 0 | 0 | +0 | dB |
| range_trim | at most 0.25 | 0.1826 | 0.1826 | +0 |  |
| image_neighbours | at most -10 | -27.485 | -27.463 | +0.0217 | dBc |
| image_mismatch_margin | at most -25 | -30.164 | -30.145 | +0.0191 | dBc |
| stress_high9.2 | at most 1.5 | 1.3829 | 1.3828 | -7e-05 | V |
| lv_stress_high9.2_tt | at most 1.2 | 1.1784 | 1.1782 | -0.00021 | V |
| lv_stress_high9.2_ss_cold | at most 1.08 | 1.0621 | 1.0618 | -0.00029 | V |
| lv_stress_high9.2_ff_hot | at most 1.32 | 1.2938 | 1.2936 | -0.00016 | V |
| model_image | at most -10 | -33.588 | -33.59 | -0.0028 | dBc |
| window_low_low4.5 | at most 0.01 | 5.4651e-05 | 6.4946e-05 | +1.03e-05 | % |
| window_low_high9.2 | at most 0.01 | 0.00015788 | 0.0002275 | +6.962e-05 | % |
| window_high_low4.5 | at most 0.01 | 7.3014e-05 | 0.00014336 | +7.034e-05 | % |
| window_high_high9.2 | at most 0.01 | 0.00031391 | 0.00052089 | +0.000207 | % |
| stress_overdrive | at most 1.5 | 1.388 | 1.3879 | -0.00012 | V |
| stress_overdrive_lv_tt | at most 1.2 | 1.178 | 1.1779 | -0.00012 | V |
| stress_overdrive_lv_ss_cold | at most 1.08 | 1.0618 | 1.0617 | -0.00011 | V |
| stress_overdrive_lv_ff_hot | at most 1.32 | 1.2933 | 1.2933 | -7e-05 | V |
| idd_standby | at most 10 | 4.1126 | 4.1126 | +0 | uA |
| standby_vbn | at most 25 | 0.0017852 | 0.0017852 | +0 | mV |
| enable | at most 0.01 | 0.0025835 | 0.0024628 | -0.0001207 | % |
| enable_lock | at most 60 | 35.523 | 35.523 | +0 | ns |
| enable_stress | at most 1.5 | 1.2642 | 1.2641 | -9e-05 | V |
| enable_lv_tt | at most 1.2 | 1.1841 | 1.1841 | +0 | V |
| enable_lv_ss_cold | at most 1.08 | 1.0682 | 1.0682 | +0 | V |
| enable_lv_ff_hot | at most 1.32 | 1.2991 | 1.2991 | +0 | V |
| ratio_third | at most 0.01 | 0.00024044 | 0.00032917 | +8.872e-05 | % |
| pout_third | at least -17 | -14.501 | -14.501 | -0.0008 | dBm |
| second_third | at most -20 | -24.591 | -24.587 | +0.0041 | dBc |
| mode_switch | at most 0.01 | 0.0073461 | 0.0073476 | +1.52e-06 | % |

## 4. The output stage's own 2 fout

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

These first variants were made without regard to the whole circuit. The
cascode emitters' swing (the cascode turns off each half period, and the log
of its Vbe puts 2 fout on er) and the tail's 2 fout charge (25 mV of swing at
189 mV drive into the sink) carry the tone. Keeping the cascodes on with a
bleed and taking the tail's charge away reach -32 dBc, but a bleed on each
side costs 1 mA of the plan's 34 mA and degeneration costs output power that
the -17 dBm row (1.5 dB of margin) does not have. The second and third
circuits, which keep both, and what they did to the whole circuit's image
are in doc/notes/outbuf-own-2fout.md.
