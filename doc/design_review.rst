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
     - Ring bench figure drift_pct at tt, ss and ff (datasheet section 5), which shows D of 10 to 13 % against the 4 % target, so this finding is not closed. The model rows fine_span, ramp_slips and ramp_error are not built yet.
   * - DR2
     - high
     - With the unit current spreading 4 to 5:1 between ss at -40 °C and ff at 125 °C with R at ±20 %, the 3.8:1 control range cannot reach both 5.6 and 7.2 GHz.
     - The unit current scales as 1/R and is flat over temperature. Its spread over the six pairs of process corner and temperature end stays under 2.5:1.
     - Ring rows range_low and range_high at both temperature ends. Bias bench ``--spread`` prints the unit-current spread (datasheet section 5).
   * - DR3
     - high
     - Band search aimed at W N / 2 counts of div_clk, which reads W on the right band, so every band read slow and the search ended on band 31 with the fine code at its end.
     - Both searches count div_clk. The band target is W for every N, and the counter divides by 8 during leg calibration so that CAL_TARGET does not depend on N.
     - Logic bench cold starts at N = 14, 16 and 18 (not built yet).
   * - DR4
     - high
     - prop_en drove no block, so the PFD steered during band search and phase-locked any band within ±β of the target, making 5 to 13 bands read exactly W.
     - steer has an enable that parks both currents, and the proportional path is open through leg calibration and band search.
     - steer's en port, driven by prop_en in circuits/watchlock.sp. The loop bench's open-loop runs hold prop_en low. The logic bench check of prop_en in every state is not built yet.
   * - DR5
     - high
     - Below its window the dynamic divider divides by 1 and reads double, so a binary search from band 16 at 5.7 GHz and N = 14 walked to band 0 and locked at 2.8 GHz.
     - Band search walks down from band 31 and stops at the first slow reading. The model's divider divides by 1 below its window.
     - Logic bench case at N = 14 with band 16 at 5.7 GHz (not built yet). The divider bench reports the ratio outside the window (divider section 7).
   * - DR6
     - medium
     - In leg calibration the counter sees the free-running core at 4.5 to 5.3 GHz, above its normal 3.8 GHz, so dropped edges could drive the code to 15 or to a wrong stop.
     - Leg calibration starts at code 0 and steps up only. The counter must divide by 8 up to 1.2 times the fastest trimmed free-running rate.
     - Divider row counter_margin.
   * - DR7
     - medium
     - A 20 % fine span leaves 9.9 % downward from mid-scale. On band 0 a search residual of 2.8 % plus one count plus 8 % of drift needs 11.5 %, so the ramp slips from -40 °C.
     - The span is 30 % of I_band and at least 2 D plus a band step on band 0. The model ramp starts from band 0 with the worst residual on the side of the drift.
     - Model rows ramp_slips and ramp_error (not built yet).
   * - DR8
     - high
     - Taking ω_c = β f_ref ignored the sampled correction, the integral zero and the latency. At β = 0.188 the bandwidth is 15 to 16 MHz, and a continuous model reads 7 to 11 % low.
     - β is 0.075 to 0.145 (0.105 nominal) from the sampled loop. Ip is a share of the whole oscillator current, mirrored from the ring's control devices, and the model applies one β e correction per reference edge.
     - steer mirrors the ring's control devices. Model rows bandwidth and peaking and the row model_agreement are not built yet.
   * - DR9
     - high
     - The bang-bang gain is √(2/π)/σ_t, twice the planned value, so no Ki met both the peaking and the ramp at low β.
     - Ki = LSB / 2^10 = 3.7 kHz, under the 5.1 kHz bound. A step of 8 Ki after 12 equal decisions carries the ramp, and the model shows that the jitter transfer is unchanged by it.
     - Logic testbench cases of the boost (tests/rtl). Model rows peaking and ramp_error with the boost on and off are not built yet.
   * - DR10
     - medium
     - A run-length lock detector saw runs of 35 to 50 equal decisions during the specified ramp while the phase error stayed under 6 ps, so LOST fired on a locked loop.
     - LOCK follows four windows whose count is exactly W. LOST follows a window count other than W or a fine end code.
     - Logic bench ramp case and the model ramp (not built yet).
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
     - still open, listed
     - The divider bench puts the lowest window edge at 4.41 GHz (tt, trimmed hot, read cold) and at most 4.80 GHz over the corners. A DN pulse at 5.6 GHz gives about 4.9 GHz at the nominal share and 4.79 GHz at the largest β, which leaves no margin at tt, -40 °C. The sequencer must trim the fine code by counting before steering is enabled, and the model must run the ring at its actual frequency during each pulse. Both are listed with the sequencer and the model.
   * - R2
     - Band search from band 31 can stop where the dynamic divider divides by more than 2 and lock at a multiple of the wanted frequency.
     - still open, listed
     - The divider bench shows that above its window the divider reads slow (it divides by 3 at 12 GHz and by 4 from 13 to 16 GHz at tt), which the plan did not expect. The ring reaches 9.7 GHz at band 31 (tt), above the hot window top of 8.5 GHz at ss, so band search from band 31 could stop at once. Band search must count the ring through a static divider, or the top band must stay below the hot window top. The model's divider must divide by the ratios that the divider bench measures. Listed with the sequencer and the model.
   * - R3
     - The range rows count the fine-code extremes, which band search never uses, so a corner can meet range_low while no band reads slow at mid-scale.
     - already handled for range, search flag not built yet
     - The ring covers 2.5 to 9.7 GHz over all codes at tt, so every band search crossing lies well inside the range. The flag for a band search that finds no crossing is part of the sequencer, listed.
   * - R4
     - The BBPD samples the level of div_clk, so a phase error larger than the high time of div_clk (4 of 9 input cycles at N = 18, 3 of 7 at N = 14) reads with the wrong sign and the accumulator runs away.
     - not built yet
     - The preset loop run starts within 100 ps, where the sign holds. The sequencer must trim the fine code by counting before tracking, so that the static error after band search stays below the high time. The model's BBPD must sample div_clk with its fitted duty cycle. Listed with the sequencer and the model.
   * - R5
     - LOCK can be asserted while the proportional path alone holds a static error of about 600 ps.
     - not built yet
     - Lock detection must also require a change of sign of the BBPD decisions at least once in every 32 cycles through the four windows, and flag LOST when they stop changing. Listed with the sequencer.
   * - R6
     - The exact-count lock test samples a counter whose clock is aligned with the sampling clock in lock, so the count can read 127, 128 or 129 for good.
     - not built yet
     - The div_clk counter must be Gray-coded and sampled first on the falling edge of ref_clk, and the logic bench must add jittered div_clk edges. Listed with the sequencer.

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
     - The sequencer must wait at least 1600 reference cycles, or hold reset that long. Listed with the sequencer.
   * - B2
     - The ring drifts 10 % at mid band and 18 % at band 0 from -40 to 125 °C with the flat bias (ring bench, tt), against the target of 4 %. The ring's own delay rises with temperature at a fixed current.
     - The bias's two resistors can be moved as a pair to give the unit current a slope that cancels the ring's. Not done yet, so DR1 is open and the rows fine_span and ramp_slips carry the risk.
   * - B3
     - The whole loop deck has no operating point that ngspice finds, because the dividers and detectors hold state on floating or regenerative nodes.
     - The loop bench sets every node by .ic from an operating point of the loop without its dividers and detectors and from a short run of those with the ring stopped (doc/failures.rst, F1).
