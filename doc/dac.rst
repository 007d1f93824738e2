============================
watchlock band and fine DACs
============================

1 Design
========

Two current DACs meet at ``ctl``, the gate of the ring's diode-connected
control device, and set the oscillator current I_osc = I_band + I_fine. Both are
ratios of the unit current I_unit that the bias block defines at ``pbias``.

1.1 Band DAC
------------

The band DAC sources I_band = I_unit (16 + code) into ``ctl`` for band codes 0
to 31 (``band0`` is the LSB). It has a fixed leg of 16 units and binary legs of
1, 2, 4, 8 and 16 units. A leg of k units is one unit stack (two ``pmos_lvt`` in
series, gate ``pbias``) widened to nfin = 2k, so every leg runs at the unit
current density.

Each binary leg has a PMOS switch in series with its drain, driven low by an
inverter when its code bit is 1. The fixed leg carries the same switch with its
gate tied to ``vss`` so that every leg sees the same drop. Series switches are
used rather than steering to a dummy because the band code only moves during
band search, where a slow turn-on does not matter, and a leg that is off then
draws no current. Steering would waste up to 31 units of current.

A half-scale replica of the whole DAC (nfin halved, the same switches) feeds
``bandref``. Its load is a diode of two ``nmos_lvt`` in series with 40 960 fins
each and a 1.8 kΩ source resistor. The fine DAC copies this diode, so I_fine
tracks I_band through device and resistor ratios alone.

1.2 Fine DAC
------------

The fine DAC sources I_fine = 0.30 I_band code / 512 into ``ctl`` for fine codes
0 to 511. It is segmented into 5 binary legs of 1 to 16 LSB and 15 unit legs of
32 LSB. The logic decodes the code and drives the DAC with 20 lines, every one
a flop output: ``bin0`` to ``bin4`` carry code bits 0 to 4, and unit line k
(``unit0`` to ``unit14``) is high for a code of 32 (k + 1) or more. Every switch therefore moves on the same
reference edge, and the block holds no decoder.

Each leg is a copy of the ``bandref`` diode scaled by its weight, so the LSB leg
is two ``nmos_lvt`` of 48 fins in series over 1.536 MΩ and a unit leg is the
same at 1536 fins over 48 kΩ. The legs sink current that is steered either into
the output mirror node ``x`` or into ``vdd``. Each line drives the on switch of
its leg directly, and one local inverter a line drives the off switch. With the
kit inverter that buffers the line at the top level, a line costs four devices.
The block has 127 devices: 40 in the local inverters, 83 in the legs and their
switches and 4 in the output mirror.

The output mirror is 1:1, with two ``pmos_lvt`` of 96 fins in series on each
side. The stack raises the output resistance, and the doubled fins hold V_SG at
that of a single 48-fin device, which the legs need as headroom at ``x``.

The segmentation was chosen by estimate. With 20 mV / √nfin of threshold
mismatch, a plain binary DAC needs an error under 0.3 LSB at its 255 to 256
carry, which at the LSB current of band 0 (47 nA) would take several hundred
thousand fins. A 4 + 5 split leaves carries of 32 LSB against 31, so the error at
a carry is √64 times the LSB error instead of √1024 times. The source resistors
carry 0.07 V of the gate drive at band 0 and 0.21 V at band 31. In a sizing run
on a single-device leg they lowered the sensitivity of the leg current to its
threshold from about 30 /V, the gm/ID of a bare device at these currents, to
10 /V at the band 0 current and 4 /V at band 31. The second device in each leg
and in the ``bandref`` diode reduces the error that drain-induced barrier
lowering adds to the ratio.

An always-on leg of 1 LSB feeds ``x``. It keeps the output mirror out of cutoff
at code 0 and adds a fixed 1 LSB to I_fine.

The fine code changes once per reference cycle. Its switches are single or
double fins driven from the ``vdd`` rail, and the leg currents never stop, so
the charge moved at an update is the swing of the leg drain nodes between ``x``
and the dump level. At band 0 the on switches work close to triode, so the leg
drain nodes sit 15 to 55 mV lower when on than when off (tt). This swing sets
the slow part of a code step (section 5).

2 Ports
=======

The ports of ``band_dac`` are listed in the following table.

==============  ====  =====================================================
Port            Dir   Use
==============  ====  =====================================================
vdd, vss        in    supply and ground
pbias           in    gate of the unit PMOS source, from the bias block
band0..band4    in    band code, ``band0`` is the LSB, 1 turns a leg on
ctl             out   I_band, sourced into the ring's control diode
bandref         out   gate of the replica diode, read by the fine DAC
==============  ====  =====================================================

The ports of ``fine_dac`` are listed in the following table.

==============  ====  =====================================================
Port            Dir   Use
==============  ====  =====================================================
vdd, vss        in    supply and ground
bandref         in    replica diode gate from the band DAC
bin0..bin4      in    fine code bits 0 to 4, 1 turns a binary leg on
unit0..unit14   in    unit k is 1 for a fine code of 32 (k + 1) or more
ctl             out   I_fine, sourced into the ring's control diode
==============  ====  =====================================================

3 Sizing
========

The current-carrying devices are listed in the following table. All lengths are
20 nm, and "2 in series" means two devices with the same gate.

=====================  =========================  ==========  ===========
Leg                    Devices                    Resistor    Current
=====================  =========================  ==========  ===========
band unit              pmos_lvt 2 in series, 2    none        I_unit
band fixed leg         pmos_lvt 2 in series, 32   none        16 I_unit
band replica unit      pmos_lvt 2 in series, 1    none        I_unit / 2
bandref diode          nmos_lvt 2 in series,      1.8 kΩ      I_band / 2
                       40 960
fine LSB leg           nmos_lvt 2 in series, 48   1.536 MΩ    0.30 I_band / 512
fine unit leg (× 15)   nmos_lvt 2 in series,      48 kΩ       32 LSB
                       1536
fine output mirror     pmos_lvt 2 in series, 96   none        I_fine + 1 LSB
                       each side
fine switches          nmos_lvt 1 (2 for 16 LSB   none        leg current
                       and unit legs)
=====================  =========================  ==========  ===========

4 Results
=========

All figures are schematic results of ``benches/dac.py`` on the committed
netlists, run with ``--corner tt``, ``ss`` and ``ff``. The bias cell sets
``pbias`` in its own operating point, after which the code walks hold ``pbias``
at that voltage. ``ctl`` is loaded by the ring cell with ``en`` low. The code
lines come from ideal sources with 80 ps edges. Codes are walked in transients
of up to 256 codes, each started from its own operating point and sampled at
the end of a 40 ns hold per band code and a 5 ns hold per fine code (20 ns below
code 32). The band walk holds the fine code at 256, and the fine walk is on
band 0.

The nominal runs give the figures in the following table.

=========================  ======  ======  ======  ==========================================
Figure                     tt      ss      ff      Meaning
=========================  ======  ======  ======  ==========================================
band_min_ua                78.8    64.9    101     I_band at band 0 (µA)
band_max_ua                222     172     287     I_band at band 31 (µA)
band_step_min_pct          2.00    1.74    2.07    smallest band step over I_band (%)
band_step_max_pct          6.12    5.97    6.14    largest band step over I_band (%)
fine_span_pct              33.0    40.1    32.6    fine span over I_band at band 0 (%)
fine_span_top_pct          30.5    33.1    29.9    fine span over I_band at band 31 (%)
fine_dnl_lsb               -0.23   -0.23   -0.11   worst DNL of the fine walk (LSB)
fine_dnl_summed_lsb        -0.05   -0.08   -0.04   worst DNL from the summed leg currents (LSB)
fine_inl_lsb               5.6     4.8     6.1     largest INL, end-point fit (LSB)
ctl_max_v                  0.476   0.476   0.473   ``ctl`` at band 31 and fine 511 (V)
headroom_mv                14      -79     87      smallest V_SD over V_DSAT at that point (mV)
headroom_forced_mv         36      -57     108     the same with ``ctl`` forced to 0.45 V (mV)
fine_headroom_mv           93      14      156     fine output device alone, ring load (mV)
fine_headroom_forced_mv    118     40      179     the same with ``ctl`` forced to 0.45 V (mV)
fine_headroom_top_mv       50      -28     111     the same with ``ctl`` forced to 0.52 V (mV)
fine_top_loss_pct          3.2     5.8     3.2     I_fine lost from 0.45 to 0.52 V at ``ctl`` (%)
step_glitch_lsb            28      20      33      worst glitch at the 255 to 256 carry (LSB)
step_settle_ps             1530    1490    1440    longest settling to 0.5 LSB after it (ps)
cpu_s                      155     129     162     CPU time of the bench and its ngspice runs (s)
=========================  ======  ======  ======  ==========================================

The headroom figures are margins of source-drain voltage over the model's
saturation voltage. headroom_mv takes the smallest over the lower device of
each band leg stack and the fine output device, which is the lower device of
the output stack, next to ``ctl``. A negative value means the device is in
triode. At ss the band legs set headroom_mv (section 7). The fine stack is
saturated with the ring's ``ctl`` at every corner. At 0.52 V and ss it enters
triode, but it loses 5.8 % of its current from 0.45 to 0.52 V. The same
operating points on the previous netlist, with a single 48-fin output device,
lost 8.4 %.

The worst DNL of the fine walk falls on the steps just after unit carries, and
the DNL from the summed leg currents does not show it. It is attributed to the
leg drain nodes, which have not fully settled within the 5 ns hold. The INL is
a bow of the output mirror and of the ``ctl`` voltage, which rises by about
20 mV over the fine range.

The fine span is larger at band 0 than at band 31. In the operating point at
band 0 and fine 511 (tt) the legs sum to 0.319 I_band, because the ``bandref``
replica works at other drain voltages than the legs it sets, and the output
mirror adds 4.1 % to that sum.

5 Code step
===========

The code-step deck drives the code lines as the top level does, from active-low
sources with 15 ps edges through kit INVx1 inverters with their wire loads. It
runs at band 0 from code 255 to 256 and back, one reference cycle (2.5 ns)
apart, with Gear integration and a 1 ps step ceiling. Trap integration rings in
the ammeter current by about half an LSB from one time point to the next. The
glitch is the largest excursion of I_fine beyond its settled levels before and
after a step, and the settling time runs to the last point outside 0.5 LSB of
the level at the end of the cycle. The LSB is that of the fine walk.

The glitch at the carry is 28 LSB at tt, 20 LSB at ss and 33 LSB at ff. It is
a spike of about 20 ps at the switching edge, with a dip of about 3 mV at
``x``, and is attributed to the gate charge that the switches couple into
``x``, since five binary switches open where one unit switch closes. The same
deck on the previous netlist, with the unit decoder inside the block, gave
69 LSB at tt and 50 LSB at ss, because its unit legs turned four gate delays
after the binary legs. The settling time of about 1.5 ns is set by the leg
drain nodes, which move by 15 to 55 mV when their legs turn (section 1.2). It
is within the reference cycle at every corner.

6 Mismatch
==========

The mismatch run (``--corner tt --mismatch 20``) draws a ``delvtrand`` for every
device of both DACs from a fixed seed, with a sigma of 20 mV / √nfin, and writes
a copy of the netlist per seed. Each seed is one operating point at band 0 with
every fine leg on. The fine transfer is rebuilt from the leg drain currents and
its DNL is taken over all 512 codes, which assumes that the output mirror and
``ctl`` are smooth in code. The nominal run prints the same figure
(``fine_dnl_summed_lsb``) next to the walk for comparison.

The results over 20 seeds are given in the following table.

=================  ======  ==============================================
Figure             Value   Meaning
=================  ======  ==============================================
fine_dnl_lsb       -0.47   worst DNL over the seeds (LSB)
fine_inl_lsb       0.73    largest summed INL over the seeds (LSB)
worst_seed         0       seed of the worst DNL
=================  ======  ==============================================

The draws follow the order of the devices in the netlist, so a seed does not
draw the same values for a leg once devices are added or removed. The run takes
about 10 s of CPU. The specification's limit is a DNL above -1 LSB.

7 Known limits
==============

The band unit stack does not stay in saturation at ss with the ring's ``ctl``.
It needs about 0.26 V from source to drain at 0.665 V and 125 °C, while the ring
control device holds ``ctl`` at 0.476 V at band 31 and fine 511. The band
current is then compressed by about 10 % at the top band. The margin is set by
the unit source of the bias block and the size of the ring control device, not
by the DAC.

At ff the band walk stops with a time step too small at the first band code
edge (node ``xband.gate0``, -40 °C) with both edge times, also with Gear, and
the bench falls back to one operating point per band code, which converges at
every code. The fine walk runs as a transient at every corner. Every deck of the
bench carries ``rshunt`` (3 GΩ to ground on every node), without which the
operating points at ff do not converge.
