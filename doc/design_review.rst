.. ---------------------------------------------------------------------------
.. design_review.rst   Review findings of the plan and their coverage
.. ---------------------------------------------------------------------------

==============================
ennfrac design review findings
==============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases by hand arithmetic. A second review of the plan added
cases S1 to S3, a review of the first circuit added C1 to C6, and the review
of the second release's plan added M1 to M5, and a review of the 4/3 fin
tone under mismatch added D1 to D6. T1 to T7 are the run-time cuts
made against M4, each with the comparison that admitted it. A review of the
drawing and run-time plan added E1 to E5. Each row gives the failing case, its severity, the fix and the
test or run that covers it. Every run named here is a bench of
``signoff/ennfrac.toml`` or a pytest case of ``enfmeas``; a row that is not
covered yet says so and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - A fin/3 or fin tone on fout moves alternate zero crossings, so a ratio
       taken over an odd count of fout periods reads 0.08 % at -20 dBc in a
       10 ns window.
     - serious
     - Crossings are taken a whole number of fin/3 periods apart (2M fout and
       M fout/2 periods), which cancels the displacement exactly.
     - pytest ``test_spurs_at_minus_20_dbc_cancel_at_worst_phase`` (reads
       below 0.001 %), ``test_one_slipped_cycle_reads_at_least_one_percent``
       and ``test_odd_count_would_not_cancel`` in
       ``enfmeas/tests/test_ratio.py``.
   * - R2
     - The nominal core is symmetric, so fin/3 at typical is a numerical floor
       and a 3 dB agreement with the model is chance.
     - serious
     - Agreement on two fixed mismatch samples a corner, both tones at least
       20 dB above the printed FFT floor.
     - Row ``agree``: the agree bench (``benches/agree.py``) runs, for each
       corner and sample, the model's block runs with that sample's draws
       (``benches/mismatch.py``), the model in Icarus and the whole circuit
       at 9.2 GHz after trim, prints both fin/3 figures and both FFT floors,
       and fails when either tone stands less than 20 dB above its floor.
   * - R3
     - A range switch in series with the whole filter R cannot be sized:
       (Ron/R)(Cside/C) is at least 0.10 for any width.
     - serious
     - Superseded by S2: range by a switched resistor segment in parallel
       with a fixed one, the switch on the low-impedance side.
     - Trim AC search of each range at every corner (spurs and ripple
       benches), rows ``division`` and ``image`` at low6.5 and high6.5.
   * - R4
     - A 2 ns power-up lifts the input pair to 1.56-3.3 V Vce and floats the
       0.3 V filter island to 1.45-1.94 V.
     - serious
     - Every coupling and decoupling RC at most 2 ns, a 50 ns supply ramp in
       every power-up bench, and the largest lv terminal voltage judged. The
       vb_gm string (2.25 kohm) also charges the gm base caps, a 7 ns time
       constant with its load; the stress bench shows its effect (gm Vce
       1.09 V at the end of the ramp against 0.97 V settled).
     - Row ``stress`` (power-up included) and rows ``lv_stress_tt``,
       ``lv_stress_ss_cold``, ``lv_stress_ff_hot``.
   * - R5
     - The mixer-load followers reach 1.45-1.67 V Vce cold with the full
       shared-load swing.
     - serious
     - Follower collectors sit about 0.3 V below VCC through a decoupled
       rppd.
     - Row ``stress`` at every corner, 3.3 V.
   * - R6
     - An uncascoded output pair sees 2 Vbe + 0.1 V, 2.0 V cold.
     - serious
     - Cascode in ``enf_outbuf``.
     - Row ``stress``.
   * - R7
     - The gm pair saturates when the LO-crossing dip and the RF crest meet:
       Vce 0.14-0.23 V.
     - serious
     - vb_gm is VCC - 1.1 V, at least 0.75 V under the LO high level.
     - Vce table in ``doc/levels.md`` from the stress runs; row ``function``
       at every corner.
   * - R8
     - 100 uA charging several pF of sink gates takes 46-140 ns; a 100 pF
       output DC block moves edges inside the ratio window.
     - serious
     - The gate line is driven by an hv NMOS follower inside ``enf_bias``; a
       20 pF DC block; the ratio window opens after a printed settle test.
     - Rows ``function`` and ``startup`` (``lock_ns`` printed) and row
       ``bias_loop_peaking`` for the stability of the follower loop.
   * - R9
     - The CPU budget did not add up: 2-8 CPU-minutes a whole-circuit run,
       290-710 CPU-minutes in all.
     - serious
     - Budgets measured at the first landing; spurs starts from its operating
       point; mismatch samples 6.
     - CPU figures of each bench in the README's run table; the sign-off's
       total now follows M4.
   * - R10
     - The trim bank, shrunk by the off-state residue of each unit, cannot
       cover the RC spread at ff_hot.
     - minor
     - Bank spans -20 % to +28 % after residue.
     - The spurs bench prints the chosen code; the neighbours bench the image
       at each code moved by one step (row ``image_neighbours``). In the CI
       run at ef881e6 the search chose CQ = 0 at tt and ss_cold, the end of
       the Q bank. The Q branches now run at 4/3 of the I branches'
       impedance level, and both searches (``ppf_trim`` and the whole
       circuit's) choose CQ within 2 to 5 and CI within 2 to 7
       (``doc/notes/q-bank-centre.md``); rows ``range_trim`` and
       ``ppf_trim``.
   * - R11
     - lv switch overdrive is gone at the ss_cold RF crest, where the AC
       search cannot see it.
     - minor
     - Switches sized for Ron at the crest and a low island swing.
     - Row ``image_neighbours``: the neighbours bench at ss_cold, 9.2 GHz,
       the image with either code one step off the AC choice, at most
       -10 dBc.
   * - R12
     - The image rides into the divider clock and skews the LO quadrature,
       which can double the image.
     - minor
     - The image budget includes it; the model's block run is clocked from
       the mixer output.
     - Rows ``image`` and ``image_mismatch``. The model's divider is clocked
       from the model's own clock-line crossings (``model/enf_model.sv``),
       and its loop block runs clock ``enf_div2`` from the mixer load, so the
       image-to-duty path is in its parameters and its figures (agree bench,
       row ``model_image``).
   * - S1
     - RANGE drove the NMOS gates directly, so the planned range capacitor
       was on in the high range and off in the low range.
     - serious
     - Range moves to switched resistors (S2), on at RANGE = 1 in the high
       range, which is what the pin table says.
     - Own row ``range_trim`` (I/Q error after the trim search at every
       point and corner, which a reversed range switch cannot meet), rows
       ``division`` and ``image`` at low6.5 and high6.5, and the
       ``blk_frontend`` AC sweep of both ranges.
   * - S2
     - The filter's resistors were fixed although the filter's resistors
       must be switched per branch for range.
     - serious
     - Each branch holds a fixed rppd in parallel with a switched rppd
       segment and its lv NMOS, on at RANGE = 1.
     - Own row ``range_trim``; the spurs bench's trim search per range;
       ``blk_frontend``.
   * - S3
     - lv_max_v was printed but judged by no row, and 5 kohm island bias
       resistors on pF coupling caps gave 10 ns, lifting the island toward
       vlogic at power-up.
     - serious
     - Island bias 620 ohm on 2.7 pF (1.7 ns) and gm base bias 3.3 kohm on
       0.5 pF (1.65 ns); 50 kohm pull-downs keep each gate under vlogic
       against the RF ripple; own rows hold lv_max_v to each corner's
       vlogic.
     - Rows ``lv_stress_tt``, ``lv_stress_ss_cold`` and
       ``lv_stress_ff_hot`` of the stress bench.
   * - C1
     - fin/3 read -18.8 dBc in sample 4 of the six mismatch samples at
       9.2 GHz, typical, against -20 dBc.
     - serious
     - The block bench ``blk_third`` gave each device group its own draw
       in turn: the gm pairs' DC offset dominates (-21.6 dBc alone in
       sample 4), quads, latches and output buffer stay 15 dB or more
       lower. Each gm device is now eight Nx=1 instances, which halves the
       pair's offset (``doc/notes/third-mismatch-source.md``). No block was
       added, so no architecture review was held.
     - Row ``third_mismatch``; ``blk_third`` by hand; 30 samples once
       outside CI (worst -25.9 dBc, median -34.4 dBc, schematic).
   * - C2
     - The vb_gm string (2.25 kohm) charged its decoupling cap and the four
       gm base coupling caps with a 6.5 ns time constant, over the 2 ns rule
       for bias RCs.
     - serious
     - The string runs at 2 mA through 570 ohm, the same 1.09 V drop; 1.6 ns
       by the node's AC impedance in the whole circuit at tt
       (``doc/notes/vb-gm-string-rc.md``).
     - Row ``stress`` at every corner (rerun after the change: 1.265,
       1.375 and 1.161 V at tt, ss_cold and ff_hot) and the lv rows.
   * - C3
     - The settle test could not fail: ``ripple`` printed a line for an
       unsettled divider and still reported ``sideband_dbc``, and the spurs
       bench measured on a window that reached back before the lock.
     - serious
     - A spur figure is only taken from a divider that settled before its
       window; otherwise the bench exits non-zero with the reason. The
       function and startup benches report the ratio alone, which reads 1 %
       or more for a slip or a stray ratio.
     - pytest ``test_window_refuses_a_divider_that_never_settles`` and
       ``test_window_refuses_a_lock_inside_the_window`` in
       ``enfmeas/tests/test_ratio.py``; benches ``spurs`` and ``ripple``.
   * - C4
     - Stress ran at one input point only (6.0 GHz, low range, code 4/4).
     - serious
     - Stress was run at 4.5 and 9.2 GHz with the four extreme code pairs at
       3.3 V and every sign-off corner (``make crossings``). At 9.2 GHz,
       code 0/0 both figures rise a little (Vce 1.378 against 1.375 V at
       ss_cold, lv voltage up 1 mV), so own rows run stress there too.
     - Rows ``stress_high9.2`` and ``lv_stress_high9.2_tt``,
       ``_ss_cold`` and ``_ff_hot``; ``doc/crossings.md``.
   * - C5
     - The pending list held a logic fault although the design has no logic.
     - minor
     - The row is removed; the README states that the logic fault, the reset
       test and the OpenROAD flow do not apply until the tuning-search
       sequencer, the first logic, is added.
     - None needed: no logic is built.
   * - C6
     - The crossings of the ranges (slow hot, fast cold, fast hot at 2.7 V,
       passives against transistors) were never run.
     - serious
     - ``make crossings`` runs each block bench and the function bench at
       seven crossings, outside CI.
     - ``doc/crossings.md`` (generated by ``benches/crossings_table.py``).
   * - M1
     - A fin/3 selector cannot share the output stage with LO I: the LO lines
       sit one Vbe above the clock lines, so an LO I pair under the cascode
       has Vce 0.10 V and Vbc +0.65 to +0.85 V and stays forward when idle.
     - serious
     - Emitter followers on LO I and an identical pair on LO Q bring both LOs
       to the clock level and keep the latches' loads equal; the supply is
       recounted (about 32 mA).
     - Bench ``blk_selector`` (``benches/blocks/selector_tb.sp``) at
       ss_cold and ff_hot, 3.3 V: largest Vce 1.284 V, largest Vbc 0.131 V
       of any selector or follower device in either mode, run at 316fe1b
       (``doc/notes/selector-handover.md``); stress prints vbc_max_v; rows
       ``ratio_third``, ``pout_third``, ``second_third`` and
       ``mode_switch``; the locked rows run with the selector present.
   * - M2
     - With IBIAS open only the reference device discharges the 1 pF pin, so
       the bias stays on for about a millisecond and a transient reads about
       0.7 mA of standby current.
     - serious
     - 1 Mohm rppd from IBIAS to GND (its 2.4 uA compensated in the
       reference); standby taken from a transient of a few us with RFIN
       off, vbn under 25 mV at its end.
     - Rows ``idd_standby`` and ``standby_vbn`` at every corner, 3.3 V,
       both RATIO levels (bench ``standby``); pytest cases of
       ``enfmeas.standby`` on a known decay; ``doc/notes/power-down.md``.
   * - M3
     - At enable, vb_gm and the input followers fall 1.1 V and 0.7 V within
       about 6 ns and pull the filter island below ground, so an lv switch
       sees 1.26 to 1.69 V against a vlogic of 1.08 to 1.32 V; power-up rows
       cannot show it.
     - serious
     - Every lv terminal pair is kept within vlogic through the enable step
       (island held in power-down, a slower vbn rise or a clamp).
     - The island's string is switched by the IBIAS pin, so it is up about
       10 ns before the sinks, at 900 uA for a 300 ohm source, and 1.5 Mohm
       keepers hold the input followers in power-down. Rows ``enable``,
       ``enable_lock``, ``enable_stress`` and ``enable_lv_tt``,
       ``_ss_cold`` and ``_ff_hot`` at high9.2_i7q7 and low4.5_i7q7
       (``doc/notes/enable-island-dip.md``).
   * - M4
     - The CI budget did not add up: the planned rows add back about what
       the neighbour transients save, further extractions slow every
       transient, and CI may run on 2 cores.
     - serious
     - At most 150 CPU-minutes of ngspice for the whole of CI; the cuts T1
       to T7 below; new rows on their shortest bench at the worst corner.
     - ``benches/cpu_table.py`` prints the sign-off's total and the core
       count at the end of ``make test``; the README's CPU table and CI wall
       time.
   * - M5
     - At +2 dBm the driven input base reaches VCC and its collector VCC -
       0.45 V: Vbc +0.45 to +0.5 V, which no row holds.
     - minor
     - Stress prints vbc_max_v and vce_min_v; the datasheet gives the
       +2 dBm figures.
     - Rows ``stress_overdrive`` and ``stress_overdrive_lv_tt``,
       ``_ss_cold`` and ``_ff_hot`` (stress at +2 dBm, 3.3 V, every
       corner), which print vbc_max_v and vce_min_v;
       ``doc/notes/input-window.md``.
   * - D1
     - The 4/3 fin tone under mismatch is not reached by the trim: one of
       30 samples read -14.8 dBc at the chosen code and -16.0 dBc at the
       best of its four neighbours.
     - serious
     - The cause was found (D2) and removed: the output pair is AC coupled
       from the clock lines, so their offset no longer moves RFOUT's
       crossings.
     - Row ``image_mismatch_margin`` (the six samples of
       ``image_mismatch``, at most -25 dBc); ``make mismatch`` (30
       samples, outside CI) writes ``doc/mismatch.csv`` and the README's
       table; ``doc/notes/clock-line-duty.md``.
   * - D2
     - At a limited output the 2 fout tone is the duty error whatever moves
       the crossings, so their correlation names no cause.
     - serious
     - The spurs bench prints the clock lines' mean, fundamental, 2 fout
       phasor and duty at zero, and RFOUT's duty; the block bench
       ``blk_duty`` gives one device group its draw at a time.
     - ``blk_duty`` on the five worst of 30 samples (outside CI): the
       mixer-load followers moved the clock mean by 11 to 15 mV, every
       other group by at most 7 mV (``doc/notes/clock-line-duty.md``);
       pytest cases of ``enfmeas.duty``.
   * - D3
     - A 0.5 % duty budget at RFOUT fails on the nominal die, and the output
       stage has a 2 fout floor of its own.
     - serious
     - Budget by cause; the tone itself at most -25 dBc over 30 samples,
       nominal floor included.
     - ``blk_outbuf`` prints second_dbc on a symmetric drive (schematic, tt:
       -24.1 dBc before the fix, -24.4 dBc after,
       ``doc/notes/clock-line-duty.md``); in the nominal whole circuit the
       clock's own 2 fout cancels most of that floor; row
       ``image_mismatch_margin``.
   * - D4
     - One Nx=2 or Nx=4 device is one instance (3.7 mV rms); 14 Nx=1 a side
       would slow the latches' clock pairs.
     - serious
     - The output pair only is split, into four Nx=1 a side: fourteen
       raised the stage's own 2 fout from -24.1 to -19.6 dBc and eight to
       -21.6 dBc, through their collector capacitance, while four keep it
       (-23.9 dBc) at half the offset. The latches keep their size.
     - ``blk_outbuf`` variants recorded in ``doc/notes/clock-line-duty.md``;
       the 30-sample run.
   * - D5
     - A coupling's loss on the slow clock could let the divider
       double-toggle and lock at fclk = fin/2.
     - serious
     - Only the output pair is coupled, with the bottom plate on the
       followers' side; the latches keep a DC-coupled clock, which the
       couplings' plates load (the clock fell by about 6 %).
     - ``blk_divider`` now also runs at 2.25 GHz: at ff_hot on a 121 mV
       clock (below the 124.3 mV that -10 dBm gives at 4.5 GHz in the
       closing CI run of eaf86cc) it divides at 2.25 and 3.0 GHz; rows
       ``startup`` (low4.5, ff_hot among them) and ``window_low_low4.5``.
   * - D6
     - Group draws in CI would not fit the run-time budget.
     - serious
     - Group draws stay outside CI; CI prints the clock figures from the
       spurs transient it already runs.
     - ``benches/cpu_table.py`` total at the end of ``make test``;
       ``make mismatch`` and ``blk_duty`` outside CI.
   * - T1
     - The spurs bench ran four transients at the neighbouring codes that no
       row read, at every point, corner and sample.
     - serious
     - The spurs bench keeps the trim search and one transient. The
       neighbours bench runs the four codes side by side at ss_cold,
       9.2 GHz, the case of R11.
     - Row ``image_neighbours``; figures of the chosen code unchanged (the
       same deck).
   * - T2
     - Startup runs of 100 ns for a lock at 34.8 to 40.8 ns.
     - minor
     - Ended at 80 ns the startup rows failed (0.05 to 3.5 %), because the
       window opened before the supply ramp ended. A power-up's window now
       opens at 68 ns: startup ends at 100 ns (4.5 GHz) and 84 ns (9.2 GHz),
       function at 92 ns, stress at 80 ns; ripple ends 16 ns after its
       window opens, at 32 ns in place of 44.
     - ``doc/notes/solver-settings.md`` (24 startup waveforms cut at earlier
       times; startup and function rerun at the three corners).
   * - T3
     - Every transient ran at a 2 ps largest step, which set its step count.
     - serious
     - Gear, reltol 1e-3 and KLU; 3 ps for spectra and 24 steps an input
       period for power-ups; runs from the operating point end 16 ns plus
       the window after it (32 ns at 9.2 GHz).
     - ``doc/notes/solver-settings.md``: spurs at 9.2 and 4.5 GHz and stress
       at the three corners before and after, every figure within 0.23 dB
       and 2.0 mV, ratio errors under 0.001 %; startup, function and ripple
       before and after.
   * - T4
     - The model's and agree bench's block runs ran one after another, so
       the planted Q-tail fault's rerun took about 6 minutes of wall time.
     - minor
     - The four loop runs, and in the agree bench the whole-circuit run,
       start as parallel ngspice processes (one thread each).
     - Benches ``model`` and ``agree``, row ``model_image`` and the
       ``q_tail`` fault.
   * - T5
     - Each trim search spent a quarter of its iterations on a direct Newton
       attempt that always fails at the whole circuit's operating point.
     - minor
     - noopiter in the trim decks; the grounded-coupling threshold stays at
       0.3 fF, since 1 fF moved the trim codes and the image.
     - ``doc/notes/solver-settings.md``; rows ``range_trim`` and
       ``ppf_trim``.
   * - T6
     - Each trim search swept all 64 code pairs, one operating point by gmin
       stepping a pair, although the codes move only the filter units.
     - serious
     - The ratio V_Q / V_I separates into H_Q(CQ) / H_I(CI): the search
       sweeps the 15 pairs of the cross through code 4, composes the other
       49, sweeps every pair within 1e-3 of the least composed error, and
       chooses among swept pairs. A swept pair 5e-4 or more off its
       composed error fails the bench.
     - ``doc/notes/trim-cross.md``: 25 full searches recomposed (largest
       difference 2.8e-5, the same pair in each); pytest cases of
       ``enfmeas.trim.compose``; rows ``range_trim`` and ``ppf_trim`` (which
       keeps the full search).
   * - T7
     - The model's four loop runs a corner and sample cost a quarter of the
       sign-off's ngspice time.
     - minor
     - None kept: a 24-period loop window saved 17 % of the model and agree
       benches but moved the model's fin/3 by up to 1.72 dB and its image
       by up to 2.33 dB, so the window stays at 48 periods.
     - ``doc/notes/loop-run-window.md`` (agree and model at the three
       corners, both windows side by side).
   * - E1
     - The sign-off does not fit two cores of the slower machine (275.5
       CPU-minutes of ngspice at 4fd818e there), and each drawn leaf makes
       every transient slower.
     - serious
     - Cuts before drawing, each measured against 4fd818e on one machine:
       16-period windows in spectra and power-ups, stress to 70 ns,
       abstol 1e-7 and vntol 1e-4 in transients, the agree bench without
       its ripple loop run. The budget is 0.60 of 4fd818e's CPU; each
       leaf's extraction is to be timed on the 4 ns spurs deck before the
       next is drawn.
     - ``benches/cpu_table.py`` at the end of ``make test`` (total and the
       two-core estimate); ``doc/notes/run-time-and-output-2fout.md``
       (every lever, kept or rejected, with its figures). The closing CI
       run of 5a11909 took 99.2 CPU-minutes, about 0.73 of 4fd818e's side
       by side and 0.72 by Newton iterations, so the budget is not met yet:
       ``budget-cpu-0.60`` in ``signoff/pending``.
   * - E2
     - The clock chain's block rows cannot fail where the loop fails: an
       ideal 0 to 5 mA square gives about 0.3 V pk against a 0.12 V
       limit, and the latch row left out the start-up walk's clocks and
       the upper-sideband guard.
     - serious
     - The rows of the drawn loop: the mixer load driven by the extracted
       Gilbert cells at -10 dBm, the latch over the walk's clocks and
       refusing 0.1 V pk from 9 to 18.4 GHz, LO I/Q within 0.5 degrees.
     - Not built yet: the enf_latch and enf_mixload configurations of the
       loop's drawing (``loop-drawn`` in ``signoff/pending``).
   * - E3
     - The output stage's own 2 fout (-24.4 dBc at tt on a symmetric drive)
       is held by no row, and the nominal image is that tone cancelled by
       the clock lines' own 2 fout.
     - serious
     - Tried, not applied: a 0.8 mA bleed under the RFOUT-side cascode and
       0.32 pF from the tail to its emitter bring the stage's own tone to
       -36.8, -37.8 and -35.0 dBc (blk_outbuf, tt, ss_cold, ff_hot), but
       the whole circuit's 4/3 fin is then set by the clock lines' own
       2 fout, the filter's residual at the trimmed code, and the 6-sample
       row ``image_mismatch_margin`` fails.
     - ``doc/notes/outbuf-own-2fout.md`` (block and whole-circuit runs,
       30 samples with and without the change); ``outbuf-own-2fout`` in
       ``signoff/pending``.
   * - E4
     - Each changed or extracted netlist deals the mismatch samples anew.
     - serious
     - A mismatch row that moves by more than 1 dB across a netlist change
       is judged on the 30-sample run before a cause is named.
     - ``make mismatch`` before and after each change; the 30-sample runs
       with and without the output-stage change are in
       ``doc/notes/outbuf-own-2fout.md``.
   * - E5
     - The sequencer's pass figure would fail a correct sequencer, and its
       runs would not fit the budget.
     - serious (Release 3)
     - Compare with the AC code at the operating fin; fin/3 divided by 16,
       CI and CQ decided together, within about 60 ns of lock; runs
       counted before landing; its translator fed from the LO Q followers.
     - The sequencer's own rows, when it is built (Release 3).
   * - P1
     - Output power at slow process, 2.7 V, 85 C and 9.2 GHz read -17.73
       dBm, since the mixer's gain falls with temperature; no locked corner
       is slow and hot.
     - serious
     - Gilbert degeneration 20 to 6.7 ohm.
     - Row ``pout_ss_hot``; ``doc/notes/pout-slow-hot.md``.
   * - P1
     - Output power at slow process, 2.7 V, 85 C and 9.2 GHz read -17.73
       dBm, since the mixer's gain falls with temperature; no locked corner
       is slow and hot.
     - serious
     - Gilbert degeneration 20 to 6.7 ohm.
     - Row ``pout_ss_hot``; ``doc/notes/pout-slow-hot.md``.
