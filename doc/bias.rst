==============
watchlock bias
==============

1 Design
========

The bias block sets the unit current from which every tuning current of the
loop is scaled. The current-starved ring runs slower when hot at a fixed
control current, so the unit current is made to rise with temperature by
about the amount that cancels the ring's drift at fixed codes between the two
temperature ends, as seen by the band DAC legs with their drains at ``ctl``.

Two currents that both scale as 1/R are summed. A beta multiplier with its
pair in weak inversion gives a current proportional to absolute temperature
(PTAT), n V_T ln 8 / R1. A V_GS/R loop gives a current that falls with
temperature, the gate voltage of a sensing device across R2, held there by an
slvt source follower. The PTAT copy (1:1) and the V_GS/R copy (8:13) are
summed into a diode-connected replica of the unit sink, whose gate is
``nbias``, and the summed current is nearly flat over temperature.

A unit sink copy draws the summed current from a replica of the unit source,
two ``pmos_lvt`` with 2 fins in series like a band DAC leg. The replica's
drain does not tie to its gate directly. It reaches the diode node through
a 12 kΩ resistor and a cascode of two 1-fin ``pmos_lvt`` in series with its
gate at ``vss``, so the replica's drain sits about 0.52 V above ``vss`` at tt,
above ``ctl``, and the replica runs nearer triode than the DAC legs. The legs
share its gate voltage with more drain voltage and carry more current than
the replica. The excess grows when hot, which gives the unit current its
slope, and it grows most at ss, where the ring drifts most. The resistor
scales with R, so its drop does not. The gate of the replica is ``pbias``.

Each gate reaches its port through a 330 kΩ and 1 pF filter, with the
capacitor of ``pbias`` to ``vdd`` and that of ``nbias`` to ``vss``. The corner
is 480 kHz at nominal values, 750 kHz with R and C both at 0.8 and 335 kHz with
both at 1.2.

A start-up branch senses the gate of the weak-inversion pair. While the core is
off, a 2 MΩ pull-up turns on a small device that pulls the PMOS mirror gate into
the NMOS gate. Once the core conducts, the sense device, at the pair's own
current density, holds the pull-up node at a few millivolts and the start-up
device is off. The V_GS/R loop takes its sense current from the core, so it
needs no start-up of its own.

2 Ports
=======

The ports are listed in the following table.

=======  ====  ============================================================
Port     Dir   Use
=======  ====  ============================================================
vdd      in    supply, 0.665 to 0.735 V
vss      in    ground
nbias    out   unit sink gate, 0.33 V at tt and 25 °C, used by no block
pbias    out   band DAC unit source gate, 0.34 V at tt and 25 °C
=======  ====  ============================================================

3 Operating points
==================

The branches at tt and 25 °C are given in the following table. 2L means two
devices in series.

=====================  ===================  ========
Branch                 Devices              Current
=====================  ===================  ========
core PMOS mirror       pmos_lvt 2L, 2 fin   0.91 µA
pair, unit side        nmos_lvt 2L, 4 fin   0.91 µA
pair, K = 8 side       nmos_lvt 2L, 32 fin  0.91 µA
V_GS/R sense           nmos_lvt, 2 fin      0.91 µA
V_GS/R follower        nmos_slvt, 4 fin     2.0 µA
V_GS/R diode           pmos_slvt 4L, 8 fin  2.0 µA
summed current         nmos_lvt 2L, 2 fin   4.32 µA
unit source replica    pmos_lvt 2L, 2 fin   4.32 µA
cascode                pmos_lvt 2L, 1 fin   4.32 µA
unit leg at ctl        pmos_lvt 2L, 2 fin   4.56 µA
=====================  ===================  ========

R1 is 70 kΩ and R2 is 114 kΩ. The V_GS/R diode and its summing copy are four
``pmos_slvt`` in series, which halves the summing copy's change with supply
against two in series.

4 Results
=========

All figures below are schematic results of ``benches/bias.py``. The unit
current is measured through one band DAC leg, two source devices and the
always-on switch, whose drain is the stopped ring's own ``ctl``. ``ctl``
carries 36 times the measured current, so it sits where band 16 at the mid
fine code holds it at every process and temperature. 47 further unit stacks
load ``pbias`` as the band DAC does. The slope is the rise of the unit current
from -40 to 125 °C as a share of its value at 25 °C.

The unit current with nominal R, from the run ``--spread``, is given in the
following table. Each process is at its corner supply.

=======  ========  ========  ========  ========  =========  ============
Process  vdd (V)   -40 °C    25 °C     125 °C    Slope (%)  Supply (µA)
=======  ========  ========  ========  ========  =========  ============
tt       0.700     4.472     4.562     5.004     11.67      13.8
ss       0.665     4.596     4.776     5.140     11.38      14.0
ff       0.735     4.537     4.586     4.954     9.09       13.8
=======  ========  ========  ========  ========  =========  ============

The unit current at the six pairs of process corner and temperature end, with
R and C at both ends of their spread, is given in the following table (same
run). The spread over all twelve points is 1.75:1, against the limit of 2.5:1.
The margin is the smallest drain-source voltage among the follower, the
V_GS/R load, the K = 8 side of the pair, the summing copies and the cascode.

=======  ======  ======  ========  =========  ===========  ===========
Process  Temp    Scale   Unit      Slope (%)  Margin (mV)  Start (ns)
=======  ======  ======  ========  =========  ===========  ===========
tt       -40     0.8     5.681     13.45      194          1728
tt       125     0.8     6.471     13.45      194          1590
tt       -40     1.2     3.700     9.94       157          3359
tt       125     1.2     4.073     9.94       157          3096
ss       -40     0.8     6.079     3.22       134          1825
ss       125     0.8     6.279     3.22       134          1766
ss       -40     1.2     3.729     12.30      164          3403
ss       125     1.2     4.201     12.30      164          3210
ff       -40     0.8     5.687     10.94      169          1713
ff       125     0.8     6.321     10.94      169          1542
ff       -40     1.2     3.780     8.14       124          3337
ff       125     1.2     4.090     8.14       124          3046
=======  ======  ======  ========  =========  ===========  ===========

The figures of the corner runs (``--corner tt``, ``ss`` and ``ff``) are given
in the following table. The unit current is taken at the corner's own
temperature, and line is the change of the unit current from 0.665 to 0.735 V
at that temperature.

===================  ==========  ==========  ==========
Figure               tt          ss          ff
===================  ==========  ==========  ==========
unit_ua              4.562       4.201       5.687
sink_ua              4.335       3.664       5.482
unit_slope_pct       11.67       12.30       10.94
supply_ua            13.8        12.2        16.8
headroom_mv          184         164         169
line_pct             3.58        2.62        4.54
startup_ns           2374        3210        1713
===================  ==========  ==========  ==========

The slope at the three corners holds D, the difference of the ring's
frequency at fixed codes between -40 and 125 °C, within 3.2 % on every band
that serves 5.6 to 7.2 GHz. It cancels the drift at the two ends only. Between
them the frequency at fixed codes falls and climbs again by up to 4.34 %, and
the integral path carries that curve (see the oscillator section, 3.2).

5 Start-up
==========

The start-up run ramps every supply from 0 to its corner value in 1 µs, and
``startup_ns`` is the time from the start of the ramp until the unit current
stays within 2 % of the operating point of the same circuit. The core settles
by the end of the ramp and the rest is the settling of the gate filter. The
bias is ready 3.4 µs after the supply starts at the slowest point (ss, -40 °C,
R and C at 1.2). The bench fails if the current is outside its band at the end
of the 8 µs run.

In the start-up run the leg drains into vdd/2 rather than ``ctl``. With the
stopped ring on ``ctl`` the ramp stopped with a time step too small near a
0.42 V supply at ff, whatever the step and integration method. A run that
stops that way is repeated with a largest step of 1, 0.5 and 0.25 ns.

6 Testbench
===========

The testbench runs standalone as
``PYTHONPATH=/work/main python3 benches/bias.py --corner tt`` and as a sign-off
command bench, which reads its corner from the environment. A corner run takes
about 8 s of CPU time, and ``--spread`` about 4.5 minutes. Every sweep must
reach both temperature ends with the unit current between 1 and 20 µA, or the
bench exits with an error. ``--spread`` also prints the smallest and largest
slope and ``inverse_r_pct``, the worst departure of the unit current from 1/R
between R at 0.8 and 1.2 at the same process and temperature.

7 Limitations
=============

The slope depends on R through the band DAC legs. At ss with R at 0.8 the
unit current reaches 6.1 µA, ``ctl`` rises with it, and the legs lose current
to triode when hot, so the slope falls to 3.2 % and ``inverse_r_pct`` reads
8.7 %. The same legs behind the temperature-flat bias gave a slope of -8.4 %
there and 10.5 %. At tt the slope moves from 13.5 % to 9.9 % as R goes from
0.8 to 1.2. The legs need more headroom at ss to remove this.

The slope comes from the difference between the replica and the legs, so it
also follows the mismatch of the 1-fin cascode. A 10 mV shift of the cascode's
threshold moved the slope by 0.3 to 0.5 % at the three corners (schematic,
development deck of the bias with its leg into ``ctl``).
No seeded mismatch run of the bias has been made.

The ``nbias`` sink current reads 4 to 13 % below the unit source current,
because the sink into vdd/2 sees neither the cascoded replica nor ``ctl``.
