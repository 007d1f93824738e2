==============================
watchlock phase-domain model
==============================

1 Design
========

The model is the whole loop in the phase domain, run by ngspice from the testbench
``benches/tb_model.sp``. A Verilog-A oscillator (``model/oscillator.va``,
compiled by OpenVAF) integrates the rate of the divided clock into a phase node,
the detectors read that phase at every reference edge, and the logic is the
same RTL as the chip's, compiled by Verilator and run through d_cosim. Every
parameter comes from the block benches at the corner and at both temperature
ends, and the ring's frequency also at four temperatures between them. The
bench ``benches/model.py`` writes the parameter files beside the deck, runs
the cases and prints the figures.

1.1 Oscillator and dividers
---------------------------

The control current at each temperature end follows the band and fine codes,
with the fine current linear in its code.

.. code-block:: text

   I_end(b, c) = I_band,end(b) (1 + span_end c / 511)

The ring law of each end is taken log-log and resampled on 16 points uniform in
ln I. Between the ends ln f follows the line between the two end laws, bent by
c(T, b). At -10, 25, 60 and 95 °C, c is the measured ln f at the mid code of
band b less the line's, and it is zero at both ends, linear in temperature
between these nodes and linear in band between whole bands.

.. code-block:: text

   x      = (T + 40) / 165
   f(T)   = s exp((1 - x) ln f_-40(I_-40) + x ln f_125(I_125) + c(T, b))

The bend is read at the mid code and serves every fine code of the band. It
is needed because the ring's frequency at fixed codes is curved in
temperature. At tt on band 22, mid code, the fit reads 7.282, 7.208, 7.140,
7.121, 7.185 and 7.358 GHz at -40, -10, 25, 60, 95 and 125 °C, where the line
gives 7.328 GHz at 60 °C (schematic, ``benches/model_fit.py --corner tt``).
The scale s is 1 except in the ramp runs (section 3.3). While a steering source
is on, the same law is taken at I (1 + share_up), I (1 - share_down), or
I (1 + share_up - share_down) while both are on, so the ring runs at its
actual frequency for the length of each pulse.

The shares are read on the transistor ring fed by its own bias and DACs,
because the DACs' output current rises as a ``dn`` pulse pulls ``ctl`` down.
On an ideal control current the share of ``dn`` read 0.098 against 0.093 at tt
and 0.101 against 0.086 at ss (schematic, the loop bench's steering deck at its
preset code, 100 ps pulses, first steering source). Both the loop bench and
the model bench fit them from pulse pairs as the PFD makes them near lock:
both sources on for the PFD's overlap, one of them rising 2, 6 or 10 ps
before the other, and both falling together. Each side's edge shift is fitted
on a line of its own against the lead, whose slope gives that side's share,
and the pair with no lead gives the shift of the overlap alone. One line with
a single intercept for both sides tilted the shares by 6 to 7 % at tt
(doc/failures.rst, F45). The loop bench reads them at its preset code for
7.2 GHz and the model bench at band 16 and fine code 256. At tt they read
0.094 up and 0.105 down at the preset code (loop bench) and 0.103 and 0.111 at
band 16, fine 256 (model bench), against 0.117 and 0.106 from one 100 ps pulse
of each source, which the model bench took before (F37).

The divide-by-2 has a window whose edges are interpolated linearly between the
two temperature ends. Inside it the divided rate is f / (2 M), below it f / M
and above it f / (ratio_above M), where M is 7, 8 or 9 from ``m7`` and
``m9``. While ``hold`` is high the counter sees the free-running core instead,
free(leg, T) / 8, interpolated log-linearly like the ring. A cycle in tracking
in which the ring's rate, with or without a pulse, lies outside the window is
counted as a window exit.

1.2 Phase and steering pulses
-----------------------------

The phase node holds the lateness of the divided clock against the nominal
reference grid, in ps.

.. code-block:: text

   dphi/dt = 1 - r_0 / f_ref          (r_0: divided rate, f_ref = 400 MHz)

At edge k the reference itself is d_k late (step, modulation and seeded
jitter, from a PWL source), and the detectors read the time error
e_k = phi(k T_ref) - d_k, wrapped into one reference period. The PFD pulses
follow from it, with the reset overlap t_ov, the PFD's gain g_0 near zero and
the excess x of the long pulse over the error at large errors, which differs
between a late (x_late) and an early (x_early) divided clock.

.. code-block:: text

   lead  = min(g_0 e, e + x_late)          for e > 0
         = max(g_0 e, e - x_early)         otherwise
   w_up  = t_ov + max(lead, 0)
   w_dn  = t_ov - min(lead, 0)

The excess is read from the PFD at 50 ps of skew on each side. A parameter
file that does not hold it, such as the typed files in ``tests/cases``, takes x = (g_0 - 1) t_ov on both sides, so that the
gain near zero holds out to the overlap. At tt that rule gives 6.4 ps where the
PFD gives 3.8 ps (early) and 2.2 ps (late) (schematic, the detector decks of
``benches/model_fit.py``), and the model then settled faster than the loop.

Both sources are on for the shorter pulse and one alone for the rest, so a
mismatch of the shares acts over the overlap. The phase that a pulse removes is

.. code-block:: text

   dphi = -(D_both w_both + D_up (w_up - w_both) + D_dn (w_dn - w_both)) / f_ref

where each D is the divided rate at the steered current less r_0. The deck
gives this phase as a charge that follows the pulse as it runs, so the phase
removed is exact whatever the time step. Before the next edge the charge is
handed to a held sum, acc, and the integrator goes on from it. The steering is
on only from the edge at which the held ``prop_en`` is high.

1.3 BBPD
--------

The BBPD reads the level of the divided clock at the edge, with its duty cycle
at the chosen N, its offset and its hysteresis. With z = -(e + offset) / T_ref
the phase of the divided clock past its rising edge, and sigma = +1 after an
early decision and -1 after a late one,

.. code-block:: text

   early = frac(z + sigma h / (2 T_ref)) < duty_N + sigma h / T_ref

so the previous decision widens its own level by half the hysteresis h at each
end. The decision reaches the logic as a level, which the logic samples on the
falling edge of its clock as in the chip.

1.4 Logic
---------

``model/model_logic.sv`` wraps the RTL for d_cosim. It takes its preset codes,
CTRL and LOCK_CFG as strap inputs and writes them into the registers in the
first cycles after reset, so one compiled library serves every case. A preset
run therefore tracks from edge 12, and its preset fraction keeps its upper 8
bits. The fine code leaves the wrapper in binary. The divided clock that the
logic counts runs a quarter of a reference cycle behind the phase node, so
that the hand-over of a pulse's phase never lands on one of its edges.

Each of the logic's outputs that the analog side reads has a bridge of its
own, and each bridge is evaluated at every time point. In tracking the logic
never changes the band, the leg code, ``m7``, ``m9``, ``osc_en`` or ``hold``,
so a preset run (transfer, ramp and the loop bench's comparison) drives these
nodes from fixed levels at their preset values instead. The run then prints
the logic's own outputs with ``eprint``, and the bench fails the run if any of
them differs from its fixed level when the phase starts to count, half a cycle
before edge 12, or changes after it. The status flags LOCK, LOST, CAL_FAIL and SEARCH_FAIL have bridges only in
the cold starts, which stop on them, and read low in every other run.

1.5 Time step
-------------

Every gate of a cycle moves in one group of breakpoints, two edge times
(10 ps each) before the reference edge to one after it. The logic's clock is a
sine with no breakpoints, which rises 1.5 edge times (15 ps) before the edge,
so the codes change inside that group. Gear integration restarts at first
order on each breakpoint and integrates the piecewise constant rates exactly.
A preset run from a 100 ps step at ceilings of 250 ps and 62.5 ps gave errors
within 0.05 ps of each other at every edge.

A code that changes 1 ps before the breakpoint at -1 edge time restarts the
step twice in quick succession. In the ramps the logic's clock therefore rises
2.5 edge times before the edge, where the code changes 2 ps after the group's
first breakpoint, which cut the ramp's Newton iterations by 7 % (model, the
ramp at tt, N = 18, from -40 °C, 1000 cycles). The ramp errors moved by up to
0.05 ps (section 5).

The time step is set for each kind of run as listed in the following table.

==============  ==========  ========  ==========  =====================================
Run             Ceiling     xtrtol    Clock lead  Rows written
==============  ==========  ========  ==========  =====================================
Ramp            T_ref / 3   1000      2.5 edges   one a cycle (``interp``)
Transfer        T_ref / 10  7         1.5 edges   one a cycle (``interp``)
Cold start      T_ref / 10  1000      1.5 edges   every point, resampled after the stop
==============  ==========  ========  ==========  =====================================

Each hold settles within femtoseconds of its gate opening. At xtrtol = 7 the
step then took 50 to 100 points to recover in about one cycle in six, and a
ramp cycle cost 48 points on average (model, the ramp at tt, N = 18, from
-40 °C). At 1000 the same ramp takes 30 points a cycle and rejects under 1 %
of its steps. The integration is exact at either setting, but the time
points at which the bridges see the clocks move, and the BBPD decisions near
the threshold follow them. In runs of the bench at each corner (model) the
ramp errors moved by up to 0.14 ps and the cold starts not at all, but with
the ramp's step the transfer at sigma_t = 0.5 ps with the boost on moved by
0.17 MHz (tt) and 0.12 dB (ss), so the transfer keeps the former step. A cold start keeps every point because the time of its stop is read
from the last one, and its divided clock can run far from f_ref while the
band is searched.

The detectors, the cycle's gates, the five track-holds, the decoding of the
code bits and the tables of band current and free-running rate are all
evaluated in the one Verilog-A instance, not in B-sources or further OSDI
devices. ngspice loads each OSDI device type inside an OpenMP region of its
own, even with one thread. Moving the holds into the oscillator's device type
cut a ramp's CPU time by about 14 %, and the OpenMP calls with the system
calls under them still took about a fifth of it (perf, a ramp at tt). The
reference's lateness in the transfer and the cold starts is a
B-source ``pwl`` in time, which is bisected at each load, where the PWL of a
voltage source is searched from its first point.

2 Parameters
============

The model's parameters are listed in the following table. One JSON file holds
them for each corner, with the ring's entries at both temperature ends. A file
without ``ring_curve``, such as the loop and mismatch benches make at the
corner's own temperature, keeps the straight line, and the model bench refuses
to run a ramp from it.

===================  ==========================================================
Key                  Use
===================  ==========================================================
ring.law_ua          control current points (µA) of the ring law
ring.law_ghz         ring frequency at each point, interpolated log-log
ring.band_ua         I_osc of each band at fine code 0 (32 values)
ring.fine_span       (I(b, 511) - I(b, 0)) / I(b, 0)
ring_curve.temps     the four temperatures between the ends (°C)
ring_curve.mid_ghz   ring frequency at the mid code of every band at each of them
steer.share_up       Ip / I_osc while ``up`` is high, the DACs feeding ``ctl``
steer.share_down     Ip / I_osc while ``dn`` is high, the DACs feeding ``ctl``
pfd.overlap_ps       reset overlap t_ov
pfd.gain_zero        net pulse over error near zero, g_0
pfd.excess_early_ps  long pulse less the error, divided clock 50 ps early
pfd.excess_late_ps   long pulse less the error, divided clock 50 ps late
bbpd.offset_ps       decision point, positive when div must lead
bbpd.hysteresis      shift of the decision point with the previous decision
divider.leg          leg code of the start-up trim
divider.free_ghz     free-running rate of the held core at each leg code
divider.window       divide-by-2 window with that leg code, at each end
ratio_above          division ratio just above the window
duty                 high share of ``div_clk`` at N = 14, 16 and 18
===================  ==========================================================

The bench takes the parameters from ``benches/model_fit.py`` at its corner, or
from a stored file given by ``--params``. Without either it reads the typed
file ``tests/cases/model_params_<corner>.json``, whose figures are taken from
the oscillator, divider and detector sections of this datasheet.

3 Cases
=======

3.1 Jitter transfer
-------------------

The loop starts from a preset on the band that serves 7.2 GHz (N = 18) at the
corner's temperature. The reference carries seeded random jitter of sigma_t at
every edge and, one after another, sinusoidal modulations of 2 ps peak at 1,
2.5, 4, 6.25, 8, 10, 12.5 and 20 MHz. Each tone settles for 150 cycles
and is then read over whole periods, about 1200 cycles, by projecting the
divided clock's phase (the held error plus the reference's lateness) and the
modulation on the sine and cosine of the tone. The gain is the ratio of the two
projections. The -3 dB point is interpolated in log frequency between the
tones around it, and the peaking is the largest gain, or 0 dB where none is
above unity. The cases are sigma_t = 1 ps and 0.5 ps, each with the boost at
its default and disabled. Every case at every corner falls through -3 dB
between 6.25 and 10 MHz and peaks at 4 MHz or below. The tones at 12.5 and
20 MHz place one tone on each side of the row's 12 MHz ceiling, so a loop
that is too fast is still measured. Where the gain stays above -3 dB up to
20 MHz, the bench says so and prints 20 MHz as a lower bound of the
bandwidth, which fails the row.

3.2 Fine span
-------------

The fine span over the drift is read from the parameters, on the band that
serves 5.6 GHz and on the one that serves 7.2 GHz. It is the fine span in
frequency over 2 E plus one band step, where E is the excursion of the ring at
fixed codes from -40 to 125 °C (its highest less its lowest frequency over the
six temperatures), all at mid code and over the frequency at the corner's
temperature. The bench prints D, the difference between -40 and 125 °C,
beside it.

3.3 Temperature ramp
--------------------

The temperature runs from -40 to 125 °C in 100 µs, and back in a second run,
on the band that serves 7.2 GHz and on the one that serves 5.6 GHz at the
start temperature. Each run starts in preset tracking with the fine code half
a band step plus one code from mid-scale, on the side to which the drift moves
it furthest over the ramp, which is where a band search can leave the code. The ring law is
scaled by s so that this code gives the target at the start. The ramp error
is the largest held error in tracking, and the slips are the window exits plus
the cycles in which the error wraps by more than half a period.

3.4 Cold start
--------------

From reset the logic waits for the bias, calibrates the leg code on the
free-running core, searches the band, trims the count and tracks, at N = 14,
16 and 18 at the corner's temperature. The run stops when LOCK, CAL_FAIL or
SEARCH_FAIL rises, or after 24000 cycles. The bench prints cold_failures, the
number of starts that did not reach LOCK or raised a flag, and the project's
own row cold_start requires it to be 0. A failed start is a result of the
design, so it no longer stops the bench, whose other rows are then still
judged, as the planted steering mirror needs at ss and ff (section 4.4).

4 Results
=========

4.1 Figures at each corner
--------------------------

The figures at each corner are given in the following table (model). Each
column is one run of ``benches/model.py --corner X --params FILE`` with the
parameter file that ``benches/model_fit.py`` wrote from its schematic block
runs at that corner, with the boost at 8 Ki after 12 equal decisions, the
reset value of the logic before section 4.2 changed it, and the ring law
straight between the two ends. The cold starts are from a second run of the
same bench with ``--only cold``.

===================================================  ========  ========  ========
Figure                                               tt        ss        ff
===================================================  ========  ========  ========
span_over_drift, band serving 5.6 GHz                4.93      5.97      3.20
span_over_drift, band serving 7.2 GHz                5.68      6.19      3.09
bandwidth_mhz, sigma_t = 1 ps, boost default         7.86      7.93      8.41
peaking_db, sigma_t = 1 ps, boost default            1.08      1.91      1.30
bandwidth_mhz, sigma_t = 1 ps, boost disabled        7.92      8.07      8.64
peaking_db, sigma_t = 1 ps, boost disabled           0.18      0.20      0.01
bandwidth_mhz, sigma_t = 0.5 ps, boost default       7.79      7.91      8.22
peaking_db, sigma_t = 0.5 ps, boost default          4.00      3.90      3.73
bandwidth_mhz, sigma_t = 0.5 ps, boost disabled      8.02      8.08      8.65
peaking_db, sigma_t = 0.5 ps, boost disabled         0.54      0.47      0.45
ramp_error_ps, N = 18, -40 to 125 °C                 3.25      3.86      3.14
ramp_error_ps, N = 18, 125 to -40 °C                 3.04      4.14      2.61
ramp_error_ps, N = 14, -40 to 125 °C                 3.39      4.13      3.05
ramp_error_ps, N = 14, 125 to -40 °C                 3.10      3.98      2.72
ramp_slips, each of the four ramps                   0         0         0
cycles_to_lock_n14                                   8971      11275     8587
cycles_to_lock_n16                                   8715      10251     8075
cycles_to_lock_n18                                   8715      9995      7563
cpu_model_s, whole bench without the fit             636       634       618
===================================================  ========  ========  ========

No cold start raised CAL_FAIL or SEARCH_FAIL. The peaking with the boost at its
reset value misses the specification's 1.5 dB at sigma_t = 0.5 ps at every
corner run, and at sigma_t = 1 ps at ss. The bandwidth is within 6 to 12 MHz
in every case, and every ramp holds with no slip.

A cold start without reference jitter at ss and N = 18 tracked from edge 8972
but never raised LOCK in 24 000 cycles. Its BBPD decisions ran to 383 equal
decisions, because a silent loop must move its phase across the whole 0.84 ps
hysteresis to change a decision, and LOCK needs a change in every 32 cycles.
The cold starts therefore carry the noise budget's 1 ps of seeded jitter.

4.2 Boost default
-----------------

The boost fields reset to a step of 2 Ki after a run of 12 equal decisions,
and while the boost is on a run longer than 48 steps 16 Ki, the ramp step
(doc/logic.rst, section 6). The settings of the boost that were tried are
listed in the following table (model, the same cases run one setting at a
time from the bench's functions, with the fit's parameter files). Peaking is
at sigma_t = 0.5 ps, the ramp error is the largest of the four ramps, and a
dash marks a case not run. The first four rows ran on the straight ring law
of section 1.1 without its bend and with the PFD of section 4.1, and the last
two on the bent law with the PFD of section 4.3.

==========================  ===========  ===========  ===========  ===========  ===========
Setting                     tt peaking   tt ramp (ps) ss peaking   ff peaking   ff ramp (ps)
==========================  ===========  ===========  ===========  ===========  ===========
8 Ki after 12 (former)      4.00         3.39         3.90         3.73         3.14
4 Ki after 24               1.41         2.94 (3 of   --           --           --
                                         4 ramps)
2 Ki after 12               0.84         2.69         0.85         0.82         2.63
disabled                    0.54         --           0.47         0.45         262
2 Ki after 12, bent law     --           410          --           --           428
2 Ki after 12 and 16 Ki     0.53         4.17         0.59         0.41         3.96
past 48 (reset), bent law
==========================  ===========  ===========  ===========  ===========  ===========

With the boost disabled the ramps at ff (D = -3.0 % at N = 18) reach errors of
87 and 262 ps at N = 18 and 139 ps at N = 14 from 125 °C, over the 50 ps
limit, so a boost is needed. On the straight law a step of 2 Ki after 12
equal decisions held both rows at tt and ff, with peaking under 0.9 dB and
ramp errors under 3 ps, and its peaking at ss was 0.85 dB. At sigma_t = 1 ps
it gave 0.18 dB (tt), 0.31 dB (ss) and 0.10 dB (ff), with bandwidths of 7.9 to
8.6 MHz. The boost step field of CTRL therefore resets to 2 (RESET_CTRL =
8'h40) and the threshold field of LOCK_CFG stays at 0.

On the bent law the same boost held 184 to 428 ps in the ramps (410 ps at tt
and 428 ps at ff at N = 18, 212 ps at ss), with no slip, because between 95
and 125 °C the ring climbs by up to 0.155 % of its frequency a microsecond
(ring bench, tt, band 9) and 2 Ki a cycle slews 0.044 %/µs there. The ramp
step of 16 Ki slews 0.35 %/µs. In the transfer with the boost at its default
none of about 1600 runs of equal decisions at sigma_t = 0.5 ps passes 48 at
tt and ff and two do at ss, against 240 to 408 in each ramp, so the step acts
in the ramps and leaves the small-signal gain alone (model, the runs of the
last row at each corner).

4.3 Figures of the sign-off bench
---------------------------------

The figures of the sign-off bench are given in the following table (model,
the sign-off bench ``model`` at each corner in the clean-clone CI of 6d1d0d8,
with the parameters from its own fit of the schematic blocks, the ring bent
through six temperatures as in section 1.1, and the boost at its reset value
of 2 Ki after 12 equal decisions with the ramp step of 16 Ki past 48). The
steering shares, fitted from pulse pairs on the ring fed by its own bias and
DACs with each side on a line of its own, read 0.102 up and 0.109 down at tt,
0.102 and 0.103 at ss and 0.123 and 0.112 at ff. Sections 4.1 and 4.2 were
run with the PFD before it reset through a resistor, whose gain near zero was
1.16 to 1.18, which is why their bandwidths are about 1 MHz lower. Peaking is
given in parentheses after each bandwidth.

===================================================  ==============  ==============  ==============
Figure                                               tt              ss              ff
===================================================  ==============  ==============  ==============
span_over_drift, bands serving 5.6 and 7.2 GHz       2.981, 2.965    3.495, 3.310    2.705, 2.501
bandwidth_mhz, sigma_t = 1 ps, boost default         9.86 (0.06)     9.55 (0.08)     11.41 (0.11)
bandwidth_mhz, sigma_t = 1 ps, boost disabled        9.85 (0.05)     9.58 (0.05)     11.50 (0.10)
bandwidth_mhz, sigma_t = 0.5 ps, boost default       9.95 (0.53)     9.48 (0.59)     11.24 (0.41)
bandwidth_mhz, sigma_t = 0.5 ps, boost disabled      10.05 (0.38)    9.68 (0.38)     11.35 (0.31)
ramp_error_ps, N = 18 up, N = 18 down                4.17, 3.78      4.31, 4.64      3.96, 3.17
ramp_error_ps, N = 14 up, N = 14 down                4.15, 3.64      4.75, 4.55      3.24, 3.11
ramp_slips, each ramp                                0               0               0
cycles_to_lock_n14, n16, n18                         8971, 7947,     11019, 9995,    8203, 7947,
                                                     7947            9867            6923
cold_failures                                        0               0               0
cpu_model_s, model runs                              242             242             265
cpu_s, whole bench with the fit                      639             637             730
===================================================  ==============  ==============  ==============

Every figure meets the specification at every corner: bandwidth 6 to 12 MHz,
peaking under 1.5 dB, no slip and a ramp error under 50 ps, and a fine span
over drift of at least 1. No cold start missed LOCK or raised CAL_FAIL or
SEARCH_FAIL, which the project's own row cold_start judges from the figure
cold_failures. The fine span is judged on the excursion E, which is 3.07 and
3.32 % at tt on the bands serving 5.6 and 7.2 GHz, where D is -1.20 and
-1.06 %. The whole bench takes 637 to 730 s a corner, over the plan's 8
minutes (signoff/pending, model_cpu). The fit alone took 354 s (tt), 344 s
(ss) and 438 s (ff) in runs of ``benches/model_fit.py`` on this machine, the
three corners at once, against 150 to 185 s when it read the ring at the two
ends only (section 5).

4.4 Planted steering mirror
---------------------------

The planted fault steer_mirror (``tests/faults/steer_mirror.patch``, applied
by ``signoff run`` to a copy) gives the steering source's up and down mirrors
four times their fins. The bench's fit then reads steering shares of 0.346 up
and 0.410 down at tt, 0.266 and 0.339 at ss and 0.512 and 0.396 at ff, against
0.103 and 0.111 at tt without it. Every transfer case at every corner stays
above -3 dB up to 20 MHz, so bandwidth_mhz reads 20 MHz as a lower bound and
the row fails (model, the fault's runs in the clean-clone CI of af27c2e for
the shares, and of 6d1d0d8 for the rest). The N = 14 ramps also slip 2429 to
3293 times (and the N = 18 ramps 293 and 173 times at ff), because the long
pulses of the steered ring leave the divider's window, and cold_failures reads
2 at tt and 1 at ss.

5 Cost
======

The CPU time of the bench is given in the following table (model runs, with
the fit's schematic block runs in cpu_s), from ``benches/model.py --corner X
--jobs 2`` before and after the deck changes of sections 1.4 and 1.5. The
benches were run one at a time on this machine while other jobs kept its load
at 5 to 8 on 8 cores. Two runs of the same code at tt differed by 8 % (before)
and 11 % (after), so both are listed.

======  ==============  ==============  ==============  ==============
Corner  cpu_s before    cpu_s after     cpu_model_s     cpu_model_s
                                        before          after
======  ==============  ==============  ==============  ==============
tt      483.0, 446.4    382.1, 341.4    324.9, 297.5    195.7, 190.9
ff      437.9           330.9           270.0           165.9
======  ==============  ==============  ==============  ==============

The whole bench takes 22 % less CPU time at tt (means of the two runs) and
24 % less at ff, and then stayed within the plan's 8 minutes a corner
(section 4.3 gives its cost with the ring's curve). Its model
runs take 38 % less. In single runs at tt a ramp now takes about 30 s (49 s
before), a transfer case 12 s (21 s) and a cold start 10 s (16 s). The fit, 150 to 185 s a corner, is unchanged: its nine detector
decks take about 40 s, the ring's levels and laws about 48 s and the divider's
decks about 65 s, and a shorter gap between the two edges of a detector deck
(2 ns for 3 ns) flipped a BBPD decision of the bisection at tt, so the decks
keep their timing.

With the faster deck, at tt the transfer at sigma_t = 1 ps reads 8.99 MHz and
0.00 dB with the boost at its default and 9.01 MHz and 0.00 dB with it
disabled (8.95 MHz, 0.04 dB and 9.00 MHz, 0.04 dB in section 4.3), and the
ramp errors moved by up to 0.05 ps. At ff the ramp errors moved by up
to 0.16 ps (2.60, 1.88, 2.68 and 2.04 ps to 2.65, 1.88, 2.52 and 1.99 ps).
Every other figure, and every cold start, is equal.

A ramp cycle costs about 29 time points and 2.8 Newton iterations a point. A
profile of a ramp at tt put about a fifth of the time in the OpenMP region
around the OSDI load and the system calls under it, which one thread does not
avoid, and most of the rest in ngspice's load of the bridges and its own
bookkeeping. The transfer keeps xtrtol = 7, because at 20 the bandwidth at
sigma_t = 0.5 ps with the boost disabled moved by 0.08 MHz and the peaking with
the boost at its default by 0.04 dB (model, tt).
