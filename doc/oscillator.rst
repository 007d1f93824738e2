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
ctl      in    control current I_osc, 75 to 275 µA at tt, sourced by the DACs
ctlp     out   gate of the PMOS diode
en       in    high runs the ring, low stops it with clk high
clk      out   buffered ring output to outbuf and div2
=======  ====  ==============================================================

2 Steering source
=================

The steering source adds or removes a proportional current Ip for the length of
each PFD pulse. An NMOS stack with gate ``ctl``, 4 fins under 3 against the
control diode's 30 over 30, sinks Ip while ``dn`` is high. A copy of the same
stack sinks a reference current from a wide PMOS diode (pmos_lvt, 40 fins in
series with 40), and an equal copy of that diode sources Ip into ``ctl`` while
``up`` is high. Otherwise each current flows into its own park node, so the
sources never switch off. The PMOS current parks in a diode replica of the
reference stack, which holds its drain at ``ctl``. The NMOS current parks in a
follower from ``vdd``.

Both currents are copies of the control diode, set by the same NMOS stack, so
Ip follows I_osc. The up current does not pass through the ring's NMOS
to PMOS mirror, which carries 4 to 9 % less than the control diode at ss. The
PMOS diode runs at 0.3 to 0.8 µA a fin, where its V_SG (0.24 V at ss, 0.27 to
0.28 V at tt, 0.30 to 0.31 V at ff in the gm/ID tables) is close to ``vdd`` -
``ctl``, so the up source works at about its diode's own V_SD. With ``ctl``
at its top at ss, where 0.223 V is left, its mirror ratio is 0.109 against
0.114 at 5.6 GHz (section 3.3). ``ctlp`` is no
longer used inside the block. The port stays for the top level's wiring.

Each switch gate is one NAND or NOR from its input. ``up`` and ``dn`` switch
into ``ctl``, ``upb`` and ``dnb`` switch into the park nodes, and ``en`` low
moves both currents into the park nodes. The up switches are 8-fin pmos_slvt,
because a 16-fin switch left 7.4 ps of Ip a cycle from its channel charge. The
dn switches are 16-fin nmos_slvt, since their gate drive is only ``vdd`` -
``ctl``. Each current is about 0.115 I_osc on its own, and the DACs take part
of it back as ``ctl`` moves (section 3.3). Sinks of 5 over 3 fins, about
0.125 I_osc, put the model's bandwidth at 12.8 MHz at ff (watchlock design
failures, F41).

The device sizes are given in the following table.

=====================  ======================  =====  ===================================
Group                  Devices                 Fins   Note
=====================  ======================  =====  ===================================
dn sink                nmos_lvt, 2 in series   4, 3   gate ``ctl``, about 0.115 I_osc
up reference           nmos_lvt, 2 in series   4, 3   as the dn sink, into the PMOS diode
PMOS diode             pmos_lvt, 2 in series   40     0.3 to 0.8 µA a fin
up source              pmos_lvt, 2 in series   40     1:1 copy of the PMOS diode
up switches            pmos_slvt               8      into ``ctl`` or the park node
dn switches            nmos_slvt               16     from ``ctl`` or the park node
up park load           nmos_lvt diode          3, 4   replica of the reference stack
dn park load           nmos_lvt follower       5      from ``vdd``
=====================  ======================  =====  ===================================

The ports are listed in the following table.

=======  ====  ==============================================================
Port     Dir   Use
=======  ====  ==============================================================
vdd      in    supply
vss      in    ground
ctl      i/o   control node of the ring
ctlp     in    not used inside the block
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
0      0      74.5        2.496       0.672
1      0      79.1        2.666       0.707
2      0      83.7        2.836       0.743
0      511    98.9        3.403       0.844
1      511    104.8       3.623       0.887
16     0      146.7       5.189       1.204
16     256    169.5       6.036       1.347
16     511    191.3       6.840       1.480
31     0      212.1       7.598       1.641
31     511    273.1       9.748       1.978
=====  =====  ==========  ==========  ==========

3.2 Range, overlap, drift and gain
----------------------------------

The ring bench figures at each corner and temperature are given in the
following table (schematic, the sign-off bench ``ring`` in the clean-clone CI
of 6d1d0d8). The overlap is the smallest of (f(b, 511) - f(b + 1, 0)) /
f(b + 1, 0) over the timed band pairs. γ is taken over the fine span of bands
0, 16 and 31. The power is that of the ring, the bias and both DACs at
7.2 GHz, read between the timed codes. The CPU time is that of one run on
this machine, against a budget of 4 minutes. The runs at -40 °C take 6 to 7
minutes, because they solve the drift codes at six temperatures, and miss it.

=======  =========  =========  ==========  ===========  =======  =======  ==========  =======
Corner   Temp (°C)  Low (GHz)  High (GHz)  Overlap (%)  γ min    γ max    Power (mW)  CPU (s)
=======  =========  =========  ==========  ===========  =======  =======  ==========  =======
tt       -40        2.59       9.96        25.7         0.98     1.07     1.45        375
tt       125        2.47       9.85        26.1         0.98     1.17     1.83        109
ss       -40        2.69       9.81        24.4         0.92     1.05     1.08        362
ss       125        2.64       9.29        21.6         0.91     1.14     1.38        103
ff       -40        2.62       10.29       26.7         1.01     1.07     1.95        418
ff       125        2.49       10.50       28.7         1.02     1.19     2.45        109
=======  =========  =========  ==========  ===========  =======  =======  ==========  =======

The drift D is (f(-40 °C) - f(125 °C)) / f(25 °C) at fixed codes, at the mid
fine code (256) of every band that serves 5.6 to 7.2 GHz at that corner and
at band 0 with fine code 0. The run at -40 °C of each corner solves these
codes at -40, -10, 25, 60, 95 and 125 °C, and a band serves the span if its
fine range covers part of 5.6 to 7.2 GHz at one of them. It prints D
(``drift_pct`` is the worst band, ``drift_bN_pct`` each band), and the run at
125 °C prints none. D at each band is given in the following table (same
runs). A dash marks a band that does not serve the span at that corner.

======  ========  ========  ========
Band    tt (%)    ss (%)    ff (%)
======  ========  ========  ========
0       4.89      2.18      5.02
8       --        --        -2.90
9       -1.81     -1.89     -2.96
10      -1.79     -1.74     -3.02
11      -1.77     -1.56     -3.05
12      -1.74     -1.37     -3.08
13      -1.69     -1.17     -3.09
14      -1.64     -0.94     -3.07
15      -1.58     -0.72     -3.07
16      -1.51     -0.51     -3.05
17      -1.42     -0.26     -3.03
18      -1.33     0.00      -3.01
19      -1.24     0.30      -3.00
20      -1.12     0.59      -2.97
21      -0.99     0.88      -2.92
22      -0.85     1.19      -2.86
23      -0.71     1.45      -2.79
24      -0.56     1.77      -2.71
25      -0.39     2.11      -2.62
26      -0.24     2.47      -2.54
27      -0.06     2.82      -2.43
28      0.14      3.18      --
======  ========  ========  ========

The worst D is -1.81 % at tt (band 9), 3.18 % at ss (band 28) and -3.09 % at ff
(band 13), against the target of 4 %. With the temperature-flat bias that came
before it, the same bench read 10.6 to 11.3 % at tt, 13.4 to 15.4 % at ss and
7.4 to 7.9 % at ff over the bands then in use.

The bias cancels the drift between the two ends only. Between them the
frequency at fixed codes falls to a minimum near 60 °C and climbs most
steeply from 95 to 125 °C, as the following table of band 22 at its mid code
shows in GHz (schematic, the ring bench's runs at -40 °C in the clean-clone CI
of 6d1d0d8, from their table ``drift_points.txt``).

======  ======  ======  ======  ======  ======  ======
Corner  -40 °C  -10 °C  25 °C   60 °C   95 °C   125 °C
======  ======  ======  ======  ======  ======  ======
tt      7.287   7.211   7.144   7.124   7.189   7.348
ss      7.351   7.272   7.199   7.150   7.172   7.265
ff      7.450   7.403   7.367   7.378   7.471   7.660
======  ======  ======  ======  ======  ======  ======

The run at -40 °C also prints the excursion E, the highest less the lowest of
the six frequencies over f(25 °C) (``excursion_pct``, the worst band), and the
steepest slope between adjacent temperatures (``drift_slope_pct_per_c``, with
its band and temperatures). On the 100 µs ramp from -40 to 125 °C that slope
moves the ring by ``ring_slew_pct_per_us``, which is printed beside the
integral path's fastest slew at its reset settings, the ramp step of 16 Ki a
cycle of one fine LSB of that band (``integral_slew_pct_per_us``), and their
ratio ``slew_margin``. The figures are given in the following table
(schematic, the ring bench's runs at -40 °C in the clean-clone CI of 6d1d0d8).

======  =======  =======  ==================================  ===========  ===============  ======
Corner  D (%)    E (%)    Steepest slope (%/°C)               Ring (%/µs)  Integral (%/µs)  Margin
======  =======  =======  ==================================  ===========  ===============  ======
tt      -1.81    4.10     +0.0938 (band 9, 95 to 125 °C)      0.155        0.349            2.26
ss      3.18     3.85     +0.0866 (band 9, 95 to 125 °C)      0.143        0.333            2.33
ff      -3.09    4.34     +0.0923 (band 10, 95 to 125 °C)     0.152        0.356            2.34
======  =======  =======  ==================================  ===========  ===============  ======

With the boost step alone, 2 Ki a cycle, the integral path slews 0.044 %/µs
at tt, a margin of 0.28 (ring bench at tt before the ramp step). The model's
ramps on that curve are given in doc/model.rst, section 4.2.

3.3 Steering
------------

The steering bench drives the steering source from the PFD at both ends of the
control range of each corner (section 4). The results are given in the
following table (schematic, steering bench ``benches/steer.py --corner tt``,
``ss`` and ``ff --half-ceiling``). ``up 20`` to ``dn 50`` give β at errors of
about ±20 and ±50 ps, each the mean over four phases of the ring, and
``spread`` the largest spread of the four over their mean, in %. ``src`` is
each current over the control diode's current with it held on, ``held`` the
change of the diode's current when it is held on, ``q`` the charge steered
into ``ctl`` per error and I_osc at 50 ps, and ``zero`` the charge of one
zero-error cycle in ps of Ip.

======  ===  =====  =====  =====  =====  =====  =====  ======  ======  ======  =======  =======  =====  =====  ====
Corner  GHz  ctl    I_osc  up 20  dn 20  up 50  dn 50  spread  src up  src dn  held up  held dn  q up   q dn   zero
======  ===  =====  =====  =====  =====  =====  =====  ======  ======  ======  =======  =======  =====  =====  ====
tt      5.6  0.401  158    0.131  0.126  0.124  0.117  21      0.115   0.115   0.124    0.100    0.124  0.117  1.1
tt      7.2  0.428  201    0.122  0.121  0.117  0.112  19      0.112   0.115   0.119    0.098    0.121  0.117  -0.5
ss      5.6  0.409  141    0.129  0.127  0.118  0.113  18      0.114   0.114   0.115    0.094    0.126  0.119  2.2
ss      7.2  0.442  181    0.109  0.110  0.099  0.099  21      0.109   0.114   0.101    0.088    0.122  0.119  -0.1
ff      5.6  0.396  189    0.131  0.123  0.127  0.116  25      0.116   0.115   0.127    0.101    0.125  0.115  0.9
ff      7.2  0.420  241    0.125  0.121  0.121  0.114  19      0.113   0.115   0.122    0.100    0.122  0.114  0.4
======  ===  =====  =====  =====  =====  =====  =====  ======  ======  ======  =======  =======  =====  =====  ====

Every β lies within 0.099 to 0.131, inside the 0.095 to 0.16 of the loop
budget, and up and dn agree within 6.3 % at tt, 4.4 % at ss and 8.7 % at ff.
On the source and PFD of the first build the same bench read 0.078 to 0.112
at ss, with 0.078 up against 0.086 dn at 7.2 GHz and 50 ps and mirror ratios
of 0.085 up and 0.099 dn there, and 0.095 to 0.112 at tt (watchlock design
failures, F40). The two currents agree within 4.4 % as
mirror ratios. Their charge into ``ctl`` at 50 ps is 2.5 to 8.7 % larger for
up, because an up pulse raises ``ctl`` and with it its own current, and a dn
pulse lowers its own. β moves by 8 to 24 % with the phase of the ring at
which a pulse falls (F44), and in the loop every pulse falls at one phase set
by the divider's delay. A zero-error cycle steers at most 2.2 ps of Ip, against
7 to 18 ps for the servoed source of F26. ``held`` reads larger for up than
for dn because a current held on moves I_osc by more than 10 %, and each
source follows I_osc.

The larger share slows the ring further during a dn pulse. With dn held on at
5.6 GHz the control diode carries 9.4 to 10.1 % less, about 5.05 GHz, against
5.1 GHz with the source of the first build. The divider's lowest window edge
is 4.758 GHz (watchlock design review, R1), so the margin there is about 4 %
and is not yet checked in the model.

4 Testbench
===========

The ring bench drives ``ctl`` from the bias, band DAC and fine DAC, with the
steering source parked, and loads ``clk`` with outbuf into 20 fF and a copy of
the div2 clock driver input. An operating point at both fine ends of every band
gives I_osc for all 31 band pairs. The ring sees only its control current, so
its frequency rises with I_osc alone and the pairs with the least current
overlap are those with the least frequency overlap. The bench times the whole
chain at the band ends of the two worst pairs, the band ends of bands 0, 16 and
31 and the mid code, each over three periods after two settling periods.

The operating points are solved with the ring replaced by its devices that
carry DC current from ``ctl`` (the control diode), and without the steering
source, which draws none. They give the same I_osc as the whole chain and
converge in under half the time.

The drift is measured in the run at -40 °C. The bands searched are those whose
fine range, from the timed codes, lies within 12 % of 5.6 to 7.2 GHz. At each
of -40, 25 and 125 °C, operating points give I_osc at both fine ends and the mid
code of every searched band, and the ring is timed alone on an ideal control
current at points spaced by at most 20 % over that span. Each code's frequency
is read off these points at its own I_osc, by a quadratic in log f and log I
through the three nearest, and band 0 at fine code 0 is timed on its own
current. A served band at the edge of the search widens it by three bands. At
the run's own temperature the points are checked against the whole chain at
the timed codes they cover, and ``replica_error_pct`` (0.05 to 0.09 % in the
runs above) must stay within 0.3 %. At tt, band 16, the direct whole-chain
drift of the earlier bench and this method both read 10.56 % on the
temperature-flat bias. The run at 125 °C prints no drift, since the two runs of
a corner share nothing and the cold run already times all three temperatures.

Every run also prints the mid-code (fine 256) frequency of each of the 32 bands
at its own temperature, as one comment line that sign-off does not judge
(``# band mid-code GHz at ...``), and writes it to ``band_mid_points.txt``. The
operating points include the mid code of every band, and each frequency is read
off the timed codes at its I_osc by the same quadratic, with no further
transient. Against the ring timed alone on an ideal current at 20 % steps over
the same span, these values read within -0.09 to +0.24 % (tt, ss and ff at
125 °C and ss at -40 °C, schematic). The table sets B_START (watchlock loop logic,
section 4).

The code bits are tied to rail levels. Gear integration at a 1 ps ceiling is
used, and a 10 GΩ shunt is placed on every node. Without them the whole chain
stalls at femtosecond steps or finds no operating point at -40 °C. Gear at 1 ps
reads 0.06 % below trap at 0.5 ps, and the shunts raise I_osc by about 0.04 %.
A transient whose operating point fails is repeated with source stepping in
place of gmin stepping. A run that ends early on a NaN in a device is never
measured and is repeated at a 0.5 ps ceiling, and a run that is too short is
repeated at twice its stop time. Every code must end with a measured frequency
or the bench fails. ``cpu_s`` is the CPU time of the bench and of the ngspice
runs it has waited for.

The steering bench drives ``ctl`` from the bias, band DAC and fine DAC at
the two ends of the control range of its corner: the codes that give 5.6 GHz
and 7.2 GHz at the corner's own temperature (tt band 14, fine 234 and band 22,
fine 274, ss band 12, fine 263 and band 22, fine 243, ff band 13, fine 225 and
band 22, fine 193). The 7.2 GHz codes are the loop bench's presets, and the
5.6 GHz codes come from the ring bench's mid-code frequencies and the fine span.
The PFD drives the steering source as in the loop. Its ``ref`` and ``div``
come from sources with 20 ps edges behind kit inverters (INVx2) with 0.15 fF of
wiring times wscale, and each output carries 0.5 fF of route times wscale. An ammeter between the steering source and
``ctl`` gives the steered charge. Each case is one transient of 4.9 ns with a
zero-error cycle at 0.4 ns, which sets the PFD's state, and a measured cycle
with the divided clock 0, ±20 or ±50 ps from the reference, or with no edge at
all. The shift that a pulse leaves depends on where in the ring's cycle it
falls, since ``ctl`` settles within a ring period, so the measured cycle is
placed at four phases, at 1.4 ns and a quarter, a half and three quarters of a
period (at 5.6 or 7.2 GHz) later. β at each phase is the mean shift of the
``clk`` rising edges from 2.4 ns to the end against the zero-error run of the
same phase, over the error measured at the PFD's inputs: an advance for a late
divided clock (up) and a delay for an early one (dn). The edges of the run are
taken from the first one later than half a period before the zero-error run's
first edge after 2.4 ns, so an edge that the pulse moves across 2.4 ns stays
paired with its own. The figure is the mean
over the four phases, and the spread over them is printed beside it. The bench fails if that shift still moves by more than 0.05 ps between
the first and last third of the averaged edges. The shares held on come from
operating points with ``up`` or ``dn`` held high. The charge share is the
charge steered into ``ctl`` over the measured cycle beyond that of the
zero-error run, over the error and I_osc, and the run without an edge gives the
charge of one zero-error cycle, in ps of Ip. Every case of an end runs at a 1 ps
step ceiling, or at 0.5 ps for the whole end when a run stops with a time step
too small (met at ff, -40 °C), since edges compared across ceilings would
carry the ceilings' own frequency difference. ``--half-ceiling`` starts every
end at 0.5 ps, which the ff run of section 3.3 uses. The figures are computed in the
package (``watchlock.steering``). The bench runs 44 decks a corner.

5 Limits
========

The drift at fixed codes is set by the bias slope (see the bias section). At
ss, D rises by 5 % from band 9 to band 28, because the band DAC legs lose
current to triode at high codes, more so when hot, with ``ctl`` near its top
and the supply at 0.665 V. The bias slope cannot remove this tilt, which
leaves D within 3.2 % at ss with little room.

D also depends on the fine code. The fine DAC's output rises by about 17 %
from -40 to 125 °C at band 16 and code 256 while its reference from the band
DAC replica rises by 2 % (operating points of the whole chain at tt with the
temperature-flat bias), so its share of I_osc adds about 2.3 % of slope at the
mid code, none at code 0 and more at code 511. A change of the fine DAC's
temperature behaviour moves D by the same amount.

The fine span narrows at high codes because the DAC outputs lose headroom as
``ctl`` rises.

The load of div2 is a copy of its clock driver input, because div2 has no DC
operating point on its own in ngspice 45.
