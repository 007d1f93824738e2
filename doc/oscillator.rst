====================
watchlock oscillator
====================

1 Design
========

The oscillator is a three-stage current-starved ring whose speed is set by one
control current, I_osc. The band DAC, the fine DAC and the steering source add
their currents into ``ctl``, where a diode-connected NMOS stack carries the sum
to ``vss``. A unity NMOS mirror copies I_osc into a diode-connected PMOS stack,
whose gate is ``ctlp``. Every stage is an inverter between an NMOS starver
(gate ``ctl``) and a PMOS starver (gate ``ctlp``), each six times its diode, so
the stage current is 6 I_osc.

The starvers and the control devices are two devices in series (twice the
minimum length) to lower their flicker noise and to raise their output
resistance. The inverter switches are single devices. With the switches at
twice the minimum length the ring ran out of drive at the top of the range,
where γ fell to 0.5 between 250 and 305 µA.

The frequency is set by the load of the switches themselves, which are wide so
that the ring draws about 1.5 mW at 7.2 GHz. The ring therefore runs close to
f = I / (C V) over the whole range, with γ near 1.

Stage 1 is gated by ``en``. While ``en`` is low, a wide series device opens the
pull-down of stage 1 and a small PMOS holds its output high, so the ring stops
with ``clk`` high and restarts on the first edge of ``en``. The wide device is
driven by a local inverter pair so that ``en`` sees only a 2-fin gate.

``clk`` is taken from stage 3 through an 8-fin and a 16-fin inverter. Stages 1
and 2 carry equal 8-fin dummy inverters, so every stage sees the same load.

The device sizes are given in the following table.

=====================  ======================  =====  ===========================
Group                  Devices                 Fins   Note
=====================  ======================  =====  ===========================
control diode          nmos_lvt, 2 in series   30     ctl 0.34 to 0.49 V at tt
mirror into ctlp       nmos_lvt, 2 in series   30     1:1
PMOS diode             pmos_lvt, 2 in series   80     ctlp 0.29 to 0.39 V at tt
NMOS starver a stage   nmos_lvt, 2 in series   180    6 I_osc
PMOS starver a stage   pmos_lvt, 2 in series   480    6 I_osc
switches               nmos_slvt, pmos_slvt    536    set the frequency
stage 1 enable         nmos_slvt in series     1120   pull-down gate
stage 1 hold           pmos_slvt               2      holds stage 1 high
clk buffer             slvt inverters          8, 16  dummies of 8 on stages 1, 2
=====================  ======================  =====  ===========================

The ports are listed in the following table.

=======  ====  ==============================================================
Port     Dir   Use
=======  ====  ==============================================================
vdd      in    supply
vss      in    ground
ctl      in    control current I_osc, 80 to 305 µA, sourced by the DACs
ctlp     out   gate of the PMOS diode, for the steering source
en       in    high runs the ring, low stops it with clk high
clk      out   buffered ring output to outbuf and div2
=======  ====  ==============================================================

2 Steering source
=================

The steering source adds or removes a proportional current Ip for the length of
each PFD pulse. A PMOS stack with gate ``ctlp`` (8 fins against the ring's 80)
sources Ip into ``ctl`` while ``up`` is high, and an NMOS stack with gate
``ctl`` (3 fins against 30) sinks Ip while ``dn`` is high. Otherwise each
current flows into its own park node, so the sources never switch off. The
PMOS current parks in a diode replica of the control device, which holds its
drain near ``ctl``. The NMOS current parks in a follower from ``vdd``.

Each switch gate is one NAND or NOR from its input. ``up`` and ``dn`` switch
into ``ctl``, ``upb`` and ``dnb`` switch into the park nodes, and ``en`` low
moves both currents into the park nodes. Ip follows I_osc, so the share
Ip/I_osc is fixed at 0.1 by the fin ratios. Over the γ range of the ring bench
(0.91 to 1.19) this gives β of about 0.09 to 0.12.

The ports are listed in the following table.

=======  ====  ==============================================================
Port     Dir   Use
=======  ====  ==============================================================
vdd      in    supply
vss      in    ground
ctl      i/o   control node of the ring
ctlp     in    PMOS mirror gate from the ring
en       in    prop_en, low parks both currents
up, upb  in    PFD up and its complement
dn, dnb  in    PFD dn and its complement
=======  ====  ==============================================================

3 Results
=========

3.1 Frequency against control current
-------------------------------------

The frequency against I_osc at tt and 25 °C is given in the following table
(schematic, ring bench). I_osc is the current of the control diode with the
real bias, band DAC and fine DAC, and the power is that of the ring, the bias
and both DACs.

=====  =====  ==========  ==========  ==========
Band   Fine   I_osc (µA)  f (GHz)     Power (mW)
=====  =====  ==========  ==========  ==========
0      0      79.0        2.665       0.708
0      511    105.7       3.658       0.894
16     0      155.4       5.514       1.265
16     256    179.8       6.418       1.417
16     511    202.4       7.247       1.552
30     0      219.8       7.875       1.690
31     0      224.3       8.036       1.719
29     511    275.9       9.839       1.995
30     511    281.3       10.021      2.025
31     511    286.7       10.201      2.056
=====  =====  ==========  ==========  ==========

3.2 Range, overlap, drift and gain
----------------------------------

The ring bench figures at each corner and temperature are given in the
following table (schematic, ring bench). The overlap is the smallest of
(f(b, 511) - f(b + 1, 0)) / f(b + 1, 0) over the timed band pairs. The drift D
is (f(-40 °C) - f(125 °C)) / f(25 °C) at fixed codes, at band 16 with the fine
code at 256 and at band 0 with fine code 0. γ is taken over the fine span of
bands 0, 16 and 31.

=======  =========  =========  ==========  ===========  =======  =======  ==========  =========  ============  =======
Corner   Temp (°C)  Low (GHz)  High (GHz)  Overlap (%)  γ min    γ max    Power (mW)  D mid (%)  D band 0 (%)  CPU (s)
=======  =========  =========  ==========  ===========  =======  =======  ==========  =========  ============  =======
tt       -40        2.84       10.69       26.2         0.97     1.07     1.45        10.0       17.9          193
tt       25         2.67       10.20       24.7         0.97     1.09     1.54        10.0       17.9          177
tt       125        2.37       9.58        26.8         0.99     1.18     1.85        10.0       17.9          170
ss       -40        2.90       10.27       24.2         0.91     1.05     1.08        13.2       19.1          196
ss       125        2.39       8.81        23.1         0.94     1.15     1.40        13.2       19.1          174
ff       -40        2.88       11.13       25.8         1.00     1.07     1.96        6.8        15.8          231
ff       125        2.45       10.38       29.1         1.02     1.19     2.45        6.8        15.8          208
=======  =========  =========  ==========  ===========  =======  =======  ==========  =========  ============  =======

Note that D is the same at both temperatures of a corner, since each run times
the drift codes at -40, 25 and 125 °C. The power is that of the ring, the bias
and both DACs at 7.2 GHz, read between the timed codes. The CPU time is for one
run of the bench on this machine, against a budget of 4 minutes.

3.3 Steering
------------

The steering bench drives ``ctl`` from the bias and DACs at band 16 and fine
code 256, feeds ``up`` and ``dn`` through two inverters each, and times the
40th ``clk`` edge after a pulse against a run without one. The edge shift over
the pulse width is the proportional share β. The results at tt and 25 °C are
given in the following table (schematic, steering bench).

==============================================  ============
Case                                            Result
==============================================  ============
β, up pulse of 50 ps                            0.102
β, up pulse of 100 ps                           0.099
β, dn pulse of 50 ps                            0.108
β, dn pulse of 100 ps                           0.100
edge shift, up and dn both high for 20 ps       -0.06 ps
edge shift, 100 ps up pulse with ``en`` low     0.01 ps
==============================================  ============

β does not change between 50 and 100 ps pulses, so the ring follows the
steered current well within one pulse.

4 Testbench
===========

The ring bench drives ``ctl`` from the bias, band DAC and fine DAC, with the
steering source parked, and loads ``clk`` with outbuf into 20 fF and a copy of
the div2 clock driver input. An operating point at both fine ends of every band
gives I_osc for all 31 band pairs. The ring sees only its control current, so
its frequency rises with I_osc alone and the pairs with the least current
overlap are those with the least frequency overlap. The bench times the band
ends of the two worst pairs, the band ends of bands 0, 16 and 31 and the mid
code, each over four periods after two settling periods. Two decks at the other
temperatures time the two drift codes. A run that ends early on a NaN in a
device is repeated at a 0.5 ps ceiling, and every code must end with a measured
frequency or the bench fails.

The code bits are tied to rail levels. Gear integration at a 1 ps ceiling is
used, and a 10 GΩ shunt is placed on every node. Without them the whole chain
stalls at femtosecond steps or finds no operating point at -40 °C. Gear at 1 ps
reads 0.06 % below trap at 0.5 ps, and the shunts raise I_osc by about 0.04 %.

5 Limits
========

The drift at fixed codes is well above the 4 % target at every corner. The ring
fed from an ideal current into ``ctl`` (schematic, development deck at tt)
runs 22.6 % faster at -40 °C than at 125 °C at 80 µA, 13.4 % faster at 184 µA
and 11.8 % faster at 305 µA. With the real bias the drift is close to these
figures, so it comes from the ring. It can be met either by a unit current
that rises with temperature by about the same amount or by a stage whose delay
depends less on threshold voltage.

The fine span narrows at high codes because the DAC outputs lose headroom as
``ctl`` rises. At tt the band 31 ends give 224 and 287 µA against the ideal
235 and 305 µA.

The load of div2 is a copy of its clock driver input, because div2 has no DC
operating point on its own in ngspice 45.
