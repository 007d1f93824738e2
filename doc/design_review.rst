========================
watchlock design review
========================

1 Review of the plan
====================

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. Each finding below was shown with a failing case worked step by step. The plan was then fixed, and each finding names the test or run that covers it. A finding whose cover is not built yet says so.

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 7 40 30 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - A plain beta multiplier with ideal resistors gives a current that rises 1.7 to 2.2 times from -40 to 125 °C. The starved ring follows it, so the drift D is 60 to 106 %, the fine span covers about a third of the drift and the ramp needs 167 kHz a cycle.
     - The bias adds a V_GS/R current to the beta multiplier so that the unit current is flat over temperature. D must stay at 4 % or less at every process.
     - Ring bench figure drift_pct at tt, ss and ff, now -1.81, 3.18 and -3.09 % on every band in use with the sloped bias of DR13 (datasheet, section 4.3). The model bench's rows fine_span, ramp_slips and ramp_error are met at every corner (doc/model.rst, section 4.3).
   * - DR2
     - high
     - With the unit current spreading 4 to 5:1 between ss at -40 °C and ff at 125 °C with R at ±20 %, the 3.8:1 control range cannot reach both 5.6 and 7.2 GHz.
     - The unit current scales as 1/R and is flat over temperature. Its spread over the six pairs of process corner and temperature end stays under 2.5:1.
     - Ring rows range_low and range_high at both temperature ends. Bias bench ``--spread`` prints the unit-current spread (datasheet section 5).
   * - DR3
     - high
     - Band search aimed at W N / 2 counts of div_clk, which reads W on the right band, so every band read slow and the search ended on band 31 with the fine code at its end.
     - Both searches count div_clk. The band target is W for every N, and the counter divides by 8 during leg calibration so that CAL_TARGET does not depend on N.
     - Logic bench cold starts at N = 14, 16 and 18 with tt, ss and ff values (doc/logic.rst).
   * - DR4
     - high
     - prop_en drove no block, so the PFD steered during band search and phase-locked any band within ±β of the target, making 5 to 13 bands read exactly W.
     - steer has an enable that parks both currents, and the proportional path is open through leg calibration and band search.
     - steer's en port, driven by prop_en in circuits/watchlock.sp. The loop bench's open-loop runs hold prop_en low. The logic bench checks on every cycle that prop_en is high exactly in tracking.
   * - DR5
     - high
     - Below its window the dynamic divider divides by 1 and reads double, so a binary search from band 16 at 5.7 GHz and N = 14 walked to band 0 and locked at 2.8 GHz.
     - Band search walks down from band 31 and stops at the first slow reading. The model's divider divides by 1 below its window.
     - The search walks down from B_START. The logic bench's model divides by 1 below the window, and its fast ring with no crossing ends in SEARCH_FAIL at band 0. The case at N = 14 with band 16 at 5.7 GHz is not in the bench. The divider bench reports the ratio outside the window (divider section 7).
   * - DR6
     - medium
     - In leg calibration the counter sees the free-running core at 4.5 to 5.3 GHz, above its normal 3.8 GHz, so dropped edges could drive the code to 15 or to a wrong stop.
     - Leg calibration starts at code 0 and steps up only. The counter must divide by 8 up to 1.2 times the fastest trimmed free-running rate.
     - Divider row counter_margin.
   * - DR7
     - medium
     - A 20 % fine span leaves 9.9 % downward from mid-scale. On band 0 a search residual of 2.8 % plus one count plus 8 % of drift needs 11.5 %, so the ramp slips from -40 °C.
     - The span is 30 % of I_band and at least 2 D plus a band step on band 0. The model ramp starts from band 0 with the worst residual on the side of the drift.
     - Model rows ramp_slips and ramp_error, met at every corner with ramps started from the residual on the side of the drift (doc/model.rst, section 4.3). The span is 30 % of I_band (DAC bench, 33.0 % on band 0 at tt).
   * - DR8
     - high
     - Taking ω_c = β f_ref ignored the sampled correction, the integral zero and the latency. At β = 0.188 the bandwidth is 15 to 16 MHz, and a continuous model reads 7 to 11 % low.
     - β is 0.075 to 0.145 (0.105 nominal) from the sampled loop. Ip is a share of the whole oscillator current, mirrored from the ring's control devices, and the model applies one β e correction per reference edge.
     - steer mirrors the ring's control devices. Model rows bandwidth and peaking are met at every corner (doc/model.rst). The row model_agreement reads 12.54 to 18.20 % over the corners (loop bench, clean-clone CI).
   * - DR9
     - high
     - The bang-bang gain is √(2/π)/σ_t, twice the planned value, so no Ki met both the peaking and the ramp at low β.
     - Ki = LSB / 2^10 = 3.7 kHz, under the 5.1 kHz bound. A step of 8 Ki after 12 equal decisions carries the ramp, and the model shows that the jitter transfer is unchanged by it.
     - Logic testbench cases of the boost (tests/rtl). Model rows peaking and ramp_error with the boost at its default and disabled (doc/model.rst, sections 4.2 and 4.3).
   * - DR10
     - medium
     - A run-length lock detector saw runs of 35 to 50 equal decisions during the specified ramp while the phase error stayed under 6 ps, so LOST fired on a locked loop.
     - LOCK follows four windows whose count is exactly W. LOST follows a window count other than W or a fine end code.
     - Logic bench ramp case at the specification's slope over 10 µs each way, with no LOST. The model bench's ramps over the whole 100 µs show no slip at every corner.
   * - DR11
     - high
     - The integral path moves 0.8 LSB in the 100-cycle transistor run, so a preset fine code 0.5 % off the loop deck's own leaves 94 to 134 ps of held error on a loop that works.
     - The preset comes from open-loop runs of the same transistor deck at two fine codes, interpolated below one LSB, and the residual is printed.
     - Loop bench: the preset lies between two adjacent fine codes measured in the same deck, and the figure wide_pair_miss_lsb shows what the wide pair alone would have missed (1.9 LSB at ss). Rows lock_typical and lock.
   * - DR12
     - medium
     - Repeating the 8-minute fit before a 10 to 20-minute transistor run passes the 30-minute run limit, and CI's critical path passes its aim.
     - The loop bench repeats only the fit that it needs and sets its own minutes. It falls back to the two-run substitute above 25 minutes a corner.
     - Loop bench figures cpu_open_s and cpu_closed_s, recorded in the datasheet.

2 Second review of the plan
===========================

A second set of cases was found by reading the plan and the specification. Each was checked against the blocks as built, with the shortest run that shows it where the part exists. The cases and their status are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 40

   * - Case
     - Failing case
     - Status
     - Fix, or the rule carried to the part not built yet
   * - R1
     - At N = 14 a DN steering pulse slows the ring by γ Ip/I_osc for most of a cycle. If that takes the ring below the divider's window, the divider divides by 1, div_clk reads fast and the loop keeps asserting DN.
     - sequencer built, margin under 1 %, model built
     - The divider bench now puts the lowest window edge at 4.758 GHz at worst (tt and ff, trimmed hot, read cold). A DN pulse at 5.6 GHz gives about 4.9 GHz at the nominal share and 4.79 GHz at the largest β, which leaves under 1 % of margin. The sequencer trims the fine code by counting before steering is enabled (logic bench). The model runs the ring at its actual frequency during each pulse and counts a slip whenever the ring leaves the divider's window. Its ramps and cold starts show none (doc/model.rst).
   * - R2
     - Band search from band 31 can stop where the dynamic divider divides by more than 2 and lock at a multiple of the wanted frequency.
     - handled in the logic, B_START checked
     - Above its window the divider reads slow (divider bench). Band search starts at B_START and accepts a crossing only where two adjacent counts differ by at most two band steps (DR16), and the logic bench's hot ring with its top bands in the divide-by-3 region locks. B_START resets to 27, the highest band whose mid-code frequency stays under the top of the hot division window at every corner (ring bench at 125 °C, 0.4 % inside at ff).
   * - R3
     - The range rows count the fine-code extremes, which band search never uses, so a corner can meet range_low while no band reads slow at mid-scale.
     - handled
     - The ring covers 2.5 to 9.9 GHz over all codes at tt, so every band search crossing lies well inside the range. SEARCH_FAIL flags a search with no crossing, and the logic bench has a fast and a slow ring with none.
   * - R4
     - The BBPD samples the level of div_clk, so a phase error larger than the high time of div_clk (4 of 9 input cycles at N = 18, 3 of 7 at N = 14) reads with the wrong sign and the accumulator runs away.
     - sequencer built, model built
     - The preset loop run starts within 100 ps, where the sign holds. The sequencer trims the fine code by counting before tracking, and the logic bench's BBPD samples div_clk's level with its duty cycle. The phase-domain model's BBPD reads the level of div_clk with the fitted duty cycle, offset and hysteresis (doc/model.rst, section 1.3).
   * - R5
     - LOCK can be asserted while the proportional path alone holds a static error of about 600 ps.
     - handled
     - LOCK also requires a change of decision at least once in every 32 cycles. LOST does not follow runs of equal decisions (DR18). The logic bench holds a static 600 ps error on the proportional path and LOCK stays low.
   * - R6
     - The exact-count lock test samples a counter whose clock is aligned with the sampling clock in lock, so the count can read 127, 128 or 129 for good.
     - handled
     - The div_clk counter is a wrapping Gray counter sampled first on the falling edge of ref_clk. In the logic bench, div_clk aligned with ref_clk with ±20 ps of seeded jitter reads exactly 128 in 64 of 64 windows.

3 Findings from the first block runs
====================================

The first runs of the blocks showed the faults in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - ID
     - Failing case
     - Fix, or the rule carried forward
   * - B1
     - The bias gate filter is below 1 MHz, so the bias settles 2 to 4 µs after the supply ramp. The plan's sequencer waits only 64 reference cycles (160 ns).
     - The sequencer waits 3200 reference cycles, checked by the logic bench. The bias starts in 3.40 µs at its worst point (doc/bias.rst).
   * - B2
     - The ring drifts 10 % at mid band and 18 % at band 0 from -40 to 125 °C with the flat bias (ring bench, tt), against the target of 4 %. The ring's own delay rises with temperature at a fixed current.
     - The bias now gives the unit current a slope of 10.9 to 12.3 % (doc/bias.rst), and the ring bench reads D within 3.2 % on every band in use (DR13).
   * - B3
     - The whole loop deck has no operating point that ngspice finds, because the dividers and detectors hold state on floating or regenerative nodes.
     - The loop bench sets every node by .ic from an operating point of the loop without its dividers and detectors and from a short run of those with the ring stopped (doc/failures.rst, F1).

4 Review after the first build
==============================

The first transistor build was read as at a design review: the block netlists and the top level, the benches, the logic, the behavioural loop, the datasheet and the pending list, with short block runs and a cycle-by-cycle copy of the digital loop. The changed plan was then read once more by one reviewer, and a clean clone's CI on a slower machine of the same kind gave one more finding. The findings and their covers are listed in the following table. A cover that is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 7 40 30 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR13
     - high
     - With a flat bias the ring drifts 13.2 % at ss, so the temperature ramp needs 35.6 kHz a cycle against 24.6 kHz from the 8 Ki boost, and the fine code reaches 511 near 75 °C.
     - The unit current rises about 10 % from -40 to 125 °C, so that the drift at fixed codes is at most 4 % on every band in use.
     - Ring bench D on every band in use: -1.81 % (tt), 3.18 % (ss), -3.09 % (ff), printed by the run at -40 °C (datasheet, section 4.3). D holds at the two ends only, and the curve between them is carried by the integral path (DR58). The model bench's ramps from -40 to 125 °C and back on that curve hold 3.1 to 4.8 ps with no slip at every corner, and its fine span over twice the excursion plus a band step is 2.96 (tt), 3.31 (ss) and 2.50 (ff) on the worse of the bands in use (doc/model.rst, section 4.3).
   * - DR14
     - high
     - At ss ctl sits at 0.45 to 0.52 V for 200 to 300 µA, which leaves the band unit sources 79 mV out of saturation, and the DAC bench did not complete at ff.
     - Lower unit current density, a top of range nearer the need, a stacked fine mirror, and a DAC bench that converges at ff.
     - DAC bench at tt, ss and ff (doc/dac.rst): it now completes at ff, and the fine mirror is stacked. The band sources still read -79 mV at ss, listed as band_headroom_ss.
   * - DR15
     - high
     - The up steering source is in triode at ss, so its share falls to 0.072 at 250 µA against 0.098 for down.
     - The up source gets its own headroom, and the two shares agree within 5 % over the control range.
     - Partly met. The up source is now a copy of its own wide PMOS diode, fed by a copy of the control diode, and keeps its headroom at ss. The steering bench, driven by the PFD at 5.6 and 7.2 GHz at tt, ss and ff, reads the up and down currents within 4.4 % of each other as mirror ratios (0.109 to 0.116 of I_osc, sinks of 4 over 3 fins), and their charge into ``ctl`` within 2.5 to 8.7 % at 50 ps, where each pulse moves ``ctl`` and with it its own current (doc/oscillator.rst, section 3.3; doc/failures.rst, F40 to F44). Listed as steer_share in signoff/pending.
   * - DR16
     - high
     - Hot, the top bands run above the divider's window, where it divides by 3 and reads slow, so a search from band 31 stops at once.
     - Search starts at B_START and accepts only a crossing whose counts differ by at most two band steps, with SEARCH_FAIL otherwise.
     - Logic bench cases of a hot ring in the divide-by-3 region and of a ring with no crossing (doc/logic.rst).
   * - DR17
     - high
     - After band search a 2 % residual is held by the proportional path at about 580 ps, near where the BBPD reads the wrong sign.
     - Count trim to 0.2 % before steering starts.
     - Logic bench case started 4.5 % off. The trim accepts a four-window sum within one count, and the bench saw up to 0.37 % left after it (doc/logic.rst).
   * - DR18
     - medium
     - LOST on missing decision sign changes fires during the ramp, which makes runs of 50 to 600 equal decisions.
     - The sign-change rule gates LOCK only. LOST comes from a window count or an end code.
     - Logic bench ramp case (no LOST) and forced-slip case (LOST).
   * - DR19
     - medium
     - With σ_t = 0.5 ps the 8 Ki boost starts in up to half the cycles and the peaking reaches 3.2 dB.
     - Boost step and threshold are register fields with a default set by the model, whose jitter transfer is run at σ_t and σ_t / 2 with the boost on and off.
     - The model bench runs the jitter transfer at σ_t = 1 and 0.5 ps with the boost at its default and disabled. The boost now resets to 2 Ki after 12 equal decisions, with a ramp step of 16 Ki past 48 (DR58), which gives at most 0.59 dB of peaking and ramp errors under 4.8 ps at every corner (doc/model.rst, section 4).
   * - DR20
     - medium
     - ``early`` is captured on the edge that clocks the BBPD, a hold race that d_cosim hides.
     - Capture on the falling edge of ref_clk, and release reset synchronously.
     - Logic bench checks on every cycle. The flow's slack rows are not built yet.
   * - DR21
     - medium
     - prop_en rises on the edge that ends the first PFD pulse, so 0 to 20 ps of the 100 ps start is steered by chance.
     - prop_en changes on a falling edge of ref_clk.
     - Logic bench checks on every cycle; loop bench, whose first steered pulse is that of the second reference edge.
   * - DR22
     - medium
     - A model built like the behavioural deck takes about 51 minutes for the 100 µs ramp and resolves edges only to its step.
     - Detectors on the continuous phase, and breakpoints at the reference edges.
     - The model's detectors act on the continuous phase inside its Verilog-A oscillator, with breakpoints around each reference edge. A 100 µs ramp takes about 50 s of CPU, and the whole model bench 512 to 528 s a corner with its fit (doc/model.rst, section 5).
   * - DR23
     - medium
     - The loop bench's held error has no test, its power is a mean of unevenly spaced samples, and a divider dividing by 3 would still show a small phase error.
     - Held error, time-averaged power, a locked-frequency check and a slip count in the tested measurement package.
     - ``watchlock.measure`` functions held_error, time_average, lock_offset and cycle_slips with their pytest cases; the loop bench fails when a run is not at N f_ref within 0.05 %.
   * - DR24
     - medium
     - The divider bench jumps from 6.35 GHz to guessed edges, so a hole inside the window would pass, and a failed trim only prints a word.
     - The window is walked outward in steps, a test has a hole, and a failed trim fails the bench.
     - Divider bench and tests/test_divider_window.py.
   * - DR25
     - medium
     - The PFD overlap is 28.8 ps at ss and 16.7 ps at ff, a spread that no gate chain fits into 15 to 25 ps.
     - About 19 ps nominal and within 14 to 26 ps over the corners.
     - The PFD resets through a 15 kΩ resistor into the reset gates. The detectors bench reads an overlap of 19.2 ps (tt), 23.8 ps (ss) and 15.7 ps (ff), schematic, with the NOR's pull-up in two stacks of opposite order. With doubled wire loads ss reads 31.5 ps in a study at the zero-skew point, which stays open.
   * - DR26
     - medium
     - The bias bench reads the unit current into vdd/2, the DAC walks hold pbias with a source, and the steering bench is not driven by the PFD.
     - Each bench loads and drives its block as the chip does.
     - The bias bench loads the unit current with its drain at ctl (doc/bias.rst). The DAC walks still hold pbias and the steering bench is not driven by the PFD, listed as dac_walk_bias and steer_share in signoff/pending.
   * - DR27
     - medium
     - The fine DAC's unit legs switch four gate delays after its binary legs, so a carry turns off 31 LSB for 30 to 40 ps.
     - Thermometer decode in the logic, behind flops.
     - DAC bench code-step figure (doc/dac.rst), 28 LSB at tt against 69 LSB before, and a pytest case that checks with Yosys that all 20 lines come from flops.
   * - DR28
     - low
     - The BBPD hysteresis is 0.8 ps, the bias starts in 3.9 µs against a 4 µs wait, and m7 and m9 both high lock the counter in a three-state loop.
     - Buffered SR latch, a 3200-cycle wait, and m7 and m9 never both high.
     - Logic bench checks of the wait and of m7 and m9. The BBPD hysteresis reads 0.74 to 0.86 ps (doc/detectors.rst), over the 0.3 ps of the fix, and the buffered SR latch is not built yet.
   * - DR29
     - medium
     - The loop bench takes 39 to 50 minutes a corner and uses the leg code found at tt at every corner.
     - Fewer devices, preset runs on the oscillator alone, and the leg code from the divider trim at that corner.
     - Loop bench figures cpu_s and leg_code (datasheet section 4.1): 1241 to 1429 s of CPU a corner in the clean-clone CI, with both closed runs at a 2 ps ceiling at every corner.
   * - DR30
     - high
     - At β = 0.075 the sampled loop gives 5.7 MHz at σ_t = 1 ps and 1.9 dB of peaking at 0.5 ps.
     - β held within 0.095 to 0.16, with Ip / I_osc about 0.12.
     - Ip / I_osc is now about 0.115 (4 over 3 fins against the control diode's 30 over 30), and the steering bench reads β of 0.099 to 0.131 at 5.6 and 7.2 GHz at every corner (doc/oscillator.rst, section 3.3). The model bench reads bandwidths of 9.46 to 11.41 MHz and peaking of at most 0.61 dB at every corner (datasheet, section 4.4), and sinks of 5 over 3 fins read 12.84 MHz at ff and were not kept (doc/failures.rst, F41). The planted fault steer_mirror, the sinks at four times their fins, is caught by the row bandwidth in the clean-clone CI. β over the whole control range is read at its two ends (steer_share in signoff/pending).
   * - DR31
     - high
     - A saturating Gray counter that is never reset sticks at 511, so every calibration ends in CAL_FAIL, and it is unknown in the reset test.
     - Wrapping counter, differences modulo 512, reset through its own domain's synchroniser.
     - Logic bench cold starts and jittered-alignment case; reset test.
   * - DR32
     - high
     - The transistor run ends before the integral path settles, so the spur shows the preset's residual.
     - The preset carries the settled share of the static offset, and the judged cycles must show alternating decisions.
     - Not met. A preset moved by the settled share that the detectors' static offset needs (+35 ppm at tt) made the judged decisions more one-sided, 0.925 early against 0.8, because the preset's own residual is about 70 ppm the other way (doc/failures.rst, F31), and was not kept. The loop bench prints the share of early decisions and the longest run of equal ones over the judged cycles, and loop_alternation is listed in signoff/pending.
   * - DR33
     - high
     - Two runs with the same dynamics but one or two LSB apart in frequency settle 11 to 36 ps apart, which an agreement figure would count as 22 to 36 % of the step.
     - Fit e∞ + A e^(-t/τ) to each run, compare τ and e - e∞, and print the e∞ difference apart.
     - The loop bench fits both runs and prints model_error_pct, with the e∞ difference apart. With the steering shares measured on the ring fed by its own bias and DACs and the PFD's excess at large errors measured on each side (doc/failures.rst, F32), it reads 14.47 % (tt), 18.20 % (ss) and 12.54 % (ff) in the clean-clone CI, and the row is met (datasheet, section 4.1).
   * - DR34
     - high
     - At 840 s per 100 ns the 225 ns run alone costs 31.5 minutes, before its preset runs and the comparison.
     - Fewer devices and preset runs on the oscillator alone, or else the specification's two runs.
     - Loop bench: the specification's two runs replace the whole transistor run (datasheet section 4.1), whose cost is recorded in doc/failures.rst.
   * - DR35
     - medium
     - Trimming one window to 0.2 % needs a quarter count, so one window leaves 135 to 260 ps for the proportional path.
     - Trim on the sum of four windows.
     - Logic bench case started 4.5 % off.
   * - DR36
     - high
     - The loop deck ran 1.7 times slower on another machine, so the ff run hit the bench's own 3600-second limit and CI ended in SIGNOFF FAIL after 94 minutes and 270 CPU minutes.
     - No wall-clock limit of the project's own, the loop bench's cost cut first, and CI's total CPU under 160 minutes.
     - CI wall and CPU time in the datasheet (section 5): 36.6 minutes and 151 minutes of CPU in the last clean-clone CI. The project's runs have no time-out of their own.

5 Review after the logic and model build
========================================

The second build was read as at a design review: the changed netlists, the logic, the phase-domain model, the loop and model benches, the measurement package and its tests, the datasheet and the pending list, with short steering decks at ss, a clean-clone CI, the whole transistor run at ss and ff and loop-bench runs stepped -20 and +20 ps from the same state. The findings and their covers are listed in the following table. A cover that is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 7 40 30 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR37
     - high
     - model_agreement is judged against the settling run, whose ring and dividers follow the same fitted law as the model, not against the transistors. Near lock, transistor runs stepped -20 and +20 ps from the same state remove 0.065 to 0.079 of a positive error a cycle and 0.097 to 0.104 of a negative one, where the model removes 0.086 to 0.111 and 0.106 to 0.113, so the model overstates the up path by 32 to 54 %. The bench's single-run fit counts the pull toward the runs' common point as correction.
     - Compare the model with the transistor run from lock stepped both ways by at least 20 ps from the same state, take model_error_pct as the larger of that and the settling run's figure, and find why the transistor up path is weaker than the steering bench says.
     - Loop bench at tt, ss and ff (datasheet, section 4.1): two transistor runs stepped +20 and -20 ps from the same state, fitted together for β_up, β_down and a common point, against the model from the same state and steps, with the model's steering shares fitted from pulse pairs of the PFD's overlap plus 2 to 10 ps, each side on a line of its own (doc/failures.rst, F37 and F45); model_error_pct is the larger of that comparison and the settling run's. pytest, tests/test_settling.py and tests/test_fit.py: known answers, a window that skips the unsteered edge, swapped runs, signs, factors of 2, both orders for the worst pick and garbled inputs, 25 cases that all fail on the package before the change, and 5 cases of the side-by-side fit (a known answer, a shared intercept that tilts the slopes, both orders, sign and factor of 2, garbled input). In the clean-clone CI of af27c2e model_error_pct reads 11.74 % (tt), 11.95 % (ss) and 14.40 % (ff), stepped comparisons 7.28, 10.46 and 0.96 %, so the row is met at every corner; ``make loop-full`` agrees with the model on the 100 ps step within 1.66, 1.85 and 2.62 %. The transistor loop's up path stays weaker than its down path, because the PFD as the loop drives it is steeper below its zero than above (F39).
   * - DR38
     - high
     - β leaves 0.095 to 0.16. At ss, 125 °C, band 22, the up source takes 0.075 of I_osc against 0.083 down, and the loop's own runs stepped ±20 ps give β up of 0.079, 0.065 and 0.072 at tt, ss and ff against 0.102, 0.104 and 0.097 down.
     - Headroom and speed for the up source and a PFD gain near zero nearer 1, so that β up and down lie in 0.095 to 0.16 at small and large errors at every corner, read from transistor runs stepped both ways.
     - Partly met. The steering bench, driven by the PFD at 5.6 and 7.2 GHz at every corner, reads β from 0.099 to 0.131 up and down at about 20 and 50 ps, inside 0.095 to 0.16, with the two reset stacks of the PFD and the up source of DR15, each β the mean over four phases of the ring. Up and dn agree within 6.3 % (tt), 4.4 % (ss) and 8.7 % (ff). β moves by 8 to 25 % with the ring's phase at the pulse. The PFD's gain near zero stays at 1.29 to 1.34. In the loop bench's transistor runs stepped 20 ps from lock β up reads 0.109, 0.092 and 0.110 against 0.142, 0.155 and 0.133 down at tt, ss and ff, so up is under 0.095 at ss and the two differ by 17 to 41 %, because the PFD as the loop drives it has a gain of 0.95 to 0.99 above its zero and 1.23 to 1.35 below (doc/failures.rst, F39). On the whole transistor run's 100 ps step (dn pulses), 1 - exp(-T_ref / τ) from its τ of 21.6, 25.0 and 20.6 ns gives 0.109, 0.095 and 0.114 (worked out by hand from the printed τ). Three attempts on the steering source are recorded (F40, F41, F44); beta_up_corners stays in signoff/pending with its best figure, β up 0.092 at ss, and steer_share stays there too; band_headroom_ss is not moved, since ``ctl`` is unchanged.
   * - DR39
     - high
     - A check that cannot run passes. A device current read after an ``op`` that failed holds the last Newton iterate and passed the ring bench's list of allowed errors, and ngspice exits 0 when d_cosim cannot open its logic because a run folder's capital letters were lowercased.
     - A failed operating point and a co-simulator that does not load or whose port counts differ are fatal, and the path's case is kept at its cause.
     - pytest, tests/test_sim_checks.py: a deck with no DC solution fails past the ring bench's retries and with nothing allowed, a solved ``op`` gives its value, a missing logic file, a missing library and a port-count mismatch each fail, a logged lowercased path fails, the logic runs from run folders with and without capitals, and a d_cosim card with two case-bearing strings is refused. Of these 17 cases, 15 fail on the package before the change. Ring bench at tt with the same figures as before (doc/failures.rst, F33).
   * - DR40
     - medium
     - The settling run's judge, the model agreement's one-edge shift, the transfer, ramp and cold-start figures and span_over_drift were outside the tested package, and one missing and one extra divided edge read 0 slips.
     - Move them into the package with cases for a swapped window, a sign and a factor of 2, and count slips per reference cycle.
     - pytest, tests/test_settling.py, tests/test_model_figures.py and tests/test_ring_law.py (known answers, swapped windows, signs and factors of 2), and tests/test_measure.py, where one missing and one extra edge count two slips, a case that fails on the package before the change. Model bench and loop bench at tt with the same figures as before.
   * - DR41
     - medium
     - A write of N while locked changed ``m7`` and ``m9`` at once without a restart: from 18 to 14 at tt the fine code railed at 0 with LOST set, and from 18 to 16 the loop re-locked only after about 10^5 slipping cycles.
     - A change of N restarts the sequence.
     - Logic bench cases 18 to 14, 14 to 18 and 18 to 16 in lock and during band search, and changes in the bias wait, calibration and count trim, each ending in LOCK at the new N (doc/logic.rst, section 4). The restart keeps the calibrated leg code, and ``m7`` and ``m9`` pass one cycle at /8 between 14 and 18. A preset restart first kept its former fine code (doc/failures.rst, F34).
   * - DR42
     - medium
     - The logic bench's model carried a superseded fine span and the tt band currents at every corner.
     - One table a corner from the current runs, each citing its run.
     - tests/rtl/analog_model.sv holds the ring, band DAC, fine span and divider values per corner and temperature end, each table citing the ring, DAC or divider bench run that printed it, and the logic bench runs on them with 0 of 787 checks failed. No test compares the typed values with a fresh run of those benches.
   * - DR43
     - low
     - The divider's 8 % walk never simulated 5.3 or 7.6 GHz, a failed centre stopped the bench with an error, and the planted phase fault was caught only because the settling cycles had been raised to 8.
     - Simulate both limits in the walk, and let a failed point anywhere give a failing figure.
     - Divider bench at every corner and temperature end, and pytest, tests/test_divider_window.py: a window with a hole just inside 5.3 and just inside 7.6 GHz fails divider_low and divider_high, and a failed centre gives 6.350 GHz for both edges. The settling is 3 cycles, read from the 82 window decks of the healthy divider (doc/failures.rst, F36), and the fault divider_phases is caught at ss at both temperature ends.
   * - DR44
     - medium
     - CI took 141 to 151 CPU minutes, 120 to 128 minutes on a machine of the same kind 1.7 times slower with 2 cores, before the noise, mismatch and flow benches.
     - Each new bench states its CPU budget and pays for itself, with the steering-mirror fault and the loop bench the first places to save.
     - CI wall and CPU time in the datasheet (section 5), with each bench's CPU. The clean-clone CI of af27c2e took 29.2 minutes of wall time and 143.8 minutes of CPU (8629 s), of which the steering-mirror fault took 1272 s and the loop bench 3841 s; that of 5ffc8cb, with the same bench code, took 37.3 minutes and 182.8 minutes of CPU (10969 s), the loop bench 5350 s, so the bound is not held from one CI to the next (ci_cpu_margin in signoff/pending). The noise, mismatch and flow benches are not built yet, so their budgets are not stated yet.
   * - DR45
     - low
     - ``make loop-full CORNER=ff`` stops at 8.96 ns with "Timestep too small" at the 2 ps ceiling, because the whole run lacks the run from lock's breakpoints around each reference edge.
     - The whole run uses those breakpoints at every corner, and its figures at tt, ss and ff are in the datasheet.
     - ``make loop-full`` at tt, ss and ff with the run from lock's breakpoints, each run to its end, with held error, settled error, spur, power, CPU and the model's agreement on the 100 ps step in the datasheet (section 4.1.4): with the steering sinks of 4 over 3 fins and the side-by-side shares, held 4.90, 5.04 and 5.67 ps, spur -62.0, -61.0 and -51.4 dBc, model agreement 1.66, 1.85 and 2.62 %, 1711, 1624 and 1921 s of CPU for the target.

6 Review of the doubled wire loads, the crossings and the mismatch bench
=========================================================================

The report on doubled wire loads, the runs at the crossings of the ranges and the seeded mismatch bench were read as at a design review, with the run records of ``make wireload`` and ``make crossings`` (datasheet, sections 4.5 and 4.6), the mismatch bench at tt and the testbench files. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 7 40 30 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR46
     - high
     - With every local net's wire load doubled, the divider at ff, -40 °C, trimmed at 125 °C to leg code 4, divides by 1 and 2 in turn at 5.3 GHz, and its window starts at 5.372 GHz. At tt and ss, 125 °C, the high edge falls to 7.999 GHz, which loses more than half its margin over 7.6 GHz (doc/failures.rst, F49).
     - Not fixed yet. The window must hold 5.3 to 7.6 GHz with doubled loads at every corner and temperature end, with the code trimmed at the other end.
     - Divider bench at tt, ss and ff with wscale = 2 (``make wireload``, datasheet section 4.5). The misses are start-up transients that last past the bench's 3 settling cycles, moved by the loads on ``a``, ``b`` and ``c2``, and nine sizings of the gate, its drivers, the inverters and the base did not hold every row at both wire loads (doc/failures.rst, F52); signoff/pending, wireload_divider.
   * - DR47
     - medium
     - With doubled loads at ss the BBPD's decision lies 4.07 ps from the PFD's zero (1.71 ps at wscale = 1), the PFD's reset overlap is 31.5 ps against the plan's 14 to 26 ps, and the model fit's bisection of the BBPD's flip over -3 to +3 ps stopped the loop bench (F46).
     - The fit searches beyond its span where the flip lies outside it, with the search inside unchanged. The detectors are not changed, because the loop's spur and lock rows keep their margins there.
     - Detectors bench at ss with wscale = 2; loop bench at ss with wscale = 2 run to its end; tests/test_bbpd_search.py; signoff/pending, wireload_detectors.
   * - DR48
     - high
     - At ff with R and C at 1.2 the unit current is 3.78 µA against 5.69 µA at the ff corner's R at 0.8, and the ring's highest frequency is 6.857 GHz at -40 °C and 6.922 GHz at 125 °C, under range_high's 7.2 GHz (F50).
     - Not fixed yet. The top band must reach 7.2 GHz at ff with R at 1.2, or the unit current must depend less on R.
     - Ring bench at the crossing (``make crossings``, datasheet section 4.6); signoff/pending, crossing_ff_passive_high.
   * - DR49
     - medium
     - At ss with R and C at 0.8 the bands in use reach band 0, and the ring bench's search for them read band 0's bottom code off a grid that leaves it out, so the bench stopped (F47). There the drift at fixed codes on band 0 is -4.57 %, over the 4 % target.
     - The search reads that code from its own timed point.
     - Ring bench at the crossing; tests/test_testbenches.py.
   * - DR50
     - medium
     - The steering bench stopped at ss, -40 °C and at ff, 125 °C, 0.665 V, because a case whose pulse moved an edge across the start time held one edge more than the run without error (F48). Its codes are those of the corner's own temperature, so at those crossings it measures β at 5.52 to 7.30 GHz and at 6.43 to 8.09 GHz.
     - Each case's edges are cut at half a period before the zero-error run's first edge after the start.
     - tests/test_steering.py; the stored runs of both crossings read again, β 0.1057 to 0.1353, up and dn within 7.7 %.
   * - DR51
     - medium
     - The mismatch bench took 1262 s of CPU at tt in its first form, and under seed 11 the PFD's operating point held ``dn`` asserted with ``up`` unable to rise (F51).
     - The model fit from lock at the corner's temperature, the seeds' flips searched round the nominal flip, and the detector decks resumed from one saved set-up run; an .ic starts the PFD idle.
     - Mismatch bench at tt (datasheet section 4.7), 685 s of CPU; tests/test_mismatch.py; signoff/pending, mismatch_cpu.
   * - DR52
     - low
     - A block testbench written as a file takes the supply and clock levels from the corner's parameters, where the former decks wrote them as numbers, and ten figures that sit at the femtosecond or 0.01 LSB level moved by more than 0.1 % (datasheet section 5.1). The loop and model benches' own decks and the model fit's decks are still composed in Python, and the DAC walk needs a code table that the bench writes.
     - Not fixed yet for the loop and model decks.
     - Each block bench at tt before and after its testbench file; ``make tb`` for each file; signoff/pending, testbench_files.

7 Review after the wire-load build
==================================

The third build was read as at a design review: the changed netlists, the loop, model and mismatch benches, the wire-load, crossing and mismatch tables and the pending list. The review ran a clean-clone CI of 1296e17, the divider bench at ff with doubled loads, the mismatch bench's detector deck for three seeds, and the whole transistor run with the reference 100 ps early at ss and ff. DR46 and DR48 of section 6 were reproduced as written. The seeds' detector decks cleared the PFD at the first reference edge and gave normal pulses after it, so the .ic of F51 answers the bench's short set-up cycle, not a hang. The findings are listed in the following table. A cover that is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 7 40 30 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR53
     - high
     - The model bench fits its steering shares at band 16, fine 256, with every pulse pair 1.25 ns apart, nine periods at 7.2 GHz, so all pairs land at one ring phase, and it runs the jitter transfer at N = 18 only. At ff it reads shares of 0.124 up and 0.111 down where the loop bench reads 0.095 and 0.110 at its preset and the transistor runs stepped from lock remove 0.110 and 0.133 a cycle. With doubled loads its bandwidth moved by -12 % (ff), -10 % (ss) and +5 % (tt) while the ring's top moved by 0.1 %.
     - Fit the shares at the preset codes for 5.6 and 7.2 GHz with each pulse timed from the ring's own divided edge, or at four phases with the worse end used, and run the transfer at N = 14 and 18, the rows taking the worst.
     - Not built yet (signoff/pending, model_share_phase). The cover will be the model bench at tt, ss and ff and a pytest case that fails a fit whose pulse pairs all share one phase.
   * - DR54
     - high
     - The steering copies have 4 and 3 fins against the ring's 30-fin control diode, so each share has a σ of about 10 %. Over the mismatch bench's 20 seeds up against dn reads -21 to +33 %, and no seed's bandwidth is run, while ff sits 5 % under 12 MHz and β up at ss is 0.092.
     - Run the model's transfer for the extreme seeds and print the bandwidth and peaking over them, judged in the project's configuration. Enlarge the copies and the control diode in the same ratio and re-centre β until the corners' spread and three σ of the share fit.
     - Not built yet (signoff/pending, mismatch_bandwidth). The cover will be the mismatch bench at tt in CI and at ss and ff as a make target.
   * - DR55
     - medium
     - reference_spur is read from the run from lock while the integral path still walks (0.725, 0.950 and 0.425 of the judged decisions early at tt, ss and ff, runs of up to 38). At ff the spur moved by 15 dB between the 2 ps and 1 ps ceilings, so the figure shows the preset's residual, not the settled loop.
     - Attempts 2 and 3 of loop_alternation with the integral path's settled state carried into the preset. Until the decisions alternate, the datasheet says that the spur is read before the integral path settles, beside the mismatch bench's settled spur.
     - Not built yet (signoff/pending, loop_alternation). The cover will be the loop bench at tt, ss and ff.
   * - DR56
     - high
     - Reference 100 ps early: the PFD's first pair after ``prop_en`` rises is the long one, so the loop slips (F54).
     - PFD held until ``en`` is high with ``ref`` and ``div`` low.
     - Detectors bench pfd_first_pulse; loop bench lock from both signs.
   * - DR57
     - high
     - The clean-clone CI of 1296e17 took 36.6 minutes and 181.6 minutes of CPU (10 898 s) before the noise and flow benches: loop bench 5142 s, model 1327 s, ring 870 s, divider 734 s, mismatch 352 s, logic 87 s and the three faults about 2000 s. On a 2-core machine that is over 90 minutes before the two benches still to come.
     - Bring CI under 130 minutes of CPU before the noise and flow benches and under 160 with them, every met row still met with its judge unchanged.
     - Partly built. The logic bench is no longer run a second time by pytest, and the benches start longest first. The clean-clone CI of 6d1d0d8, with the settling runs from both signs, the detectors bench's enable case and the ring at six temperatures added, took 42.9 minutes, and its benches and faults 237.1 minutes of CPU, with each bench's CPU in the datasheet, section 5, so the bound is not met yet (signoff/pending, ci_cpu_margin).
   * - DR58
     - high
     - Ring drift at fixed codes curves, climbing 0.155 %/µs near 125 °C, beyond the integral path's 0.044 %/µs (F56).
     - Model ring at six temperatures; 16 Ki step past 48 equal decisions.
     - Model ramp rows; ring bench slew_margin.
