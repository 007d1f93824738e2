===========================================
watchlock phase detectors and output buffer
===========================================

1 Design
========

The proportional path is driven by ``pfd``, a tri-state phase-frequency
detector built from two dynamic TSPC halves. In the reference half a precharge
node is pulled high while ``ref`` is low, and the rising edge of ``ref``
discharges an evaluate node, which asserts ``up``. The divider half does the
same for ``dn`` on the rising edge of ``div``. The NOR of the two evaluate nodes
is the AND of ``up`` and ``dn``. Through a 15 kΩ resistor it resets both
precharge nodes, and they stay low until their clock falls, so a clock that is
still high after the reset cannot assert its output again. Both outputs are
therefore high together for a short reset overlap on every cycle, which removes
the dead zone. A weak stacked feedback inverter keeps each evaluate node
static. Without it the node floats while its clock is low, the operating point
does not converge at some corners, and the node leaks at 125 °C.

A large part of the reset overlap is the resistor charging the ten gate fins of
the reset devices and 0.15 fF of wire, about 0.55 fF, an RC of 8 ps at tt. The
resistor scales with rscale (±20 %), while the gate capacitance moves the other
way. The gm/id tables of ``scripts/tables.py`` give a mean gate capacitance of
about 0.035 fF a fin at ss, 0.040 fF at tt and 0.049 fF at ff, so the RC moves
by only +9 % at ss and -7 % at ff. The rest of the overlap is the NOR and the
reset devices, which spread as gate delays do. The inverter-pair reset used
before gave 28.8 ps at ss against 16.7 ps at ff (schematic, detectors bench of
the first build), a spread of 1.7:1. The overlap now spreads 1.5:1 and stays
within 14 to 26 ps at every corner (section 4). The NOR's pull-up is two
stacks of 2-fin PMOS devices in opposite order, so the resistor and not the NOR
sets the reset edge, and the reset comes as fast whichever clock is first. With
a single stack the middle node was charged ahead of the second clock only when
``ref`` came first, and a long ``dn`` pulse exceeded its error by 1.4 to 1.9 ps
more than a long ``up`` pulse. The
resistor also slows the release of the reset, which is harmless because the
precharge nodes stay low until their clock falls. The resistor multiplies the
reset node's wire load, so doubled wire loads add more to the overlap than they
would to an inverter chain.

The PFD is held as in reset while its enable ``en`` (the logic's ``prop_en``)
is low, so ``up`` and ``dn`` stay low and no earlier edge is remembered. A PMOS
device in each precharge stack cuts the precharge and an NMOS device discharges
the precharge node while ``hold`` is high. The hold is cleared by a small latch
that sets only when ``en`` is high and ``ref`` and ``div`` are both low, and that
``en`` low clears at once. The first edges that the PFD pairs after the hold
are therefore the next ``ref`` edge and the ``div`` edge nearer to it, for any
error shorter than the high phase of the leading clock (1.07 ns at least, the
divided clock at N = 14). Released at ``en``'s own edge, the detector would pair
the wrong edges whenever ``en`` rose between the two (doc/failures.rst, F54). In
the loop ``prop_en`` rises just after a falling edge of ``ref``. The divided
clock is low by then at N = 14 and 18 and falls within the phase error of it at
N = 16, so the hold ends at once or within that error, and the steering starts
on the next reference edge as it did before. The latch is kept by a weak stacked
inverter, against which the three-device set stack wins by about two to one.

Each output pair is complementary and matched. The true output goes through two
inverters and the complement through a one-fin pass gate and one inverter, so
``up`` and ``upb`` (and ``dn`` and ``dnb``) cross within 1.8 ps of each other at
every corner. The pairs drive the switch gates of ``steer``.

The integral path takes its decision from ``bbpd``, a StrongARM latch clocked
by ``ref`` through two inverters. It compares ``div`` with its own complement,
not with a fixed threshold, so no reference voltage is needed. A weak always-on
device bridges the drains of the input pair. It keeps both sides of the latch
able to regenerate when the full-swing ``div`` switches one input device off,
and without it the regeneration time constant was about 40 ps. A NAND SR latch
holds the decision through the precharge phase. ``early`` is 1 when ``div`` was
already high at the rising edge of ``ref``, that is when the divided clock is
early and the ring is fast. The logic samples ``early`` at the next rising edge
of ``ref``. The ``div`` path is two inverters longer than the clock path, which
cancels the aperture delay of the latch and puts the decision within 2 ps of the
PFD zero at every corner.

``outbuf`` is a four-stage lvt inverter chain with a taper of three (2, 6, 18
and 54 fins), so its output is in phase with the ring clock. The device tables
give an lvt FO4 delay of 8.2 ps at tt, and the chain takes 23 ps. Its two-fin
input adds about 0.25 fF to the ring's clock.

All devices are lvt at the kit's single gate length.

2 Ports
=======

The ports of the three blocks are listed in the following table.

=======  =========  ====  ====================================================
Block    Port       Dir   Use
=======  =========  ====  ====================================================
pfd      vdd, vss   in    supply and ground
pfd      ref        in    reference clock, rising edge active
pfd      div        in    divided clock, rising edge active
pfd      en         in    proportional path enable, holds the PFD while low
pfd      up, upb    out   asserted high (``upb`` low) from a ``ref`` edge
pfd      dn, dnb    out   asserted high (``dnb`` low) from a ``div`` edge
bbpd     vdd, vss   in    supply and ground
bbpd     ref        in    reference clock, samples on its rising edge
bbpd     div        in    divided clock, sampled as a level
bbpd     early      out   1 when ``div`` was high at the ``ref`` edge
outbuf   vdd, vss   in    supply and ground
outbuf   in         in    buffered ring clock
outbuf   out        out   output clock into 20 fF
=======  =========  ====  ====================================================

3 Testbench
===========

The detectors bench drives ``ref`` and ``div`` from sources with 20 ps edges
behind kit inverters (INVx2) with 0.15 fF of wiring times wscale on each, and
loads them with ``pfd`` and ``bbpd`` together as in the loop. The PFD outputs drive ``steer`` with its enable high, its
control nodes held at 0.40 V (``ctl``) and vdd - 0.40 V (``ctlp``) behind
1 kΩ and 50 fF, and 0.5 fF of routing times wscale on each output. ``early``
drives a kit inverter (INVx1) and the same routing. Each point is a short transient with one set-up
cycle and one measured cycle at 400 MHz, with trap integration and a 1 ps step
ceiling.

The phase error e is the time of the ``div`` rising edge less that of ``ref``,
taken at vdd/2 on the detector inputs, so a positive error means that ``div``
is late. Pulse widths are taken at vdd/2. The figures are defined as follows:

- the net pulse is the ``up`` width less the ``dn`` width, swept over e from
  -200 to +200 ps;
- the reset overlap is the time both outputs are high at zero skew;
- the PFD offset is the error at which the net pulse is zero;
- the BBPD offset is the error at which the decision flips, bisected to 0.04 ps
  with ``early`` low before the measured edge and again with it high. The two
  results are averaged, and their difference is given as the hysteresis;
- the PD offset is the BBPD offset less the PFD offset;
- the resolution time runs from the ``ref`` edge to the change of ``early``,
  1 ps from the flip, and the regeneration time constant comes from the
  resolution times at 1 ps and 0.1 ps from the flip;
- the buffer power is the mean supply power of ``outbuf`` at 7.2 GHz into 20 fF,
  driven by a kit inverter (INVx2).

The enable case (``tb_pfd_enable.sp``, ``benches/detectors.py --enable-only``,
the sign-off bench ``detectors``) checks the start of the proportional path. It
runs ``ref`` and ``div`` at 400 MHz with ``div`` high for 4 of 9 periods, as the
counter gives at N = 18, and starts ``div`` one period ahead of ``ref``, as in
the loop, so that one divided edge has no reference edge to pair with. The
enable comes from an active-low source through a kit inverter (INVx1) onto
``en`` with its wire load, feeding both ``pfd`` and ``steer``, and rises at eight
times, the midpoint of the first ``ref`` edge and its ``div`` edge plus k/8 of a
period (k = 0 to 7), with ``div`` 100 ps after ``ref`` and 100 ps before it. The
first time, k = 0, lies between the two edges. The first steered pulse pair is
read at the switch gates of ``steer`` at vdd/2 (``upon`` low, ``dnon`` high), from
the rise of ``en``. A run passes when its net width has the sign of the phase
error and lies within 50 to 150 ps, and the project's row pfd_first_pulse
requires every run of a corner to pass. The runs use trap integration with a
2 ps step ceiling, which read the widths within 0.2 ps of a 1 ps run at tt.

4 Results
=========

The results are listed in the following table (schematic, detectors bench
``benches/detectors.py --corner tt``, ``ss`` and ``ff``, run on the PFD with its
start hold).

=======================  =======================================  =======  =======  =======
Figure                   Meaning                                  tt       ss       ff
=======================  =======================================  =======  =======  =======
pfd_overlap_ps           reset overlap                            19.4     24.0     15.8
pfd_offset_ps            PFD static offset                        0.01     0.00     0.00
pfd_gain                 net pulse over error, ±200 ps fit        1.019    1.028    1.015
pfd_gain_zero            net pulse over error, ±5 ps fit          1.305    1.344    1.297
pfd_nonlinearity_ps      largest deviation from the ±200 ps fit   2.11     3.06     1.75
pfd_deadzone_ps          span near zero with gain under half      0        0        0
pfd_delay_ps             ``ref`` to ``up``                        31.0     40.3     24.7
pfd_complement_skew_ps   largest crossing skew of a pair          0.86     1.22     0.86
bbpd_offset_ps           BBPD decision point                      -0.84    -1.64    -0.40
bbpd_hysteresis_ps       shift with the previous decision         0.78     0.86     0.74
pd_offset_ps             BBPD decision less PFD zero              -0.84    -1.65    -0.40
bbpd_resolve_ps          ``ref`` to ``early``, 1 ps from flip     49.6     68.0     37.5
bbpd_tau_ps              regeneration time constant               2.79     3.83     2.12
outbuf_rise_ps           20 to 80 %                               6.69     10.03    4.71
outbuf_fall_ps           80 to 20 %                               5.76     8.14     4.27
outbuf_delay_ps          ``in`` to ``out``                        23.2     30.6     18.3
outbuf_mw                supply power at 7.2 GHz into 20 fF       0.119    0.105    0.139
enable_misses            enable runs whose first pair is wrong    0        0        0
=======================  =======================================  =======  =======  =======

The net pulse follows the error with a gain of 1.02 to 1.03 from -200 to
+200 ps. Near zero the gain rises to 1.29 to 1.34, because the output that
starts later also ends a little earlier (up to 2.8 ps within 10 ps of zero
error at tt), and no dead zone is seen. The PFD is symmetric: at ±20 ps the net
pulse reads 22.46 and -22.50 ps at tt, 23.57 and -23.62 ps at ss and 22.00 and
-22.04 ps at ff, and at ±50 ps it exceeds the error by 2.67 to 2.69 ps (tt),
3.89 to 3.94 ps (ss) and 2.15 to 2.16 ps (ff) on both sides. With one reset stack the
early side exceeded the late side by 1.4 to 1.9 ps. The fast NOR
that lets the resistor set the reset edge makes this rise larger than with the
inverter-pair reset (1.15), which raises the proportional gain for errors of a
few ps by about 13 % at the same steering share. The reset overlap is within
the 14 to 26 ps window at every corner. Pairs cross furthest apart at ss, by
1.22 ps. The largest PD offset, 1.65 ps at ss, is under the
5 ps design target of the spur budget (watchlock architecture, section 5),
where it gives about -54 dBc at β = 0.145.

The mismatch of the input pair of ``bbpd`` (10 mV sigma for each four-fin
device) and of the two PFD halves is not in these figures. It is left to the
seeded mismatch run of the loop.

The enable case's first steered pairs are listed in the following table
(schematic, ``benches/detectors.py --corner X --enable-only``). Each row gives
the range over the eight enable times.

======  =======  ================  ================  ==================  ========
Corner  Skew     up (ps)           dn (ps)           net (ps)            Runs
======  =======  ================  ================  ==================  ========
tt      +100 ps  123.30 to 123.40  19.38 to 19.52    103.88 to 103.92    8 passed
tt      -100 ps  20.76 to 20.77    122.82 to 122.91  -102.06 to -102.14  8 passed
ss      +100 ps  129.69 to 129.81  22.89 to 23.00    106.77 to 106.81    8 passed
ss      -100 ps  25.68 to 25.81    128.49 to 128.65  -102.80 to -102.84  8 passed
ff      +100 ps  118.69 to 118.71  16.38 to 16.45    102.24 to 102.33    8 passed
ff      -100 ps  17.01             118.79 to 118.86  -101.78 to -101.85  8 passed
======  =======  ================  ================  ==================  ========

Every enable time gives the same first pair within 0.15 ps, the pair of the
next reference edge, and its net width follows the error with the gain of the
sweep at ±100 ps. Before the hold was added, every enable time missed with the
reference early at every corner, with a first ``dn`` pulse of 0.30 to 2.44 ns
(doc/failures.rst, F54).

5 Simulation cost
=================

The node counts are listed in the following table. Every BSIM-CMG instance adds
two internal nodes (drain and thermal) to the matrix.

=======  =======  =============  ==================
Block    Devices  Internal nets  Matrix nodes added
=======  =======  =============  ==================
pfd      63       32             158
bbpd     38       17             93
outbuf   8        3              19
=======  =======  =============  ==================

The detectors bench runs 48 decks of the sweep, the BBPD searches and the
buffer, and the 16 decks of the enable case, two at a time. At tt, ss and ff
it took 412, 421 and 451 s of CPU, of which the enable case alone, run as the
sign-off bench does, took 98, 101 and 99 s. Each enable deck runs 6.5 to 8.7 ns
of the PFD, the BBPD and ``steer`` at a 2 ps ceiling.
