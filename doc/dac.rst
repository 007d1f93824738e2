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
0 to 511 (``fine0`` is the LSB). It is segmented: ``fine0`` to ``fine4`` drive
binary legs of 1 to 16 LSB, and ``fine5`` to ``fine8`` drive a thermometer
decoder that turns on up to 15 unit legs of 32 LSB. Each leg is a copy of the
``bandref`` diode scaled by its weight, so the LSB leg is two ``nmos_lvt`` of 48
fins in series over 1.536 MΩ and a unit leg is the same at 1536 fins over 48 kΩ.
The legs sink current that is steered either into the output mirror node ``x``
or into ``vdd``. A 1:1 mirror of two 48-fin ``pmos_lvt`` turns the sum at
``x`` into a current sourced into ``ctl``.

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
and the dump level.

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
fine0..fine8    in    fine code, ``fine0`` is the LSB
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
fine output mirror     pmos_lvt, 48 each side     none        I_fine + 1 LSB
=====================  =========================  ==========  ===========

4 Results
=========

All figures are schematic results of ``benches/dac.py``. The bias cell sets
``pbias`` in its own operating point, after which the code walks hold
``pbias`` at that voltage. ``ctl`` is loaded by the ring cell with ``en`` low.
Codes are walked in transients of up to 256 codes, each started from its own
operating point and sampled at the end of a 40 ns hold per band code and a 5 ns
hold per fine code (20 ns below code 32). The band walk holds the fine code at
256, and the fine walk is on band 0.

The nominal runs (``--corner tt`` and ``--corner ss``) give the following
figures. The run at ff does not complete (section 6).

=======================  ======  ======  ==========================================
Figure                   tt      ss      Meaning
=======================  ======  ======  ==========================================
band_min_ua              78.8    64.9    I_band at band 0 (µA)
band_max_ua              222     172     I_band at band 31 (µA)
band_step_min_pct        2.01    1.74    smallest band step over I_band (%)
band_step_max_pct        6.12    5.97    largest band step over I_band (%)
fine_span_pct            34.3    41.5    fine span over I_band at band 0 (%)
fine_span_top_pct        29.9    32.5    fine span over I_band at band 31 (%)
fine_dnl_lsb             -0.27   -0.21   worst DNL of the fine walk (LSB)
fine_dnl_summed_lsb      -0.06   -0.08   worst DNL from the summed leg currents (LSB)
fine_inl_lsb             11.5    9.5     largest INL, end-point fit (LSB)
ctl_max_v                0.475   0.476   ``ctl`` at band 31 and fine 511 (V)
headroom_mv              14      -79     V_SD over V_DSAT at that point (mV)
headroom_forced_mv       36      -57     the same with ``ctl`` forced to 0.45 V (mV)
=======================  ======  ======  ==========================================

The run at tt takes about 80 s of wall time with two ngspice processes.

The headroom figure is the smallest margin of source-drain voltage over the
model's saturation voltage, over the lower device of each band leg stack and
the fine output device. A negative value means the device is in triode.

The worst DNL of the fine walk falls on the steps just after unit carries, and
the DNL from the summed leg currents does not show it.
It is attributed to the leg drain nodes that have not fully settled within the
5 ns hold. The INL is a bow of the output mirror and of the ``ctl`` voltage,
which rises by about 20 mV over the fine range.

5 Mismatch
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
fine_dnl_lsb       -0.41   worst DNL over the seeds (LSB)
fine_inl_lsb       0.75    largest summed INL over the seeds (LSB)
worst_seed         1       seed of the worst DNL
=================  ======  ==============================================

The run takes about 8 s. The specification's limit is a DNL above -1 LSB.

6 Known limits
==============

The band unit stack does not stay in saturation at ss with the ring's ``ctl``.
It needs about 0.26 V from source to drain at 0.665 V and 125 °C, while the ring
control device holds ``ctl`` at 0.476 V at band 31 and fine 511. The band
current is then compressed by about 10 % at the top band. The margin is set by
the unit source of the bias block and the size of the ring control device, not
by the DAC.

The fine span follows I_band within a few percent at band 31, but it is larger
at band 0 (34 % at tt, 42 % at ss). About 7 % of this comes from the ``bandref``
replica and 8 % from the output mirror (tt, band 0), which work at other drain
voltages than the legs they set.

The nominal run at ff does not complete. The operating points at -40 °C need
``rshunt`` to converge, some code edges stall the time step at every edge time
tried, and about one in thirteen of the fallback operating points fails, so the
bench exits with an error there.
