=================
watchlock divider
=================

1 Design
========

The feedback divider is the process-compensated dynamic divide-by-2 of A
Power-Efficient 5.6-GHz Process-Compensated CMOS Frequency Divider (Section II)
followed by a TSPC counter that divides by 7, 8 or 9.

In ``div2`` a transmission gate closes a ring of three current-starved delay
elements. While ``clk`` is high the gate passes the level at node ``a`` to node
``b``, and the inverted level returns to ``a`` through the three elements before
the next rising edge, so the core toggles once per input period. A clock driver
makes the two gate phases from ``clk`` through the same number of stages. The
gate is on while ``clk`` or ``hold`` is high, so with ``hold`` asserted the core
runs freely as a three-stage ring.

Each delay element is a wide inverter whose sources are starved from both rails.
The starving current is the sum of an always-on base and four binary-weighted
legs, and ``leg0`` is the LSB. The base and every leg are a pair of ``sram``
devices in series on each rail. A leg whose bit is 1 conducts, so a higher code
makes the core faster. ``div2.out`` is a two-inverter tap on the first element's
output.

``div789`` is a Johnson chain of five TSPC flip-flops. Its first stage takes
``d1 = !(q4 & y)``, where ``y`` selects the length of the twisted ring. The
selections are listed in the following table.

=========  =========  ======================  =====  ============
``m7``     ``m9``     ``y``                   Ratio  High time
=========  =========  ======================  =====  ============
0          0          ``q3 | !q2``            8      4 of 8
1          0          ``q3``                  7      3 of 7
0          1          ``q5 | !q2``            9      4 of 9
=========  =========  ======================  =====  ============

The ``!q2`` term makes the /8 and /9 chains self-correcting (the /7 chain is
so without it), and every state reaches the valid cycle within ten input
periods. It also holds ``y`` high
through every valid /8 state, so only the NAND of ``d1`` lies in the /8 timing
path. ``m7`` and ``m9`` must never both be high.

2 Changes from the reference
============================

Two changes were made to the reference design. First, its control-voltage DAC
is replaced by the four digitally weighted starving legs, the alternative that
the reference names in Section III. The leg code then sets the delay directly,
with no DAC settling or analog bias in the divider. Second, the one-time factory
calibration becomes a start-up step, and the code found there must hold from -40
to 125 °C, because the base die heats while the link runs. The divider is
therefore specified after a trim at the other temperature end.

3 Ports
=======

The ports of both blocks are listed in the following table.

=========  ==========  =====  ==================================================
Block      Port        Dir    Use
=========  ==========  =====  ==================================================
div2       vdd, vss    --     supply
div2       clk         in     ring output (``ring.clk``)
div2       hold        in     gate held on, core free-running
div2       leg0..3     in     starving leg code, ``leg0`` LSB
div2       out         out    half-rate clock into ``div789.in``
div789     vdd, vss    --     supply
div789     in          in     ``div2.out``
div789     m7, m9      in     ratio select, static CMOS levels
div789     out         out    ``div_clk``, 400 MHz in lock
=========  ==========  =====  ==================================================

4 Sizing
========

The first step of the sizing guidelines in Section II of the reference, minimum
devices everywhere, gives a ring at 13 to 23 GHz on ASAP7, since the kit's FO4
delay is 6.5 to 10.6 ps (ff to ss, lvt, four fins). The problem is thus the
opposite of the reference's. The legs are made weak and the inverters wide, so
that the gate load of the next element sets the delay and the legs control it.

Every base and leg is at most two devices in series, because the CPU time of
the transistor loop deck follows its device count. A pair of ``sram`` devices
is the weakest unit that two devices in series can make, but it still carries
more current than the stack of four ``rvt`` devices used before. The inverters
were therefore doubled to 96 fins, which keeps one leg a small step and puts the
trim target in the middle of the code range. The base sets the range. With 6
fins, code 0 stays under the trim target at ff and -40 °C, the fastest point,
and code 15 passes it at ss and 125 °C, the slowest. The device sizes are
listed in the following table. Every device has L = 20 nm.

=====================  ===========================  ============================
Group                  Devices                      Fins
=====================  ===========================  ============================
delay inverter         nmos_lvt, pmos_lvt           96 each
base, each rail        2 in series, sram            6
legs 0 to 3            2 in series, sram            1, 2, 4, 8
leg decode             inverter, lvt                1
transmission gate      nmos_lvt, pmos_lvt           2 each
gate phase drivers     NAND2 and NOR2, lvt          2 (series pair 4)
clock input            inverter, lvt                2
output tap             two inverters, lvt           1, then 4
TSPC flip-flop         11 devices, lvt              2
counter clock buffer   two inverters, lvt           2, then 6
counter output         two inverters, lvt           2, then 4
=====================  ===========================  ============================

``div2`` has 94 devices, 66 of them in the three delay elements. The former
cell, with four devices in series in every base and leg, had 154.

5 Calibration
=============

Leg calibration targets a free-running rate of 4.05 GHz. With the counter at /8
and a window of 128 reference cycles, this is a count of 162 (CAL_TARGET). The
code steps up from 0 and keeps the nearer of the first code at or above the
target and the one below. The divider bench finds the same code from fewer
runs (section 8).

The target is set by the ff corner, where the rate at a fixed code falls most
from -40 to 125 °C and where the trim step is coarsest. It balances the low
edge at -40 °C after a trim at 125 °C against the high edge at 125 °C after a
trim at -40 °C. The free-running rates of every code up to the target at the
trim temperature are listed in the following table (schematic, divider bench
with its former trim, which measured every code from 0 up).

=======  ======  ===========================================================
Corner   Trim    Free-running rate from code 0 up (GHz)
=======  ======  ===========================================================
tt       125 °C  2.08, 2.39, 2.69, 2.99, 3.27, 3.55, 3.81, 4.07
tt       -40 °C  2.65, 3.03, 3.38, 3.72, 4.04, 4.36
ss       125 °C  1.63, 1.88, 2.12, 2.35, 2.57, 2.79, 3.00, 3.21, 3.40, 3.60,
                 3.78, 3.97, 4.14
ss       -40 °C  2.03, 2.32, 2.59, 2.85, 3.10, 3.34, 3.58, 3.80, 4.02, 4.23
ff       125 °C  2.56, 2.94, 3.31, 3.67, 4.01, 4.35
ff       -40 °C  3.30, 3.77, 4.20
=======  ======  ===========================================================

At a fixed code the core is 17 to 27 % faster at -40 °C than at 125 °C, the
most at ff. Adjacent codes differ by about 14 % at code 0 and 4 % at code 12.
At tt and 25 °C the trim selects code 5 (4.00 GHz, free-running deck of the
divider bench).

6 Results
=========

Correct division means that every output period holds exactly two input
periods over at least 20 input cycles after 3 cycles of settling. The window
is the contiguous range of correct division around 6.35 GHz, walked outward
from there through 5.3 and 7.6 GHz (section 8). The counter margin is the highest rate at which
``div789`` divides by 8, over the free-running rate of the trimmed core at the
bench temperature. Its search stops at 2.0, so 2.000 reads as a floor. The
results are listed in the following table (schematic, ``python3
benches/divider.py --corner X --temp T`` at each corner and temperature end,
trimmed at the other end). A low edge given as at most 4.002 GHz, or a high edge as at
least 10.077 GHz, is where the walk stopped. The limits are the
specification's: the low edge at most 5.3 GHz, the high edge at least 7.6 GHz,
and the counter margin at least 1.2.

=======  ======  ========  ========  =========  ==========  ==============  =====
Corner   Temp    leg_code  free_ghz  low_ghz    high_ghz    counter_margin  cpu_s
=======  ======  ========  ========  =========  ==========  ==============  =====
tt       -40 °C  7         4.953     4.758      ≥ 10.077    ≥ 2.000         215
tt       125 °C  4         3.269     ≤ 4.002    8.639       ≥ 2.000         251
ss       -40 °C  11        4.636     4.578      ≥ 10.077    ≥ 2.000         217
ss       125 °C  8         3.400     ≤ 4.002    8.807       ≥ 2.000         203
ff       -40 °C  4         5.025     4.758      ≥ 10.077    ≥ 2.000         230
ff       125 °C  2         3.309     ≤ 4.002    8.639       ≥ 2.000         237
=======  ======  ========  ========  =========  ==========  ==============  =====

The smallest margins are at the cold low edge (4.758 GHz at tt and ff, 10 %
below 5.3) and at the hot high edge (8.639 GHz at tt and ff, 14 % above 7.6).
Every run passed its points at 5.3 and 7.6 GHz.

The budget for the bench is 3 minutes of CPU a run. The six runs of the table
took 203 to 251 s (1353 s in all) for 40 to 45 thousand time points, 258
thousand in all. In the same session and from the same netlists, the bench
without the two limit points and with 8 settling cycles gave the same leg codes
and figures in 204 to 248 s (1337 s in all) for 266 thousand time points. The
two limit points thus cost a little less than the 5 settling cycles that every
window run no longer simulates. The machine was shared with other simulations
at a load average of 2.5 to 9.5 on 8 cores, and the same bench took 118 to
129 s a run in the clean-clone CI, so the time points compare the two better
than the CPU times do. The window deck at 6.35 GHz, timed alone, took 8.2 s of
CPU against 12.5 s with the former cell, whose worst edges were 4.803 GHz (tt,
-40 °C) and 8.539 GHz (ss, 125 °C).

7 Outside the window
====================

Below its window the core reads fast. Just below the low edge its output
periods hold one or two input periods in turn (ss, -40 °C, code 11, at 4.32 and
4.49 GHz). Above its window the core divides by 3, then by 4, so it reads slow.
At tt and 125 °C with code 4 it divides by 3 at 8.81 and 8.98 GHz and by 3 or 4
at 9.33 GHz. A walk without limits at ss and -40 °C with code 11 found division
by 2 up to 12.94 GHz and by 4 at 13.19 and 13.71 GHz. These points are from the
divider bench's window decks. Note that a ring above the window therefore reads
slow to the band search, and so does its reading in the model, which must
follow these ratios.

8 Testbench
===========

The bench is ``benches/divider.py``, run as the sign-off command bench
``divider`` at each corner with $SIGNOFF_TEMP at -40 and 125 °C. The trim runs
at the other end with ``hold`` high and ``clk`` low, as while the ring is
stopped. A trim that would flag CAL_FAIL (already above the target at code 0, or
still below it at code 15) ends the bench with an error. The input is a
full-swing sine squared up by a kit INVx2 and INVx3, and ``clk`` also drives a
kit INVx2 in place of the ``outbuf`` input. ``div2`` is loaded by ``div789``,
and ``div_clk`` by a lumped 3 fF, which does not reach ``div2`` (its edges
moved by under 0.01 fs from 3 fF to 0.3 fF). The counter is checked alone,
driven by the same source, into the PFD and the bang-bang detector themselves
with 0.15 fF of wiring times wscale on each net (design failures, F53).

The trim does not measure every code. It measures code 0, jumps to the code
that a rise of 15 % of the code-0 rate a code would bring to the target, and
then moves by secants between the nearest measured codes on each side of the
target until it holds the first code at the target and the code below. Because
the rate rises with the code, these are the two codes that the calibration's
one-code steps end on, so the code found is the same. Each run lasts six
periods of the nearest lower code measured, and a measured rate that does not
rise with the code ends the bench with an error. The search is
``watchlock.divider.leg_search``, whose pytest cases compare it with the stepped
rule over random rising tables and cover the two failures, a falling rate and
garbled rates. At ss and 125 °C it measures codes 0, 10, 11 and 12 where the
stepped trim measured codes 0 to 12.

The window is walked outward from 6.35 GHz on both sides in steps of 8 % in
frequency, and each walk stops at its first failing point, so a hole wider than
one step ends the window there. The edge is then bisected twice between the last
passing and the first failing point, and the last passing point is reported.
Each walk takes at most six steps. The steps alone never reach 5.3 or 7.6 GHz
(the nearest are 5.444 and 5.041 GHz, and 7.407 and 7.999 GHz), so a hole
between 7.407 and 7.999 GHz that holds 7.6 GHz would pass. Each walk therefore
also checks its own limit, taken from the rows divider_low and divider_high, in
its place among the steps. A divider that fails at a limit, or in a hole that
reaches it, gives an edge short of the limit and fails the row. A hole that
lies wholly between two checked points is not seen, and near the limits these
points are 2.7 % apart.

A failing point never stops the bench. When the centre fails, no walk is made
and both edges read as the centre, 6.350 GHz, which fails both rows. A counter
that does not divide by 8 at the free-running rate gives a counter margin of
1.000. Only a run that cannot be completed (an ngspice error, or a waveform that
is missing or garbled) ends the bench with an error. The settings of the bench
are listed in the following table.

==========================  ================================================
Setting                     Value
==========================  ================================================
settling                    3 input cycles
check                       20 input cycles, every output period /2
window walk                 from 6.35 GHz, steps of 1.08 in frequency
points checked themselves   5.3 and 7.6 GHz (rows divider_low, divider_high)
walk limits                 4.002 and 10.077 GHz (six steps each way)
edge bisection              two halvings, so an edge is within 2 %
free-running run            6 expected periods, first quarter dropped
time step                   trap, 50 steps a cycle, at most 2 ps
==========================  ================================================

A 3 ps ceiling stopped a run at 5.04 GHz (tt, -40 °C) with a time step too
small, so the ceiling stays at 2 ps. The bench's window decks near the edges,
rerun with a ceiling of 50 steps a cycle and no 2 ps limit, stopped in the same
way at seven points from 4.67 to 5.04 GHz (ff and tt, -40 °C), and at ss and
-40 °C the point at 4.491 GHz passed where it fails at 2 ps, which would move
the low edge. The decks at 5.3 and 7.6 GHz of the six runs of section 6, rerun
at a 1 ps ceiling, divide by 2 as they do at 2 ps. The edges themselves have
not been compared at 1 ps.

The settling was read on the 82 window decks of the six runs of the former
bench, which dropped 8 cycles from runs of 31 input cycles. In every deck that
divides correctly, the last wrong output period after power-up starts within
1.38 input cycles (tt, -40 °C, 6.35 GHz). Any settling from 2 to 7 cycles, with
each deck cut at the stop of the shorter run, gives the same decision as 8 in
all 82 decks, because the decks that fail keep failing through the run. The
bench drops 3 cycles, one more than these runs need, for loads and mismatch
that they do not cover. The planted fault divider_phases makes wrong periods at
any cycle, and its centre deck at ss and -40 °C has one 7.17 cycles in, so that
centre fails and both edges read 6.350 GHz. At ss and 125 °C the fault fails
at both limit points and reads edges of 5.372 and 7.407 GHz. The settling was
once raised to 8 cycles only so that the faulty centre passed, because a failed
centre then stopped the bench (design failures, F36). The counter divides by 8
from its first output period in every counter run, and 12 cycles are dropped
ahead of its check, above the ten that any state needs to reach the valid
cycle.

The bench prints ``cpu_s``, the CPU time of the bench and its ngspice runs.
The walk is ``watchlock.divider.walk_window``, whose pytest cases cover a window
with a hole, a known window, the nearest failure on each side in either order,
garbled points, the limit points in their places among the steps, a hole at
each limit and a failing centre. Further cases run the bench on stand-in
results and read its printed figures: a hole just inside 5.3 GHz and one just
inside 7.6 GHz each fail their row, a failing centre and a dead divider give
failing edges, a counter that fails at the free-running rate gives a margin of
1, and a run that ngspice cannot complete still stops the bench.
