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
     - Ring bench figure drift_pct at tt, ss and ff (datasheet section 4). The model rows fine_span, ramp_slips and ramp_error are not built yet.
   * - DR2
     - high
     - With the unit current spreading 4 to 5:1 between ss at -40 °C and ff at 125 °C with R at ±20 %, the 3.8:1 control range cannot reach both 5.6 and 7.2 GHz.
     - The unit current scales as 1/R and is flat over temperature. Its spread over the six pairs of process corner and temperature end stays under 2.5:1.
     - Ring rows range_low and range_high at both temperature ends. Bias bench ``--spread`` prints the unit-current spread (datasheet section 4).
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
     - Logic bench case at N = 14 with band 16 at 5.7 GHz (not built yet). The divider bench reports the ratio outside the window (datasheet section 5).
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
     - Loop bench figure preset_residual_lsb, rows lock_typical and lock.
   * - DR12
     - medium
     - Repeating the 8-minute fit before a 10 to 20-minute transistor run passes the 30-minute run limit, and CI's critical path passes its aim.
     - The loop bench repeats only the fit that it needs and sets its own minutes. It falls back to the two-run substitute above 25 minutes a corner.
     - Loop bench figures cpu_open_s and cpu_closed_s, recorded in the datasheet.
