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
