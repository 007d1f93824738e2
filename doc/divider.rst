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
legs, and ``leg0`` is the LSB. A leg whose bit is 1 conducts, so a higher code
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
opposite of the reference's. The legs are made weak (four ``rvt`` devices in
series) and the inverters wide, so that the gate load of the next element sets
the delay and the legs control it. The base was then chosen so that code 0 is
below the trim target at ff and -40 °C, and code 15 is well above it at ss and
125 °C. The device sizes are listed in the following table. Every device has
L = 20 nm.

=====================  ===========================  ============================
Group                  Devices                      Fins
=====================  ===========================  ============================
delay inverter         nmos_lvt, pmos_lvt           48 each
base, each rail        4 in series, rvt             5
legs 0 to 3            4 in series, rvt             1, 2, 4, 8
transmission gate      nmos_lvt, pmos_lvt           2 each
gate phase drivers     NAND2 and NOR2, lvt          2 (series pair 4)
clock input            inverter, lvt                2
TSPC flip-flop         11 devices, lvt              2
counter clock buffer   two inverters, lvt           2, then 6
counter output         two inverters, lvt           2, then 4
=====================  ===========================  ============================

5 Calibration
=============

Leg calibration targets a free-running rate of 4.233 GHz. The window centre sits
at 1.50 times the free-running rate at tt, so this rate centres the window on
6.35 GHz, the geometric mean of 5.3 and 7.6 GHz. With the counter at /8 and a
window of 128 reference cycles, the target is a count of 169 (CAL_TARGET). The
code steps up from 0 and keeps the nearer of the first code at or above the
target and the one below.

The free-running rates met on the way to the target at the trim temperature are
listed in the following table (schematic, divider bench).

=======  ======  ================================================
Corner   Trim    Free-running rate from code 0 up (GHz)
=======  ======  ================================================
tt       125 °C  2.46, 2.96, 3.39, 3.89, 4.23, 4.71
tt       -40 °C  3.09, 3.69, 4.21, 4.78
ss       125 °C  1.98, 2.37, 2.72, 3.11, 3.39, 3.76, 4.07, 4.44
ss       -40 °C  2.43, 2.90, 3.30, 3.74, 4.06, 4.47
ff       125 °C  2.97, 3.57, 4.10, 4.71
ff       -40 °C  3.75, 4.49
=======  ======  ================================================

At a fixed code the core is 18 to 26 % faster at -40 °C than at 125 °C. The
step between adjacent codes is about 20 % at code 0 and 9 % at code 7.

6 Results
=========

Correct division means that every output period holds exactly two input
periods over at least 20 input cycles after 12 cycles of settling. The window
is the contiguous range of correct division that holds 6.35 GHz, with its edges
bisected to 1.4 %. The counter margin is the highest rate at which ``div789``
divides by 8, over the free-running rate of the trimmed core at the bench
temperature. Its search stops at 2.0, so 2.000 reads as a floor. The results
are listed in the following table (schematic, divider bench, trimmed at the
other temperature end). The limits are the specification's: the low edge at
most 5.3 GHz, the high edge at least 7.6 GHz, and the counter margin at least
1.2.

=======  ======  ========  ========  ========  ========  ==============
Corner   Temp    leg_code  free_ghz  low_ghz   high_ghz  counter_margin
=======  ======  ========  ========  ========  ========  ==============
tt       -40 °C  4         5.188     4.803     13.462    2.000
tt       125 °C  2         3.393     3.232     8.681     2.000
ss       -40 °C  6         4.818     4.589     12.681    2.000
ss       125 °C  4         3.385     3.224     8.539     2.000
ff       -40 °C  2         5.140     4.626     13.338    2.000
ff       125 °C  1         3.571     3.306     8.882     2.000
=======  ======  ========  ========  ========  ========  ==============

The smallest margins are at the cold low edge (4.803 GHz at tt, 9 % below 5.3)
and at the hot high edge (8.539 GHz at ss, 12 % above 7.6). Each run takes 92 to
118 s of ngspice CPU time.

7 Outside the window
====================

Below its window the core reads fast. Just below the low edge its output
periods hold one or two input periods in turn. Further down the core runs
freely while the gate is open, and at tt and 25 °C with code 3 (free-running at
4.38 GHz) an input at 1.5 GHz gives three output periods for every two input
periods.

Above its window the core divides by 3, then by 4 and more, so it reads slow.
At the same point it divides by 3 at 12 GHz, by 4 from 13 to 16 GHz, by 5 at
18 GHz and by 6 or 7 at 24 GHz. Note that a ring above the window therefore
reads slow to the band search, and so does its reading in the model, which must
follow these ratios.

8 Testbench
===========

The bench is ``benches/divider.py``, run as the sign-off command bench
``divider`` at each corner with $SIGNOFF_TEMP at -40 and 125 °C. The trim runs
at the other end with ``hold`` high and ``clk`` low, as while the ring is
stopped. The input is a full-swing sine squared up by a kit INVx2 and INVx3,
and ``clk`` also drives a kit INVx2 in place of the ``outbuf`` input.
``div2`` is loaded by ``div789``, and ``div_clk`` by 3 fF for the PFD and
bang-bang detector inputs. The counter is checked alone, driven by the same
source. Runs use trap integration with 50 steps a cycle and a 2 ps ceiling.
