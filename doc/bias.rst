==============
watchlock bias
==============

1 Design
========

The bias block sets the unit current from which every tuning current of the
loop is scaled. It sums two currents that both scale as 1/R. A beta multiplier
with its pair in weak inversion gives a current proportional to absolute
temperature (PTAT), n V_T ln 8 / R1. A V_GS/R loop gives a current that falls
with temperature, the gate voltage of a sensing device across R2, held there by
an slvt source follower. The ratio of R1 to R2 was chosen by sweep so that the
slopes cancel, which leaves a shallow bowl of about 1 % from -40 to 125 °C.

The PTAT copy (1:1) and the V_GS/R copy (1:2) are summed into a diode-connected
replica of the unit sink, whose gate is ``nbias``. A unit sink copy draws the
same current from a diode-connected replica of the unit source, whose gate is
``pbias``. Each gate reaches its port through a 400 kΩ and 1 pF filter, with the
capacitor of ``pbias`` to ``vdd`` and that of ``nbias`` to ``vss``. The corner is
400 kHz at nominal values and stays below 1 MHz at every corner (620 kHz with R
and C both at 0.8).

A start-up branch senses the gate of the weak-inversion pair. While the core is
off, a 2 MΩ pull-up turns on a small device that pulls the PMOS mirror gate into
the NMOS gate. Once the core conducts, the sense device, at the pair's own
current density, holds the pull-up node at 3 mV (tt, 25 °C) and the start-up
device is off. The V_GS/R loop takes its
sense current from the core, so it needs no start-up of its own.

The unit devices are two ``pmos_lvt`` with nfin = 2 in series from ``vdd``
(gate ``pbias``) and two ``nmos_lvt`` with nfin = 2 in series to ``vss`` (gate
``nbias``). Each carries 5 µA at tt and 25 °C with its drain at vdd/2.

2 Ports
=======

The ports are listed in the following table.

=======  ====  ============================================================
Port     Dir   Use
=======  ====  ============================================================
vdd      in    supply, 0.665 to 0.735 V
vss      in    ground
nbias    out   gate of the unit sink, 0.34 V at tt and 25 °C
pbias    out   gate of the unit source, 0.33 V at tt and 25 °C
=======  ====  ============================================================

3 Operating points
==================

The branches at tt and 25 °C are given in the following table. Current
densities and gm/ID values are read from the project's device tables at
VDS = vdd/2, where 2L means two devices in series.

=====================  ===================  ========  =======  ==============
Branch                 Devices              Current   Per fin  gm/ID (/V)
=====================  ===================  ========  =======  ==============
core PMOS mirror       pmos_lvt 2L, 2 fin   0.91 µA   0.45 µA  22
pair, unit side        nmos_lvt 2L, 4 fin   0.91 µA   0.23 µA  31
pair, K = 8 side       nmos_lvt 2L, 32 fin  0.91 µA   28 nA    37
V_GS/R sense           nmos_lvt, 2 fin      0.91 µA   0.45 µA  31
V_GS/R follower        nmos_slvt, 4 fin     2.0 µA    0.50 µA  31
unit replicas          2L, 2 fin            5.0 µA    2.5 µA   11 (p), 15 (n)
=====================  ===================  ========  =======  ==============

R1 is 70 kΩ and R2 is 114 kΩ. The V_GS/R diode and its summing copy are four
``pmos_slvt`` in series, which halves the summing copy's change with supply
against two in series.

4 Results
=========

All figures below are schematic results of ``benches/bias.py``. The unit
source current is measured through one unit stack into a drain held at vdd/2,
while 47 further unit stacks load ``pbias`` as the band DAC will.

The unit current with nominal R, from the run ``--spread``, is given in the
following table. Each process is at its corner supply.

=======  ========  ========  ========  ========  ==============  ============
Process  vdd (V)   -40 °C    25 °C     125 °C    max-min (%)     Supply (µA)
=======  ========  ========  ========  ========  ==============  ============
tt       0.700     5.022     4.997     5.025     0.72            15.2
ss       0.665     5.011     4.994     5.003     0.54            15.5
ff       0.735     5.088     5.053     5.097     1.01            15.2
=======  ========  ========  ========  ========  ==============  ============

The unit current at the six pairs of process corner and temperature end, with
R and C at both ends of their spread, is given in the following table (same
run). The spread over all twelve points is 1.54:1, against the limit of 2.5:1.
The margin is the smallest drain-source voltage among the follower, the
V_GS/R load, the K = 8 side of the pair and the summing copies.

=======  ======  ======  ========  ========  ===========  ===========
Process  Temp    Scale   Unit      max-min   Margin (mV)  Start (ns)
=======  ======  ======  ========  ========  ===========  ===========
tt       -40     0.8     6.296     0.74 %    160          2007
tt       125     0.8     6.322     0.74 %    160          1876
tt       -40     1.2     4.176     1.00 %    193          3891
tt       125     1.2     4.164     1.00 %    193          3578
ss       -40     0.8     6.277     0.54 %    95           2046
ss       125     0.8     6.257     0.54 %    95           1928
ss       -40     1.2     4.163     0.74 %    132          3911
ss       125     1.2     4.151     0.74 %    132          3620
ff       -40     0.8     6.365     1.09 %    219          1981
ff       125     0.8     6.407     1.09 %    219          1840
ff       -40     1.2     4.239     1.21 %    249          3879
ff       125     1.2     4.231     1.21 %    249          3548
=======  ======  ======  ========  ========  ===========  ===========

The figures of the corner runs (``--corner tt``, ``ss`` and ``ff``) are given
in the following table. The unit current is taken at the corner's own
temperature, and line is the change of the unit current from 0.665 to 0.735 V
at that temperature.

===================  ==========  ==========  ==========
Figure               tt          ss          ff
===================  ==========  ==========  ==========
unit_ua              4.997       4.151       6.365
sink_ua              5.049       4.186       6.429
unit_tc_pct          0.72        0.74        1.09
supply_ua            15.2        13.3        18.7
headroom_mv          178         132         219
line_pct             4.80        4.59        5.27
startup_ns           2750        3620        1981
===================  ==========  ==========  ==========

5 Start-up
==========

The start-up run ramps every supply from 0 to its corner value in 1 µs, and
``startup_ns`` is the time from the start of the ramp until the unit current
stays within 2 % of its DC value. At tt the core settles by the end of the
ramp and the rest is the settling of the gate filter. The bias is ready about
4 µs after the supply starts at the slowest point (R and C at 1.2). The bench fails if the current
is outside its band at the end of the 8 µs run.

6 Testbench
===========

The testbench runs standalone as
``PYTHONPATH=/work/main python3 benches/bias.py --corner tt`` and as a sign-off
command bench, which reads its corner from the environment. A run takes a few
seconds, and ``--spread`` takes about 40 s. Every sweep must reach both
temperature ends with the unit current between 1 and 20 µA, or the bench exits
with an error.

7 Limitations
=============

The unit current rises about 5 % from 0.665 to 0.735 V. Most of it comes from
the drain voltage of the summing copies, the unit sink copy and the unit
stack, which all move with the supply.

The ``nbias`` sink current reads about 1 % above the ``pbias`` source current,
because the copy into the source replica runs at a lower drain voltage than the
sink replica.
