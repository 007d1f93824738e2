===========================
watchlock design failures
===========================

Each design failure met while building the loop is kept here with its cause and its fix.

F1 Loop deck without an operating point
=======================================

The first transistor loop deck stopped at the operating point with "timestep too small" after gmin and source stepping failed. Each block alone converged, except the dividers, and the runs that added blocks one by one failed once the dynamic divider, the TSPC counter, or a PFD fed by a kit gate was present. The dividers and detectors hold their state on floating or regenerative nodes, so the Newton steps of the whole deck diverge. The loop bench now sets every node by .ic from two runs that converge: an operating point of the top level with its dividers and detectors replaced by sources, and a 1 ns run of those blocks with the ring stopped and the reference low. The operating point of the whole deck is then solved with these nodes held. At ff, -40 °C, the bias and DACs together still failed at some codes, so the first of the two runs is repeated with a 10 GΩ shunt on every node where the plain point fails. The shunt moves I_osc by about 0.04 %.

F2 Supply step through a filter capacitor
=========================================

A first attempt started the loop deck with uic and .ic on the analog nodes only. pbias rose to 1.03 V at the first step and the ring stopped within 10 ns. With uic every node without a value starts at zero, so the supply also started at zero, and the 1 pF filter capacitor from pbias to vdd carried the 0.7 V supply step onto pbias. Its 400 kΩ filter then needs microseconds to recover. The fix is F1, which solves the operating point with the supply on.

F3 Steering during the alignment run
====================================

With the preset straps the logic left reset already in tracking, and prop_en was a decode of the state, so the proportional path steered while the logic was held in reset. The loop bench could not then hold the loop open while it placed the reference 100 ps after the divided clock. prop_en is now a register that follows the tracking state one reference edge later and is cleared by reset, so a preset loop starts steering on a known edge. The logic testbenches check the extra edge.

F4 Loop run too slow with kit buffers
=====================================

The first loop deck took about 7.7 s of CPU for each ns at a 1 ps step, which puts the 250 ns run over 30 minutes. Device evaluation took 85 % of the time (ngspice rusage), and neither KLU nor looser tolerances changed it. The 23 kit BUFx2 gates between the logic and the blocks were replaced by INVx1 gates, fed with active-low codes from the logic's bridges, which removed 92 transistors and 20 % of the time.

F5 Pulse breakpoints in long runs
=================================

A 35-cycle divider run driven by a pulse source stopped with "timestep too small" at a pulse breakpoint, and solver options did not help. The divider bench and the loop bench now drive their clocks from a sine squared up by kit inverters.

F6 PFD and BBPD first cuts
==========================

The first PFD's dynamic evaluate node left the operating point unsolved at ff, -40 °C and at tt with 0.735 V. A weak stacked keeper now makes the node static. In the first BBPD the full-swing divided clock turned one input device of the StrongARM latch off, and the regeneration time constant was 43 ps instead of 3 ps. A 1-fin always-on device now bridges the drains of the input pair.

F7 Loop run on a ring that no longer matched its preset
=======================================================

One 250 ns loop run took its preset from open-loop runs of an earlier ring netlist, and the ring was resized before the closed-loop run started. The ring then ran about 4 % away from the preset. Held by the proportional path alone, such an error needs a static phase error of Δf/f × T_ref / β, about 1300 ps, and the integral path moves under one LSB in 100 cycles. The loop settled with the divided clock about 1330 ps early, which the bench reads as 1170 ps late against the nearer reference edge (held error 1176 ps, spur -4 dBc). The bench was not at fault, but the run shows the loop's narrow hold range from a preset. The loop bench takes its preset and its closed-loop run from the same netlists in one run, and the sequencer must trim the fine code by counting before steering (doc/design_review.rst, R1 and R4).

F8 Fine DAC carry glitch from its own decoder
=============================================

The first fine DAC decoded the upper four code bits into its 15 unit selects inside the block, so the unit legs switched four gate delays after the binary legs. At the 255 to 256 carry the output lost up to 31 LSB for 30 to 40 ps, and the code-step deck of the DAC bench (band 0, kit inverters on the lines) read a glitch of 69 LSB at tt and 50 LSB at ss. The decoder and the line buffers held 168 of the block's 253 devices, which the loop deck paid for in CPU time. The logic now registers 5 binary and 15 thermometer lines beside the fine code, and each line drives its leg's switches through one local inverter. The glitch is 28 LSB at tt and 20 LSB at ss, and the block has 127 devices.

F9 DAC bench stopped at ff
==========================

At ff, -40 °C, the fine walk over codes 256 to 511 found no initial operating point with either edge time, and its fallback of one operating point per code failed at some codes, with ngspice naming node xband.gate0 each time. The bench ended with an error after about 1030 s of CPU. With the decoder moved into the logic (F8), the fine walk runs as a transient at ff and the bench completes in about 170 s. The band walk still stops with a time step too small at its first band edge at -40 °C, at the same node, and falls back to operating points, which now converge at every band code.

F10 Band search start inside the divide-by-3 region
===================================================

B_START was first taken as band 30, the highest band whose mid-code frequency lies under the hot window top of every corner in the divider table (8.758 GHz at ff). In the logic bench at ff, with the leg code trimmed at -40 °C and the search run at 125 °C, band 30 runs at 8.75 GHz at mid code against a model window top of 8.73 GHz, so the divider divided by 3, the first band read 104 counts and the search ended in SEARCH_FAIL. The window edges are bisected only to 1.4 %, so B_START is now 29, whose mid-code frequency is 2 % inside every hot window, and the same case locks on band 22.

F11 Divider legs of two devices too strong
==========================================

The first cut of the leaner divider legs replaced every stack of four ``rvt`` devices by a pair of ``sram`` devices with a 3-fin base and kept the 48-fin inverters. A 1-fin pair of ``sram`` devices carries 1.5 to 1.7 times the current of the former stack (operating points of one fin at 0.1 and 0.2 V), so the core ran at 4.0 to 5.0 GHz at code 3 (tt), and one code moved the rate by 11 to 27 % where the trim would land (free-running decks of the divider bench at the six corner and temperature points). The inverters were doubled to 96 fins and the base set to 6 fins, which brings the trim to codes 2 to 11 over the corners with steps of 4 to 14 %.

F12 Divider trim target centred at tt
=====================================

The trim target was first set so that the free-running rate centres the division window on 6.35 GHz at tt and 25 °C (3.92 GHz, the window then 0.96 to 2.73 times the free-running rate). At ff the rate at a fixed code is 28 % higher at -40 °C than at 125 °C, and the trim at -40 °C rounded 3.8 % low to code 1, so the high edge at 125 °C read 7.697 GHz, 1.3 % above its limit, while the cold low edges kept 10 to 15 % of margin. The target is now 4.05 GHz (CAL_TARGET 162), which balances the two ff margins, and the high edge at ff and 125 °C reads 8.639 GHz.

F13 Band search start against the ring's mid-code points
========================================================

The logic bench's ring model takes every band from the band ends of the ring table with one γ. A ring bench run at ff with the reworked bias put band 26 at fine 256 at 8.31 GHz at 125 °C, 4.5 % above the model's 7.95 GHz. With the model's ring raised by that ratio in a copy of the hot ring cases, bands 28 and 29 lay above the hot window top of 8.639 GHz (ff, trimmed at -40 °C), band 29 divided by 3, and the search from B_START ended in SEARCH_FAIL, while band 27 stayed 1.5 % inside. The ring bench now prints every band's frequency at fine 256 at its own temperature. At ff and 125 °C band 27 runs at 8.606 GHz and band 28 at 8.787 GHz (ring bench, schematic), against the hot window top of 8.639 GHz, and with the logic bench's model retyped from these values a search from band 29 or 28 ended in SEARCH_FAIL. B_START now resets to 27, 0.4 % under the top at ff, and the model takes every band's fine-256 frequency from the ring bench at -40, 25 and 125 °C.

F14 Bias slope against the ring's drift
=======================================

With the temperature-flat bias the ring drifted 10.6 to 11.3 % at tt, 13.4 to 15.4 % at ss and 7.4 to 7.9 % at ff over the served bands at fixed codes (ring bench, schematic), against the 4 % target. Timed alone on an ideal control current the ring slows by 12 to 14 % from -40 to 125 °C, and by more at the lower currents that serve the span at ss. Measured with the leg draining into ``ctl`` (bias bench), the unit current's slope was also 2.9 % lower at ss than at tt, because the band DAC legs lose current to triode when hot at 0.665 V. The attempts and their worst D over the served bands were the following. A larger PTAT share with the diode replica gave slopes of 11.0, 8.1 and 12.4 % at tt, ss and ff, the wrong way round for the ring (bias bench, not timed). A replica cascoded by two 1-fin devices at gate ``vss``, with the PTAT share at 2:3 and the V_GS/R share at 4:7, gave -0.8 to 1.3 % at tt, 0.6 to 5.6 % at ss and -3.0 to -2.2 % at ff, and with the share at 5:8 ss read up to 4.2 % and ff down to -4.3 %. A cascode of three 1-fin devices met the corners (worst 3.0 %), but its slope moved from 14.7 to 7.3 % at tt as R went from 0.8 to 1.2, and its current departed from 1/R by 13.5 %. The design kept adds 12 kΩ, which scales with R, in series with the two-device cascode and sets the V_GS/R share at 8:13. It reads -1.81 % at tt, 3.18 % at ss and -3.09 % at ff, and its slope at tt moves from 13.5 to 9.9 % over R.

F15 Ring bench measured a run that ended early
==============================================

One point of the ring timed on an ideal current at ff, -40 °C read 5.08 GHz at 144 µA between neighbours at 4.2 and 3.5 GHz. The transient had ended on a NaN near its stop time, and the last points of the broken run crossed the threshold, so both measures succeeded and the retry at half the step ceiling never ran. The same check ordered the retries of the earlier bench. A run that ends early is now never measured.

F16 Whole-chain transient without an operating point at ss
==========================================================

At ss, -40 °C, the transient at band 16, fine code 511 found no operating point after gmin stepping, source stepping and the pseudo-transient, while the plain operating point just before it converged by source stepping. The retries of the bench changed only the step and the stop time and ended with a failed point. A transient whose operating point fails is now repeated with gmin stepping off, which solves it by source stepping.

F17 Bias start-up run with the leg into ctl
===========================================

With the measured leg draining into the stopped ring's ``ctl``, the start-up run stopped with a time step too small at node xbias.core_a_mid near a 0.42 V supply at ff, -40 °C, and at some other corners. The waveforms were smooth up to the failure, and largest steps from 2 to 0.25 ns, gear, a smaller xmu and 0.1 to 1 TΩ shunts on every node all stopped at the same point. The same circuit with the leg into vdd/2 runs at a 2 ns step. The start-up run now drains the leg into vdd/2 and settles against that circuit's own operating point, and the DC figures keep the leg into ``ctl``.

F18 Whole transistor loop over its CPU bound
============================================

The loop bench first cut its cost inside the whole transistor run: the preset from the oscillator alone (3 times cheaper than the whole deck, and 2.4 ppm from it in frequency at band 22, fine 160, tt), a 2 ps step ceiling, 80 reference cycles and the fine decoder moved into the logic. The run from the 100 ps step still took 2024 s of CPU at tt on this machine (1952 s of it the closed run), against 30 minutes for the whole bench. The fine DAC's 104 fewer devices cut the closed run by about 2 %, not the quarter that a count of devices gave, and the machine read the 1 ps deck at 15.3 s a ns against 8.4 s in the first build. The bench now makes the specification's two runs in its place, a settling run with a behavioural oscillator and dividers and a short transistor run from lock (datasheet, section 4.1), and the whole run stays a make target.

F19 Settling run stalled at a coarse step
=========================================

The settling run has no 7.2 GHz waveform, so it was first run at a 10 ps ceiling. It stopped with "timestep too small" at the first divided-clock edge, and at 5 ps and 3 ps at the first divided or reference edge, with trap or Gear, with kit or plain inverters in the clock paths and with the logic's bridge delays at 10 ps. At 2 ps it ran at tt and ss, and at ff it stopped 58 ns into the run. In the first clean-clone CI of the two-run bench the transistor run from lock also stopped at 2 ps at ff, which failed the rows lock and reference_spur there. Each run is now repeated at a 1 ps ceiling where the 2 ps run stalls, which takes the loop bench at ff over 30 minutes of CPU.

The cause was found at ff. The settling run stopped at 5.675 ns and the run from lock at 6.451 ns, each about 20 ps after the edge that gives the first steered pulse, while the PFD's ``dn`` rose and the steering sink's switch drives (``dnon``, ``dnoff``, ``nsnk``) handed its current from ``npark`` to ``ctl``. Every step before the stop sat at the 2 ps ceiling, because ngspice's default chgtol of 10 fC is above the charge of every local net, so the truncation error never shortened a step and each edge was crossed in one step. The Newton solve across that edge ended in NaN, and every retry down to 2e-23 s failed as well, because the OSDI devices are evaluated from the last iterate. The same deck with one breakpoint 8 fs after the last good point ran on, and itl4 of 4 to 100 made no difference. The settling run now sets chgtol = 1e-16, which steps its edges at 0.3 to 1 ps. The run from lock keeps the default, because at 1e-16 its divider nets hold the step as short as a 1 ps ceiling would, and it gets breakpoints every 3 ps from 30 ps before to 80 ps after each reference edge instead. Both runs then finish at 2 ps at ff, and the loop bench takes 1171 s of CPU there and 1116 s at tt. Against 1 ps runs of both decks from the same preset at ff, the held error moved by 0.021 ps and the output frequency by 0.017 %, within the plan's 0.5 ps and 0.05 %. The run from lock read a settled error of 4.56 ps and -56.6 dBc at 2 ps against -7.14 ps and -41.5 dBc at 1 ps, because the 1 ps ring runs about 0.04 % faster than the 2 ps preset assumes. The 1 ps fallback stays for both runs.

F20 Operating point crash with an integrator in the oscillator
==============================================================

The first behavioural oscillator integrated its frequency with the XSPICE int model, fed from the control diode's current. The operating point of the deck failed and ngspice stopped during gmin stepping with "corrupted size vs. prev_size". With a capacitor integrator the point also failed, because each Newton step's control current swung the phase, and so the divided clock, by many cycles. The frequency deviation is now held at zero until time zero is passed and charges a 1 pF capacitor with a 1 TΩ leak. The point then converges, with the 10 GΩ shunt of F1 at all three corners.

F21 Jitter peaking with the boost at its reset value
====================================================

The phase-domain model (model bench, 7.2 GHz, 2 ps peak modulation) reads a peaking of 2.03 to 3.46 dB at σ_t = 1 ps and 3.79 to 5.29 dB at 0.5 ps with the boost at its reset value, a step of 8 Ki after 12 equal decisions, against 0.80 to 1.32 dB with the boost off, at every corner. The gain peaks near 3.3 MHz, where the loop follows the modulation with runs of 12 or more equal decisions, so the boost raises the integral gain of the small-signal response. The boost cannot simply be turned off: with the step at Ki the ramps at tt hold 399 to 906 ps, and with 4 Ki after 12 decisions the peaking is 2.38 dB at 0.5 ps and the ramps hold up to 129 ps (model bench with ``--boost-field 3`` and ``1``, tt). The model that is now in the project read the same with the old reset value, 3.73 to 4.00 dB at σ_t = 0.5 ps and 1.91 dB at σ_t = 1 ps at ss, and 1.41 dB at tt with 4 Ki after 24 decisions. The boost now resets to a step of 2 Ki after 12 equal decisions, which gives at most 0.85 dB at every corner while the ramps hold under 4 ps. With the boost disabled the ramps at ff hold 139 to 262 ps, so a boost is still needed.

F22 Bandwidth under 6 MHz at ss
===============================

With the first steering source, at ss and 125 °C, the source added 0.066 and removed 0.073 of I_osc at the code that locks 7.2 GHz (operating points of the stopped ring with the steering source held on, model bench), so β was 0.061 up and 0.073 down against the plan's floor of 0.095, and the model read a bandwidth of 5.92 MHz with the boost off. The up source lost its headroom at the top of the control range when hot, as DR15 found. A source that servoed the up source's gate on a replica whose drain sat at ``ctl`` read shares of 0.102 and 0.088 there, β of 0.091 and 0.089, and a bandwidth of 7.23 MHz at ss, but it was not kept (F26). With the present source and the PFD's reset through a resistor (F25), whose gain near zero is 1.30 to 1.34, the model bench reads a bandwidth of 8 MHz at ss (doc/model.rst).

F23 Output frequency read at the settled error
==============================================

When the run from lock was first judged by the share of the error removed a cycle, the fit's settled error was stored in the name that held the crossing level VDD/2, and the output frequency of that run was then read at a level of a few picovolts. The output's flat low rail crossed that level at random, the frequency read 2 to 3 times 7.2 GHz, the lock check failed and the loop bench exited with 1 at every corner in the clean-clone CI, so lock, lock_typical, reference_spur and power gave no value. The output figures now come from one function that reads the crossing level itself, shared with the whole transistor run, and a pytest case with a synthetic run from lock checks the frequency at two settled errors of either sign.

F24 Fast-ring case with a crossing
==================================

The logic bench's case of a ring with no crossing scaled the ring 2.4 times at N = 18. With the ring table taken through the ring bench's 25 °C run, band 0 ran at 7.10 GHz at mid code, under the 7.2 GHz target, so the search found a crossing, tracked, and the case failed 2 checks. A scale that puts band 0 over 7.2 GHz also puts some bands in the divide-by-3 region, where they read slow at N = 18, and the search then ended in SEARCH_FAIL at band 8. The case now takes its scale from the ring table and runs at N = 14, where the divide-by-3 region reads fast, and the false crossing at N = 18 is a case of its own.

F25 PFD reset runt pulse
========================

A PFD reset made of the NOR alone, with a 4-fin stack driving the reset gates, ended the reset so early that at ss ``up`` crossed vdd/2 for only 10.6 ps and ``upb`` never crossed, so the detectors bench's measurements failed. The NOR now drives the reset gates through a 15 kΩ resistor, which sets a large part of the overlap (19.2 ps at tt, 23.7 ps at ss, 15.6 ps at ff).

F26 Servoed up steering source with a fixed charge
==================================================

A second steering source gave the up side its own reference leg, a 2/30 copy of I_osc into a 50-fin PMOS whose drain an amplifier held at ``ctl``, and put every mirror gate on a filtered copy of ``ctl`` (50 kΩ, 50 fF). A steering bench driven by the PFD read the up and down shares within 3.9 % of each other at band 0, 16 and 31 at every corner (0.111 and 0.113 of I_osc). The loop bench passed at tt, ss and ff, but the up switch delivered 7 to 18 ps of Ip each cycle beyond its share, so the loop settled with the divided clock 5 to 7 ps early, every judged decision was early, and the held error at tt rose from 3.9 to 10.6 ps. The source also added 13 devices, and the loop bench's CPU rose by about 15 %, to 2932 s at ff. It was not kept. The present source is one tenth of the ring's control devices, and at the codes that give 7.2 GHz its shares read 0.100 and 0.094 (tt) and 0.098 and 0.100 (ss) in the model bench's fit.

F27 Cold start without reference jitter at ss
=============================================

In the model, a cold start at ss and N = 18 with a noiseless reference never raised LOCK in 24 000 cycles. The phase alone had to cross the BBPD's 0.84 ps hysteresis to change a decision, and runs reached 383 equal decisions against the 32 that LOCK allows. The cold starts now carry seeded jitter of σ_t = 1 ps at the reference, which stands for the jitter that the detector sees in the loop, and the same run locks after 9995 cycles. Whether the 32-cycle rule of LOCK should also hold in a loop with less jitter is still open.

F28 Divider window from a fixed rate and from a sweep
=====================================================

The model bench's fit sweeps the divider's input upward, and at tt, 125 °C and leg code 4 the divider kept dividing by 2 up to 9.70 GHz, while the divider bench, which starts each point at a fixed rate, read division by 3 from 9.0 GHz and a top of 8.64 GHz. The low edges agree within the sweep's resolution (4.60 against 4.76 GHz). A running divider can therefore hold division by 2 above the window that the sign-off rows judge, and a disturbance there can leave it dividing by 3 until the ring slows. The model counts a slip against the swept window, and its ramps stay at 5.6 to 7.2 GHz, far inside both. The rows keep the divider bench's fixed-rate window, which is the smaller.

F29 Fit decks stalled at their first step ceiling
=================================================

Two of the model bench's fit decks stopped with "timestep too small". The duty deck starts from all-zero initial conditions, and its kit drivers stalled at 50 steps a cycle at tt and at ff, -40 °C, so it now runs at 80 steps a cycle. The steering deck on the replica ring stalled at node ``en`` at ff, -40 °C with a 1 ps ceiling, and is repeated at 0.5 ps where that happens, as the ring bench does.

F30 Model faster than the settling run
======================================

The loop bench's first model comparison read model_error_pct of 23.75 % (tt), 37.4 % (ss) and 20.6 % (ff), against 20 %. The model settles from the 100 ps step with τ of 20.9 to 22.0 ns, the settling run with 27.7 to 33.4 ns, and the curves e - e∞ differ by 8.5 to 15.4 % of the step, so the τ term sets the figure. The transistor run from lock removes 0.138 to 0.238 of its error a cycle near its settled point, which is closer to the model's 0.11 to 0.12 than to the settling run's 0.075 to 0.09. On the bench's preset deck at tt, with the DACs feeding ``ctl`` and ``up`` or ``dn`` held high, the steering shares read 0.097 and 0.087, about 5 % under those that the model takes from the replica ring, which accounts for about a quarter of the gap. The rest is not isolated: the settling run leaves out the ring stages' gate load on ``ctl``, and the PFD's gain at large errors is taken from its overlap and its gain near zero. No fix is in yet, so model_agreement stays in signoff/pending.

F31 Settled share against the preset's own residual
===================================================

The loop bench's preset was moved by the integral path's settled share (DR32), worked out from the model's PFD and BBPD equations at the BBPD's threshold with the parameters that the bench measures at the corner: steering shares of 0.0996 up and 0.0980 down, an overlap of 19.2 ps, a gain near zero of 1.334 and a BBPD offset of 0.89 ps at tt. The share came to +35 ppm, 0.071 of a fine LSB. At tt the settling run's judged decisions then read 0.925 early with a run of 37 equal ones, against 0.8 and 32 from the open-loop preset, with a held error of 4.28 ps against 3.90 ps, and the run from lock read -53.6 dBc against -57.4 dBc (loop bench at tt). The settling run settles at e∞ = -1.6 ps, which puts the ring at the preset code about 70 ppm fast in the closed-loop deck (worked out by hand from e∞ and the measured shares), the other way and twice the size of the computed share. The preset's own residual, from open-loop frequencies read over a few nanoseconds at a 2 ps ceiling on the ring, bias and DACs alone, is therefore as large as the share that it should carry. The change was not kept. Reading the frequency at the preset code in the closed-loop deck itself, with the loop held, is the next attempt.

F32 Model steering and PFD taken from the wrong conditions
==========================================================

The gap of F30 came from two parameters that the model took from conditions other than the loop's. Edge by edge at tt, the settling run removed 0.088 of its error a cycle with an offset of -0.19 ps, and the model 0.106 with +0.32 ps, so the slope and a fixed offset a pulse both differed. The settling deck itself was ruled out first: 100 ps dn pulses on the preset deck (bias and DACs feeding ``ctl``) moved the phase by 9.21 and 9.20 ps at tt with the transistor ring and with the settling run's behavioural ring, within 1 % at every corner, so the missing gate load on ``ctl`` is not a cause.

The steering shares had been measured on a ring fed by an ideal control current. In the loop the DACs feed ``ctl``, and their output current rises as a dn pulse pulls ``ctl`` down, so the dn share fell from 0.098 to 0.093 at tt and from 0.101 to 0.086 at ss once the ring was fed by its own bias and DACs at the code in use. With those shares (second attempt) model_error_pct read 19.10 % at tt, and a rerun of the model alone against the stored settling runs read 24.20 % at ss and 17.07 % at ff.

The model had also assumed that the PFD's long pulse exceeds a large error by (g0 - 1) t_ov, 6.4 ps at tt, 9.0 ps at ss and 5.4 ps at ff. The detector decks at ±50 ps of skew give 3.8 and 2.2 ps (tt), 5.4 and 3.5 ps (ss) and 3.1 and 1.7 ps (ff) for the early and late sides, flat from 20 to 100 ps. The model now takes both sides from those decks (third attempt), and the loop bench read model_error_pct of 14.41 % (tt), 18.18 % (ss) and 12.43 % (ff), and 14.47 %, 18.20 % and 12.54 % in the clean-clone CI with the settling run's chgtol of F19, with τ of 24.4, 27.3 and 24.3 ns against 28.5, 33.4 and 27.7 ns in the settling runs. The remaining slope gap of about 7 % at ss is not isolated. The model bench's fit costs about 23 s more CPU a corner for the two measurements.

F33 Values read after a failed operating point, and logic that did not load
===========================================================================

ngspice carries on after an ``op`` that fails, and a device parameter read after it still holds the last Newton iterate. A small deck whose node has no DC solution echoed 1.168 A there (tests/cases/op_no_solution.sp). The ring bench reads the control current this way after each ``op`` of its level decks and before each transient, and it excused the failure through the errors that its retried transients give ("simulation(s) aborted", "timestep too small"). Such a current would have chosen the timed band pairs and entered the model's band table. No failed ``op`` was found in the logs of the ring bench at tt, whose figures are unchanged. A failed operating point ("DC solution failed" from ``op``, or an ``op``, ``dc``, ``ac`` or ``noise`` analysis reported as aborted) now fails every ngspice run, whatever the bench allows. A transient that fails to start stays excusable, because the ring bench retries it and measures only a run that reached its stop time.

The loop bench's logic card named the compiled logic by ``simulation="ivlng" sim_args=["<path>"]`` on one line. On a code model's ``.model`` line ngspice keeps the case of quoted text only when the line holds exactly one pair of quotes. Otherwise, and on every continuation line, it lowercases the whole line, so a run folder with a capital letter lost the path. Icarus then reported "Unable to open input file", d_cosim reported 0 ports ("mismatched XSPICE/co-simulator input counts: 16/0") and held every output low, and ngspice exited 0 (the loop bench's alignment deck at tt, run in a folder with capitals) or hung at the end of the run (15 of 20 tries of a small deck). The model bench's Verilator card holds one string and kept its case. Each d_cosim card is now written with the one string that may hold capitals alone on its ``.model`` line and every other string on a continuation line, and a card with two such strings is refused. A co-simulator that does not load, or whose port counts differ from the instance, fails the run, which is killed at the first line that reports it. ngspice's stdout is line-buffered (``stdbuf -oL``) so that such a line arrives as it is written.

F34 Preset restart with the former fine code
============================================

A preset loop that was restarted, by the restart bit or by a change of N, reloaded its band and leg codes from the registers but kept the fine code of its first start. The sequencer copies FINE_LO and FINE_HI into its own fine register while in idle, and the accumulator loads that register while steering is off. A restart leaves idle after one cycle, on the same edge on which the copy is taken, so the accumulator took the copy made before the registers were written. In the logic bench, a loop preset at N = 18 on band 22, given band 18 and fine 254 and then N = 16, tracked from band 18 with its former fine code (272 against 254) and missed lock within 20 windows. In idle the accumulator now loads the registers directly, as the fraction bits already did.

F36 Divider settling set by a faulty centre
===========================================

The divider bench dropped 8 input cycles of settling before its check of division by 2, where the healthy divider needs 2. With 4 cycles, the planted fault divider_phases made a wrong output period 7.17 cycles into its centre deck at ss and -40 °C, and a failed centre point stopped the bench with an error instead of giving a figure, so the fault gave no figure at all. The settling was raised to 8 cycles so that this centre passed and the fault was caught at the high edge instead. A bench whose settling is chosen to let a fault through hides every fault that shows only at the centre, and it paid for 5 cycles in every window run. The same walk never checked 5.3 or 7.6 GHz themselves, so a hole holding 7.6 GHz between its steps at 7.407 and 7.999 GHz would have passed.

A failing point now gives a failing figure. When the centre fails, both edges read as the centre, 6.350 GHz, which fails divider_low and divider_high, and only a run that cannot be completed stops the bench. Each walk also checks its own limit in its place among the steps. The settling was then read on the 82 window decks of the six runs at tt, ss and ff at both temperature ends. The last wrong period after power-up starts within 1.38 input cycles in every deck that divides correctly, and 2 to 7 settling cycles give the same decisions as 8 in all of them. The bench now drops 3 cycles. With the fault applied it reads 6.350 GHz for both edges at ss and -40 °C, and 5.372 and 7.407 GHz at ss and 125 °C, where both limit points fail, so the fault fails divider_low and divider_high at both ends without an error.

F37 Model steering shares from long pulses
==========================================

The model took its steering shares from one 100 ps pulse of each source. Near lock the PFD makes pairs of pulses, both sources on for its overlap and one of them longer by a few ps, and the ring answers such a lead differently. Pairs with leads of 2, 6 and 10 ps on the ring fed by its own bias and DACs at the preset code read shares of 0.082 up and 0.098 down at tt, 0.064 and 0.086 at ss and 0.086 and 0.106 at ff (schematic, loop bench), against 0.094 and 0.093, 0.075 and 0.086 and 0.099 and 0.094 from 100 ps pulses (the loop bench in the clean-clone CI). The up path is therefore weaker near lock than the steering bench's static shares (0.097 and 0.087 at tt) say.

The loop bench now fits the model's shares from such pairs (first attempt at the model against the transistors, DR37). Against the transistor runs stepped 20 ps each way from lock, the model then reads β_up 0.082 and β_down 0.137 at tt against 0.090 and 0.125 on transistors, a stepped comparison of 9.5 %. At ss it reads 0.048 and 0.130 against 0.072 and 0.129 (32.9 %), and at ff 0.092 and 0.132 against 0.086 and 0.115 (14.4 %) (loop bench at each corner). On the 100 ps step the model with the short-pulse shares settles faster than before: against the whole transistor run it reads 8.68 % (tt), 7.39 % (ss) and 13.13 % (ff) (make loop-full), against 5.0 % at ss and 4.4 % at ff with the 100 ps shares in the design review's runs, and against the settling run 20.0 % (tt), 19.23 % (ss) and 25.74 % (ff), against 14.47 %, 18.20 % and 12.54 % with the 100 ps shares in the clean-clone CI. The large step is steered by long pulses and the settling part by short ones, so no single pair of shares serves both. The model bench then still took its shares from 100 ps pulses, so its bandwidth was that of long pulses, until F45.

With the steering sinks of 4 over 3 fins (F41) the loop bench reads β_up 0.109 and β_down 0.142 on transistors against 0.109 and 0.161 in the model at tt, 0.092 and 0.155 against 0.086 and 0.147 at ss, and 0.110 and 0.133 against 0.118 and 0.146 at ff, stepped comparisons of 13.4 %, 6.7 % and 9.5 %. The settling comparison reads 19.40 %, 21.80 % and 21.55 %, so model_error_pct is 19.40 % (tt), 21.80 % (ss) and 21.55 % (ff), and the row model_agreement is met at tt only (loop bench at each corner).

F38 Loop bench over its CPU share with the stepped runs
=======================================================

The first loop bench run with two runs stepped 20 ps from lock, each 20 reference cycles long beside the run from lock at -5 ps, took 2016 s of CPU at tt, of which 358 and 360 s the two stepped runs, against 1348 s in the clean-clone CI, whose 152.9 minutes of CPU (9174 s) leave about 7 minutes under the 160-minute bound for all three corners. The stepped runs cannot give the spur, the power or the frequency check in place of the run from lock, because their error still decays by 10 to 15 ps over their last 16 cycles: they read +0.032 % and -0.039 % and -46.7 and -45.1 dBc there, against -0.012 % and -56.6 dBc in the run from lock, so the run from lock stays. Four changes pay for the stepped runs:

- The stepped runs last 14 cycles. The joint fit of the same tt runs cut to their first 12 steered edges read β_up 0.091 and β_down 0.122 against 0.095 and 0.122 over 18 edges, and 0.086 and 0.125 over 10, 0.073 and 0.150 over 8, so 12 edges is the shortest window at which the fit holds.
- The settling run steps at a 10 ps ceiling with its chgtol of 1e-16, which steps every edge by the truncation error (F19). At tt it held 3.905 ps against 3.894 ps at 2 ps, with a settled error of -0.023 against -0.024 ps, in 277 s of CPU against 690 s, and at ss 6.187 ps against 6.184 ps in 269 s against 677 s. At ff its alignment stopped at 10 ps with a time step too small, and at 5 ps it held 3.027 ps against 3.020 ps in 404 s against 769 s. The run therefore falls back from 10 ps to 5, 2 and 1 ps.
- The settling run's core, whose plain operating point failed at tt, ss and ff in every run after 45 to 48 s of CPU, goes to the 10 GΩ shunt at once. Its figures do not change, because the failed point gave nothing to the run.
- The three runs from lock share one alignment of the whole deck and one initial state.

With these changes the whole bench took 1339 s (tt), 1297 s (ss) and 1710 s (ff) of CPU, of which 888 to 1111 s the three runs from lock, against 1348, 1287 and 1446 s in the clean-clone CI, 265 s more over the three corners. The settling run at ff stalled at 10 ps and ran at 5 ps. With the rest of that CI unchanged, CI would take about 157.3 minutes of CPU. With the steering sinks of F41 the bench took 1347 s (tt), 1269 s (ss) and 1516 s (ff), and the settling run at ff ran at 10 ps.

F39 Ring phase and PFD in the loop
==================================

Block decks at tt were run to find where the model still misses the stepped runs (second attempt, no change to the model yet).

The ring answers a pulse according to the phase of its cycle at which the pulse arrives. Pairs with a 10 ps lead on the ring fed by its own bias and DACs (0.5 ps ceiling, since 1 ps stopped with a time step too small), started at twelve phases of the ring's cycle, moved the edges by 0.069 to 0.081 ps per ps of up lead and by 0.084 to 0.140 ps per ps of dn lead. In the run from lock at tt, ``dn`` rises 0.805 of a ``clk_out`` cycle after its rising edge, where the decks read about 0.081 up and 0.100 down, within 4 % of the slopes that the bench's pairs give at tt (0.084 and 0.100). The ring's phase is therefore not the missing part at tt, but it can move the dn share by ±25 % at another corner or code.

The PFD in the loop is not the PFD of the detector decks. In the transistor runs from lock at tt, the lead of the longer pulse over the shorter is 19.3 ps at an error of +20.4 ps and 25.7 ps at -19.2 ps, and it is zero near an error of +3 ps measured at the vdd/2 crossings of ``ref`` and ``div_clk``, so the PFD's zero lies about 3 ps from the loop's and its lead rises about 1.1 ps a ps from -20 to +20 ps. The detector decks, which drive both inputs through kit inverters, give a gain of 1.33 near zero and an excess of 2.2 (late) and 3.8 ps (early) at large errors, and the model puts the zero at 0. In the loop the divided clock comes from the TSPC counter, with its own edge and load. The model's β_down, 10 % over the transistors' at tt, follows from its gain near zero, where the down-stepped run spends most of its cycles. A detector deck whose divided clock comes from the counter, and the gain and zero that it gives in the model, are the next attempt.

Both the transistor and the model runs carry the fine code's dither from the modulator, which moves the error by about ±0.6 ps from cycle to cycle. The joint fit's residual is 0.50 ps on transistors and 0.60 ps in the model at tt, and it limits how finely 12 steered edges can read β.

F40 Up path short at ss, read with the PFD driving the steering source
======================================================================

The steering bench now drives the steering source from the PFD itself, fed by a reference and a divided-clock edge at a set skew, at both ends of the control range (5.6 and 7.2 GHz) and at every corner (watchlock oscillator, section 4). On the source of the first build it read β from 0.080 (up, 50 ps, ss at 7.2 GHz) to 0.119 (dn, 20 ps, ff at 5.6 GHz), and up and dn up to 12.2 % apart (ff). At ss and 7.2 GHz the up source held on raised the control diode's current by 0.076 and dn held on lowered it by 0.078, because its 8-fin stack on ``ctlp`` and its switch share the 0.223 V between ``vdd`` and ``ctl``, and the stack copies the ring's PMOS diode, which carries 4 to 9 % less than the control diode at ss (DR14). β at 50 ps was 0.080 up and 0.082 dn there, both under 0.095. These figures were read with the measured cycle at one phase of the ring (F44). Over four phases the same source and PFD read β from 0.078 to 0.112 at ss, with 0.078 up against 0.086 dn at 7.2 GHz and 50 ps, as the design review found, and the up and dn mirror ratios there were 0.085 and 0.099. At tt they read 0.095 to 0.112, with up and dn within 4.8 %.

At tt the same bench read β_up 0.104 to 0.107 and β_dn 0.098 to 0.108 at 20 ps, so the up path is not short there, while the design review's loop runs from lock read 0.079 up against 0.102 dn. The difference is not isolated. The PFD's net pulse rises 1.30 times the error within about 5 ps of its zero and about once beyond, so a run that settles a few picoseconds to one side of the PFD's zero sees the steep part on one side only. The loop bench's β at about 20 ps is read there later.

F41 Up source from its own diode, first sizes
=============================================

The up source was given its own reference: a copy of the control diode (the dn sink's stack, gate ``ctl``) sinks its share of I_osc from a wide PMOS diode, 40 fins in series with 40, and the up source is an equal copy of that diode. At 0.3 to 0.8 µA a fin the diode's V_SG (0.24 V at ss, 0.27 to 0.28 V at tt, 0.30 to 0.31 V at ff from the gm/ID tables) is close to ``vdd`` - ``ctl``, so the copy works at about its diode's own V_SD. At ss its mirror ratio is 0.118 with ``ctl`` at its top against 0.124 at 5.6 GHz. All figures below are from the steering bench on the schematic, with the measured cycle at one phase of the ring (F44).

- With the up switch widened to 16 fins the up source held on rose from 0.076 to 0.089 of I_osc at ss and 7.2 GHz, but a zero-error cycle then left 7.4 ps of Ip (ss, 5.6 GHz) against 1.1 ps before, from the switch's channel charge. The switch stays at 8 fins (2.8 ps).
- PMOS dn switches driven like the up switch cut β_up at 20 ps to 0.080 to 0.085 at ss, 21 % under dn, with 12.2 ps of Ip a zero-error cycle. Not kept.
- Reference and dn sink of 4 over 4 fins (0.133 of I_osc) put every β at ss within 0.111 to 0.143, but read 0.157 at tt and 0.160 at ff (dn, 20 ps, 5.6 GHz, with the PFD of the first build), at the upper limit, and up and dn 9.1 to 11.6 % apart. Not kept.
- 4 over 3 fins read 0.0955 at ss (dn, 50 ps, 7.2 GHz), and 0.0938 with the PFD of F42, at one phase of the ring.
- 5 over 3 fins put every β within 0.107 to 0.144 over four phases of the ring, but the model bench, which fits its shares at each corner, then read bandwidths of 11.13 to 11.40 MHz at tt, 10.33 to 10.50 MHz at ss and 12.57 to 12.84 MHz at ff, over the row's 12 MHz at ff (model bench on that netlist). Not kept.

Sinks of 4 over 3 fins, with the up park replica to match, were kept. Over four phases of the ring they read β from 0.099 to 0.131, with up and dn within 6.3 % (tt), 4.4 % (ss) and 8.7 % (ff) (steering bench), and the model bench reads bandwidths of 10.06 to 10.18 MHz (tt), 9.46 to 9.59 MHz (ss) and 11.12 to 11.41 MHz (ff). Both the floor of β at ss and the bandwidth at ff are now within 5 % of their limits, because β still moves by 1.3 times between the corners and ends.

F42 PFD reset stack order
=========================

The PFD's reset NOR had one PMOS stack with ``up_low`` at the top. When ``ref`` came first the stack's middle node was already charged when ``div`` arrived, and when ``div`` came first it had been pulled down to the reset node, so the reset came later. A long dn pulse then exceeded its error by 1.4 to 1.9 ps more than a long up pulse (F32), which made β_dn larger than β_up at the same error. The pull-up is now two 2-fin stacks in opposite order, with the same load on each input. At tt the net pulse reads 22.53 and 52.72 ps at +20 and +50 ps against -22.56 and -52.74 ps at -20 and -50 ps (detectors bench), and the overlap and the gain near zero are unchanged (watchlock phase detectors and output buffer, section 4). The gain near zero stays at about 1.3, because the later output still ends up to 2.8 ps earlier within 10 ps of zero error. No change that lowered it was found in the time spent.

F43 Steering sources gated by filtered ctl
==========================================

With the sources of F41 gated by ``ctl`` itself, each pulse moves ``ctl`` and with it its own current, up and dn in opposite ways, and up came out 9 to 12 % stronger than dn at 7.2 GHz and 50 ps (9.1 % at ss, 11.7 % at tt, 11.6 % at ff, steering bench). The reference and the dn sink were put on a copy of ``ctl`` filtered by 10 kΩ and 100 fF. At ss the gap fell to 3 % at 7.2 GHz, but at tt and 5.6 GHz dn then exceeded up by 11.6 % at 20 ps, so the gap moved and did not close. The 100 fF also stores part of every pulse's charge and returns it over about 1 ns, and the edge shift still moved by 0.09 to 0.12 ps over the averaged edges, more than the bench allows. Not kept. Part of the gap lay past the steering source: with the sources of F41 at tt and 5.6 GHz, the charge steered into ``ctl`` at 50 ps of error was 0.132 of I_osc times the error up and 0.128 dn, yet β read 0.125 up and 0.132 dn. F44 gives the cause.

F44 Steering β read at one phase of the ring
============================================

The steering bench first placed every measured cycle at 1.4 ns, so each pulse fell at one phase of the ring's cycle, and that phase differed from end to end and corner to corner. ``ctl`` settles in a fraction of a ring period of 139 to 179 ps (about 25 ps, estimated from its load and the control diode's gm), so the edge shift that a pulse leaves depends on where in the cycle it falls. At tt and 5.6 GHz, with the measured cycle moved by 45 and 90 ps, β_up at 50 ps read 0.125, 0.137 and 0.143 and β_dn 0.132, 0.117 and 0.127, so up over dn ran from 0.95 to 1.17 with the steering source unchanged. The 9.1 to 11.7 % gaps of F43 were read at one phase each. The bench now places the measured cycle at four phases a quarter of a ring period apart, gives β as their mean, and prints the spread over the phases. In the loop each pulse falls at one phase, set by the divider's delay, so the loop's β can lie anywhere within that spread. Over four phases the kept source of F41 reads β from 0.107 to 0.144 and up and dn within 6.4 % (tt), 4.3 % (ss) and 9.0 % (ff), with a spread over the phases of 8 to 24 % (watchlock oscillator, section 3.3).

F45 Model shares tilted by a shared intercept
=============================================

The loop bench fitted the model's steering shares with one line through every pulse pair, shift = a + b_up lead_up + b_dn lead_dn, so both sides shared the intercept a (F37). The loop bench's steering deck at tt was run once more outside the bench with leads of 20, 40 and 80 ps added to 2, 6 and 10 ps (the ring, bias and DACs at the preset code, schematic). The pair with no lead moved the edges by 0.135 ps. Fitted on lines of their own over the leads of 2 to 10 ps, the up pairs read 0.094 ps plus 0.0968 ps per ps of lead (edges earlier) and the dn pairs 0.207 ps plus 0.1073 ps per ps, because the first picoseconds of a lone pulse move the edge more than its slope says, and by different amounts on the two sides. The shared intercept, 0.145 ps, tilted the slopes to 0.1033 and 0.1153, that is shares of 0.1013 and 0.1133 against 0.0950 and 0.1054 from lines of their own. Over leads of 20 to 80 ps the dn pairs read 0.1076 ps per ps, so the steeper figure came from the fit and not from the source.

In the settling run at tt, the change of error a cycle against the dn pulse's lead fits 0.100 to 0.103 ps per ps over the first 14 to 30 steered cycles (a line with a constant and the modulator's alternation), against 0.116 to 0.118 in the model with the shared intercept. The same deck with the settling run's behavioural ring in place of the transistor ring read 0.102 ps per ps at dn leads of 20 to 80 ps, about 6 % under the transistor ring's 0.108, so that part of the gap lies in the settling run's own oscillator and not in the model.

Each side is now fitted on a line of its own, and the pair with no lead gives the overlap's shift (third attempt at the model against the transistors). The loop bench at tt then read model shares of 0.0943 up and 0.1050 down, model β of 0.101 up and 0.150 down against 0.109 and 0.142 on transistors, a stepped comparison of 7.28 % (13.38 % before) and a settling comparison of 11.74 % (19.40 % before), so model_error_pct 11.74 %, while held error, spur and power did not move (2.285 ps, -57.86 dBc, 1.829 mW). The model's change of error a cycle against the dn lead is now 0.107 to 0.109 ps per ps in the settling comparison at tt.

The model bench now takes its shares from the same pulse pairs at band 16, fine 256, in place of one 100 ps pulse of each source (F37), so that the bandwidth and peaking rows stand on the model that the loop bench compares with the transistors. In the clean-clone CI of af27c2e the loop bench read model_error_pct of 11.74 % (tt), 11.95 % (ss) and 14.40 % (ff), with stepped comparisons of 7.28, 10.46 and 0.96 % and settling comparisons of 11.74, 11.95 and 14.40 %, so the row model_agreement is met at every corner. The model bench read bandwidths of 10.03 to 10.29 MHz (tt), 8.93 to 9.05 MHz (ss) and 11.20 to 11.41 MHz (ff) with peaking of at most 0.68 dB, against 9.46 to 11.41 MHz and at most 0.61 dB from the 100 ps pulses in the clean-clone CI of 944a910. ``make loop-full`` at tt, ss and ff agreed with the model on the 100 ps step within 1.66, 1.85 and 2.62 %, against 8.68, 7.39 and 13.13 % with the shared intercept and the first steering source.

F46 BBPD flip outside the model fit's span
==========================================

With every local net's wire load doubled (``make wireload``, wscale = 2), the loop bench at ss stopped in its model fit with "bbpd (from_low) is not early at -3.0 ps of skew". The fit bisects the BBPD's flip over -3 to +3 ps, and the detectors bench at ss and wscale = 2 read the BBPD decision at -4.04 ps against -1.70 ps at wscale = 1, with the PFD's reset overlap at 31.5 ps against 23.8 ps. A flip outside the span is now searched again in the span's width beyond that end, up to three times, with the same resolution, so the search inside the span is unchanged (tests/test_bbpd_search.py). The loop bench at ss and wscale = 2 then ran to its end.

F47 Band 0 read off the replica grid
====================================

At ss with R and C at 0.8 (a crossing of the passives against the transistors), the ring bench at -40 °C stopped with "0.0001047 A lies outside the replica grid". The unit current rises as 1/R, so the bands in use reach down to band 0, and the search for them read band 0's bottom code off the replica grid, which leaves that code out and times it on its own current. The search now reads that code from its own timed point. The bench then read 4.751 to 13.33 GHz at -40 °C and 4.878 to 11.4 GHz at 125 °C. At the three corners the bands in use start at band 9 or higher, so their figures do not move.

F48 Steering edges paired across the start time
===============================================

The steering bench paired the ``clk`` edges of each case with those of the zero-error run from the first edge after 2.4 ns, cut in each run by itself. At ss and -40 °C (every phase) and at ff, 125 °C and 0.665 V (one phase), the zero-error run at the 7.2 GHz code had an edge 4.2 or 5.5 ps before 2.4 ns, and the -50 ps case delayed it past 2.4 ns. The case then held one edge more, every pair was one edge apart, and the bench stopped because an edge moved by more than half a period. The run's edges are now taken from the first one later than half a period before the zero-error run's first edge after 2.4 ns. Read again from the stored runs, the two crossings give β from 0.1057 to 0.1225 with up and dn within 5.8 % (ss, -40 °C) and from 0.1063 to 0.1353 within 7.7 % (ff, 125 °C, 0.665 V). Every case that paired before gives the same figures.

F49 Divider window under doubled wire loads
===========================================

With wscale = 2 the divider bench at ff, -40 °C, with leg code 4 trimmed at 125 °C, divides by 1 and 2 in turn at 5.3 GHz, and its window starts at 5.372 GHz, over the specification's 5.3 GHz (4.758 GHz at wscale = 1, same code). At tt and ss, 125 °C, the high edge falls from 8.639 and 8.807 GHz to 7.999 GHz, which leaves 0.40 GHz of the margin over 7.6 GHz. The trimmed code is the same as at wscale = 1, so the window moved against the core's free-running rate at that code. The circuit has not been mended yet (signoff/pending, wireload_divider).

F50 Ring range at ff with R at 1.2
==================================

At ff with R and C at 1.2, the bias gives a unit current of 3.78 µA against 5.69 µA at the ff corner's R at 0.8, because the current scales as 1/R. The ring bench then stopped with "7.2 lies outside 1.669 to 6.857" at -40 °C (1.44 to 6.922 GHz at 125 °C): its highest timed frequency, at band 31 and fine code 511, is under the 7.2 GHz of range_high. The ring at ss reaches 9.29 GHz with the same R, because it runs at 0.665 V and 125 °C. The circuit has not been mended yet (signoff/pending, crossing_ff_passive_high).

F51 PFD held in reset under mismatch
====================================

Under the threshold draws of seed 11 the mismatch bench's detector decks found the PFD's operating point with ``dn`` asserted and ``up`` unable to rise, and the set-up cycle did not clear it. An .ic on the PFD's nodes now starts it idle in those decks. The detectors bench's own decks would meet the same hazard under mismatch; they run without draws and were not changed.

F52 Divider window under doubled wire loads, not mended
=======================================================

The misses of F49 are mostly start-up failures. The points read at wscale = 2 at 5.3 GHz (ff, -40 °C) and at 8.313 GHz (tt and ss, 125 °C) divide by 2 once they have settled, and their wrong output periods lie within their first 10 input cycles, some of them past the bench's 3 cycles of settling. At ff, -40 °C with leg code 4 the settled window at wscale = 2 reaches down to 4.69 GHz, but the decks at 5.30, 5.32 and 5.36 GHz each hold a /1 period that starts after the settling (3.3 input cycles in at 5.30 GHz, 4.2 at 5.36 GHz). The core then still carries the extra edges of its power-up, and an edge that returns to ``a`` while the gate is open toggles ``b`` twice in one phase. At 8.313 GHz and 125 °C the core divides by 3 in two of its first four output periods (tt and ss) and by 2 from then on, because the delay elements' source nodes start empty and the first cycles are slow.

The wire load was doubled on single groups of nets at wscale = 1, in a scratch copy of the cell. At ff, -40 °C (code 4, 12 points from 4.90 to 5.77 GHz) the last wrong period of every deck starts within 0.49 input cycles at wscale = 1, and 2 points fail at wscale = 2. Doubling ``b``, ``c1`` or ``c2`` alone fails 1 or 2 points, and ``a`` alone delays one deck's last wrong period to 2.31 cycles. The clock driver nets, the source nodes, the stack nodes, the leg decode and ``o1`` change nothing. At tt, 125 °C (code 4, 8 points from 8.00 to 8.88 GHz) the first failure is at 8.748 GHz at wscale = 1 and at 8.091 GHz at wscale = 2. Doubling ``a``, ``b`` or ``c2`` alone moves it to 8.120 to 8.242 GHz, with passing points above it, and ``c1``, the clock driver nets and the stack nodes do not move it. The start-up is thus moved by the loads of the ring's own nets around the transmission gate, and irregularly in frequency. The settled window also narrows at 125 °C: at tt with code 4 the core divides by 3 once settled from 8.336 GHz at wscale = 2, against 8.748 GHz at wscale = 1.

The attempts are listed in the following table. Each was judged at the points that the bench must pass to hold its present edges at wscale = 1 and half its margin at wscale = 2, with the trim of the bench (scratch cells, divider bench decks), and two by the bench itself.

==========================================  ====================================================================
Change                                      Result
==========================================  ====================================================================
gate 4 fins each                            ff, -40 °C: code 4 lands at 4.22 GHz (125 °C), free 5.361 GHz, low 5.041 GHz (bench)
gate 4 fins, turn-on slow, turn-off fast    ff, -40 °C: low 4.667 and 4.406 GHz (wscale 1, 2), tt and ss, 125 °C at wscale 2: code 3 and 7, high 7.797 and 7.600 GHz (bench)
gate 3 fins each                            ff, -40 °C: code 4 at 4.15 GHz, fails 4.851 GHz (wscale 1), ss, 125 °C fails 7.999 GHz (wscale 2)
gate 4 fins, inverters 104 fins             ff, -40 °C and ss, 125 °C hold, tt, 125 °C fails 8.313 GHz at both wire loads
as above, series pairs 2 fins               tt, 125 °C still fails 8.313 GHz (wscale 1)
NMOS gate 4 fins, inverters 104 fins        ff, -40 °C: holes at 4.945 GHz and below (wscale 1)
turn-off fast (6-fin series pairs)          ff, -40 °C holds, ss, 125 °C fails 8.639 GHz (wscale 1) and 7.600 GHz (wscale 2)
as above, PMOS base 8 fins                  tt and ss, 125 °C fail 8.313 and 7.407 GHz (wscale 1, 2)
series pairs 5 fins                         see below
==========================================  ====================================================================

With series pairs of 5 fins in the phase drivers the divider bench was run at every corner and wire load (``signoff sim ... divider``, and at ss with wscale = 1 the same bench on the scratch cell). At wscale = 2 every row holds, with low edges of 4.851, 4.758 and 4.667 GHz (tt, ss, ff, -40 °C) and high edges of 8.155, 7.897 and 8.313 GHz (tt, ss, ff, 125 °C), so the high edge at ss keeps less than half its margin (7.999 GHz with the cell as it is). At wscale = 1 the figures at tt and ff do not move and the high edge at ss rises to 8.978 GHz, but at ss, -40 °C the point at 5.3 GHz divides by 1 and 2 in turn and the low edge reads 5.336 GHz, a miss. The shorter window also lowers the reach of /3 above the hot top from 1.06, 1.06 and 1.08 to 1.02, 1.02 and 1.04 times the top (tt, ss, ff, points 2 % apart), and with those spans in the model the logic bench reads 6 failures, the first in its case "hot ring, /3 above B_START, N = 18", where band 31 at mid code no longer divides by 3 (pytest, tests/test_logic.py). The cell was therefore left as it is, and the divider remains open (signoff/pending, wireload_divider).

F53 Wire loads missing on the detector inputs
=============================================

The top level carried a wire load on every net inside it except its ports ``ref``, ``div_clk`` and ``early``, which run from the reference input and the counter to the PFD, the bang-bang detector and the logic. The detectors, steering and mismatch decks drove ``ref`` and ``div`` through kit inverters with no wire load either, and their route loads on the PFD and BBPD outputs were fixed at 0.5 fF, so the doubled wire loads of section 4.5 of the datasheet left all of these unchanged. The counter deck of the divider bench loaded ``div_clk`` with a fixed 3 fF in place of the PFD and the bang-bang detector. Each of these nets now carries 0.15 fF times wscale, the route loads are 0.5 fF times wscale, and the counter deck drives the PFD and the bang-bang detector themselves. In the counter deck at tt the divided edge then comes 32.8 ps after its input edge against 39.8 ps with 3 fF, so the real inputs load it less. The detectors bench at tt moved by at most 0.9 % (``pd_offset_ps`` -0.8665 to -0.8741 ps, ``pfd_overlap_ps`` 19.22 to 19.20 ps).

F54 Loop started the long way with the reference early
======================================================

With the reference 100 ps early the loop slipped a reference cycle at every corner. The PFD was not reset when ``prop_en`` rose, so its first pairing was whatever the earlier edges had left. In the loop deck, as on the chip after band search and trim, the divided clock runs before the reference arrives, and the PFD held ``dn`` from a divided edge that no reference edge paired (0.68 ns at tt, against the first reference edge at 3.05 ns). The first reference edge only cleared it, and the next divided edge, 100 ps later, started a ``dn`` pulse lasting to the following reference edge, about 2.4 ns. Each later divided edge paired with the reference edge after it in the same way, so once ``prop_en`` rose the loop was driven the long way round. With the reference late the leftover ``dn`` pulled the right way, and the loop bench and the whole transistor run started only from that sign, while the model's PFD always takes the short way, so no run showed it.

Before the mend the loop bench's settling run from the reference early held 40.71 ps (tt), 76.95 ps (ss) and 35.97 ps (ff) over its last 40 cycles, after one slip at each corner (at tt the error grew from 100 to 1292 ps over eight cycles and wrapped to -1208 ps), and at ss it was still 0.071 % slow over those cycles. From the reference late it held 2.29, 5.68 and 2.55 ps. The detectors bench's enable case read a first steered ``dn`` pulse of 0.30 to 2.44 ns at all eight enable phases with the reference early, and correct pairs with the reference late.

The PFD is now held as in reset while ``en`` is low, and the hold ends only when ``ref`` and ``div`` are both low, by a latch that ``en`` sets in that state and clears at once when it falls (doc/detectors.rst, section 1). Its first pair is then the next reference edge and the divided edge nearer to it whenever ``en`` rises. A release at ``en``'s own edge would pair the wrong edges whenever ``en`` rose between the two edges, which the enable case's first phase tests. A flop that released on the reference's falling edge would release a whole cycle late in the loop, because ``prop_en`` is registered on that edge and arrives just after it, which would move the first steered edge that the model comparison counts. Both were judged from the timing alone and not simulated. The hold adds 17 devices to the PFD, and the detectors bench moved by at most 0.3 ps at ss (``pfd_overlap_ps`` 23.73 to 24.00 ps, ``bbpd_offset_ps`` -1.68 to -1.64 ps).

With the hold, in the clean-clone CI of 55f0bef, the settling runs hold 4.62 ps (tt), 6.30 ps (ss) and 3.14 ps (ff) from the reference early and 2.48, 5.99 and 2.34 ps from the reference late, with no slip, and the whole transistor run at ss holds 2.77 ps from the reference early and 4.61 ps from the reference late (``make loop-full CORNER=ss``). The enable case gives the right first pair at all 16 enable times at every corner. The other rows moved with the PFD's added loads: the model's bandwidth at ff from 11.36 to 11.50 MHz and its peaking at ss from 0.54 to 0.69 dB, model_error_pct from 11.65, 12.04 and 13.96 % to 11.97, 12.24 and 13.98 %, and the spur of the run from lock from -57.5, -55.0 and -47.5 dBc to -56.7, -54.6 and -54.4 dBc. At ff, -40 °C the detectors bench's decks then found no operating point, because the PFD's keeper-held evaluate nodes give it more than one solution with both clocks low and the added devices moved the solver's path. The detectors testbench now starts the PFD idle by .ic, as the mismatch deck already did, and its figures at tt are unchanged by it.

F55 Mismatch seed that settled past the bench's run
===================================================

The start hold adds 17 devices to the PFD, and the mismatch bench draws its threshold offsets in the order of the netlist, so every device after the PFD took a new draw for each seed. Under the new draws seed 9 reads a static offset of -6.14 ps, from a BBPD decision point of -0.44 ps (-0.89 ps without mismatch) and a zero of the steered charge at +5.70 ps, with the up and dn currents 19.3 % apart, and its model run from the preset still gave only late decisions over the last 100 of its 400 cycles, so the bench stopped. The same seed run for 800 cycles settled, with decisions that turn, and read a spur of -41.63 dBc. The settle run is now made again twice as long, up to 1600 cycles, while its last decisions do not turn, and only seed 9 needs the second run at tt. The DAC's devices come before the PFD in the netlist, so the DNL figures kept their draws.

F56 Temperature ramp on the ring's curve
========================================

The bias slope cancels the ring's drift at fixed codes between the two temperature ends only. Between them the frequency falls and then climbs steeply towards 125 °C: at tt on band 22, mid code, 7.282, 7.208, 7.140, 7.121, 7.185 and 7.358 GHz at -40, -10, 25, 60, 95 and 125 °C (schematic, the model fit). The model took ln f linear in temperature between the two ends, and the ring bench and the model fit ran at the ends and at 25 °C only, so the model's ramp saw only the end-to-end drift D and read 2.5 to 3.6 ps, and no bench showed the curve.

The fit now reads the ring at the mid code of every band at -10, 25, 60 and 95 °C as well, and the model's ring passes through those points (doc/model.rst, section 1.1). On that model, with the boost at its reset value of 2 Ki after 12 equal decisions, the ramps read 380, 410, 283 and 305 ps at tt, 212, 209, 186 and 184 ps at ss and 410, 428, 217 and 247 ps at ff (N = 18 up and down, N = 14 up and down), against 50 ps, with no slip. The ring bench, now run at the same six temperatures, reads a steepest slope of 0.094 %/°C between 95 and 125 °C at tt (band 9), 0.155 %/µs on the ramp, against 0.044 %/µs for the integral path at 2 Ki a cycle, a margin of 0.28.

A larger reset boost was not taken, because the former 8 Ki after 12 read 3.7 to 4.0 dB of peaking at sigma_t = 0.5 ps (doc/model.rst, section 4.2). The ring's curve was not flattened in the bias, which would move every row of the bias, DAC, ring, divider and loop benches. The integral path instead steps 16 Ki once a run of equal decisions passes 48 while the boost is on. With it the ramps hold 3.6 to 4.2 ps (tt), 4.3 to 4.8 ps (ss) and 3.1 to 4.0 ps (ff) with no slip, and the transfer reads 9.48 to 11.50 MHz with peaking of at most 0.59 dB (model, the sign-off bench in the clean-clone CI of 6d1d0d8, and the same figures from ``benches/model.py --only ramp --only transfer`` with each corner's fit). In the transfer with the boost at its default, no run of equal decisions passes 48 at tt and ff and two of about 1600 do at ss at sigma_t = 0.5 ps, against 240 to 408 in each ramp. The ring bench reads a slew margin of 2.26 to 2.34 over the corners.

The step also acts in the loop bench's settling runs, whose preset leaves runs of 63 and 57 equal decisions at tt. Their held errors are unchanged except from the reference late at ff (2.34 to 2.91 ps), and the mismatch bench's seed 9 now settles within 400 cycles, where it needed 800 (F55), with the same spur.

F57 Preset CTRL value in the logic section
==========================================

The logic section's table of straps gave RESET_CTRL a default of 0 and 0x15 as the value for preset tracking at N = 18. The RTL's default is 0x40, whose boost step field of 2 is the reset boost of 2 Ki after 12 equal decisions, and 0x15 clears that field, which gives 8 Ki, the setting that read 3.7 to 4.0 dB of peaking at sigma_t = 0.5 ps in the model (doc/model.rst, section 4.2). The loop bench compiles 0x15 into its settling runs, its runs from lock and its model runs, so those runs step 8 Ki, which the datasheet's loop section did not say. The table now gives 0x40 and 0x55, the value for preset tracking with the reset boost, and the loop section names the boost of its runs. The loop bench's straps were not changed, and no run was made for this note.
