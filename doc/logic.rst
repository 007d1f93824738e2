=====================
watchlock loop logic
=====================

1 Design
========

The logic is synthesisable SystemVerilog in ``rtl/``, clocked by the 400 MHz
``ref_clk``. It starts the loop from reset, calibrates the divider's starving
legs, finds the band, trims the fine code by counting and then closes both loop
paths. While the loop tracks, it runs the digital integral path and judges lock
and loss of lock. A register block sets the targets and reads back the live
codes, and a preset mode loads the codes from reset straps or registers and
tracks at once, which is how the transistor loop run starts.

The design is split into four modules, listed in the following table.

=======================  ======================================================
Module                   Content
=======================  ======================================================
``watchlock_logic``      top level, reset release, register block, capture of
                         ``early``
``watchlock_sequencer``  start-up states, leg, band and trim codes, lock and
                         loss of lock, the analog enables
``watchlock_counter``    Gray count of ``div_clk`` and its windows of 128
                         reference cycles
``watchlock_integral``   accumulator, boost, modulator and the fine DAC lines
=======================  ======================================================

Every output that reaches an analog block leaves a flop: the band and leg codes,
the 5 binary and 15 thermometer fine lines, ``m7``, ``m9``, ``osc_en``,
``hold`` and ``prop_en``. Yosys ``synth`` gives 220 flops and no latch.

2 Ports
=======

The ports are listed in the following table in the module's own order, which is
also the bit order seen by the co-simulation.

=============  ====  =====  ==============================================================
Port           Dir   Width  Use
=============  ====  =====  ==============================================================
ref_clk        in    1      reference clock, 400 MHz
rst_n          in    1      reset, active low, asserted asynchronously
div_clk        in    1      divided clock, counted in its own clock domain
early          in    1      BBPD decision, 1 when the divided clock is early
reg_addr       in    3      register address
reg_wdata      in    8      register write data
reg_we         in    1      register write enable, sampled on the rising edge
reg_rdata      out   8      register read data, combinational from ``reg_addr``
band           out   5      band DAC code
fine_bin       out   5      fine DAC binary lines, fine code bits 4:0
fine_unit      out   15     fine DAC unit lines, bit k set for a code of 32 (k + 1) or more
leg            out   4      divider leg code
m7, m9         out   1      counter ratio select, never both high
osc_en         out   1      ring enable
hold           out   1      divider hold, the core free-runs
prop_en        out   1      steering enable and PFD release, changes on the falling edge
lock           out   1      lock status
lost           out   1      loss of lock, held until a restart, a change of N or reset
cal_fail       out   1      leg calibration failed
search_fail    out   1      band search or count trim failed
=============  ====  =====  ==============================================================

3 Registers
===========

The register block holds the eight 8-bit registers given in the following
table. Writes take effect on the next rising edge of ``ref_clk``. LEG, BAND,
FINE_LO and FINE_HI are written as preset codes but read back the live codes at
the DAC and divider, and the fraction bits read back the live accumulator.
Unused bits read as 0.

=======  ==========  =====  =================================================================
Address  Name        Type   Contents
=======  ==========  =====  =================================================================
0        CTRL        rw     enable (0), restart (1), preset (2), ratio (4:3), boost step (6:5)
1        STATUS      ro     lock (0), lost (1), cal_fail (2), search_fail (3), boost (4),
                            state (7:5)
2        LEG         rw     leg code (3:0)
3        BAND        rw     band code (4:0)
4        FINE_LO     rw     fine code bits 7:0
5        FINE_HI     rw     fine code bit 8 (0), fraction bits 9:3 (7:1)
6        CAL_TARGET  rw     leg calibration target count, 162 after reset
7        LOCK_CFG    rw     fraction bit 2 (0), boost threshold (2:1), B_START (7:3), 27 after
                            reset
=======  ==========  =====  =================================================================

Restart clears itself one cycle after it is written. The two lowest fraction
bits exist only as the reset strap. The ratio field selects the feedback ratio
as shown in the following table.

=====  ====  ====  ====
Ratio  N     m7    m9
=====  ====  ====  ====
0      16    0     0
1      14    1     0
2      18    0     1
3      16    0     0
=====  ====  ====  ====

A write that changes N restarts the sequence as described in section 4. Ratios
0 and 3 give the same N, so a write from one to the other changes nothing.
Between N = 14 and 18 the counter passes one reference cycle at /8: the select
line that is high falls on the first rising edge and the other rises on the
next, so ``m7`` and ``m9`` never overlap through the skew of their flops.

The boost fields are given in the following table. The step resets to 2 and
the threshold to 0, which is a step of 2 Ki after a run of 12 equal decisions.
With the ramp step of section 6 this is the setting that the model found to
hold both the ramp and the peaking.

=====  ==========  ===================
Field  Boost step  Boost threshold (run)
=====  ==========  ===================
0      8 Ki        12
1      4 Ki        16
2      2 Ki        24
3      Ki (off)    32
=====  ==========  ===================

The STATUS state field reads 0 for idle, 1 for the bias wait, 2 for leg
calibration, 3 for band search, 4 for count trim, 5 for tracking and 6 for halt.

4 Start-up sequence
===================

Setting enable without preset starts the sequence. Every step is counted in
windows of W = 128 reference cycles, and each step changes its code on a window
boundary. The states, their outputs and their exits are listed in the following
table.

===========  ======  ====  =======  ================================================
State        osc_en  hold  prop_en  Exit
===========  ======  ====  =======  ================================================
idle         0       0     0        enable: bias wait, or tracking with preset
bias wait    0       0     0        after 25 windows (3200 cycles): calibration
calibration  0       1     0        count reaches CAL_TARGET: band search;
                                    over it at code 0 or under it at code 15: halt
band search  1       0     0        a crossing: count trim; none: halt
count trim   1       0     0        four windows sum to 512 ± 1: tracking;
                                    16 tries: halt
tracking     1       0     1        none; lock and loss of lock are judged here
halt         0       0     0        disable or restart; a change of N after
                                    SEARCH_FAIL: band search
===========  ======  ====  =======  ================================================

Clearing enable, writing restart or changing preset returns the logic to idle
from any state. The status flags clear when the next sequence starts.

A write that changes N also restarts the sequence, because the band and fine
codes found at one N are wrong at another. The bias and the leg code do not
depend on N, since calibration counts at /8 whatever the ratio field holds, so
the restart begins at band search and keeps the calibrated leg code. Band
search starts again from B_START with the fine code at 256 on a fresh window,
and the first window is discarded as usual. LOCK, LOST and SEARCH_FAIL are
cleared. The band code and ``m7`` and ``m9`` change on the rising edge on which
the state leaves tracking, and steering stops on the falling edge after it, as
on any exit from tracking. That half cycle falls in the discarded window. The
action in each state is given in the following table.

===========  ====================================================================
State        Write that changes N
===========  ====================================================================
idle         stored; the sequence has not started
bias wait    stored; the wait and calibration go on, and band search runs at the
             new N
calibration  as for bias wait
band search  band search again from B_START at the new N
count trim   as for band search
tracking     as for band search; with preset, the logic passes one cycle in idle
             and reloads band, leg, fine and fraction from the registers
halt         after SEARCH_FAIL, band search again at the new N; after CAL_FAIL,
             no change, since the leg code does not depend on N
===========  ====================================================================

In preset mode the registers must therefore hold the codes for the new N
before the ratio is written. Writing them alone leaves a tracking loop
undisturbed, because only a restart loads them. In idle the accumulator loads
FINE_LO and FINE_HI directly, so a preset restart takes the fine code written
last.

During calibration the ring is stopped and ``hold`` lets the dynamic divider
free-run into the counter, which is forced to divide by 8 whatever the ratio
field holds, so CAL_TARGET does not depend on N. The reset value of 162 is a
free-running rate of 4.05 GHz (watchlock divider, section 5). The leg register
is a saturating up/down register that starts at 0. After each change of code one
window is discarded and the next is counted. A count under CAL_TARGET steps the
code up. A count at or over CAL_TARGET keeps the nearer of that code and the one
below it. CAL_FAIL is set if the count is already over CAL_TARGET at code 0, or
still under it at code 15, where the register reports the step that it could
not take.

Band search starts the ring at band B_START with the fine code at 256 and steps
one band down each window, after one discarded window. Two band steps at band b
are taken as 2 W / (16 + b) counts. A crossing is accepted only where the band
reads under W, the band above read W or more and the two readings differ by at
most two band steps. The nearer of the two bands is kept. A reading that falls
below W by more than two band steps is not a crossing, since the dynamic divider
divides by 3 or 4 above its window, and the walk goes on. If the first band
reads under W by at most two band steps it is kept, because the fine span
reaches it. SEARCH_FAIL is set when the first band reads slower than that or
when band 0 reads W or more.

B_START is 27, the highest band whose mid-code frequency at 125 °C stays under
the top of the division window at every corner when the leg code was trimmed at
-40 °C. The tightest corner is ff, where band 27 runs at 8.606 GHz at mid code
against a top of 8.639 GHz, 0.4 % inside, and band 28 at 8.787 GHz lies 1.7 %
above it. At tt band 29 is the last band inside (8.524 GHz against 8.639 GHz),
and at ss every band is inside (band 31 at 8.526 GHz against 8.807 GHz). The
frequencies are printed by the ring bench's runs at 125 °C (schematic, watchlock
oscillator, section 4), and the tops by the divider bench's runs at 125 °C
(watchlock divider, section 6). The top is the last passing point of the divider
bench, so the true edge lies at or above it, within the bench's 1.9 % bisection
step. B_START must be checked again whenever either bench's figures change.

Count trim keeps steering off and discards one window. It then sums four
windows and moves the fine code, which is the accumulator's integer part, by
3 codes for each count that the sum misses 4 W. When the sum is within one count
of 512, the logic enters tracking, and steering and the accumulator start
together on the next falling edge of ``ref_clk``.

LOCK is asserted after four consecutive windows that each read exactly W with
the fine code at least 8 codes from either end and with a change of the BBPD
decision within every 32 cycles. Once LOCK is set, only loss of lock clears it:
a window whose count is not W, or a window through which the fine code held
0 or 511. LOST is then set and stays set until a restart, a change of N or reset, and LOCK may
return after four further good windows. Runs of equal decisions never set LOST,
because the temperature ramp makes long runs.

A preset start loads band, leg, fine and fraction from the registers and enters
tracking on the next cycle. With enable and preset set in the reset strap, the
logic leaves reset already in tracking.

5 Divided clock count
=====================

``div_clk`` clocks a 9-bit Gray counter that wraps. Its reset is released by
two ``div_clk`` flops of its own, so the counter starts only on its own edges.
The first stage of the synchroniser into ``ref_clk`` samples on the falling
edge, half a reference cycle from the counter's steps once the loop is locked,
and the second on the rising edge. A window count is the difference of two
snapshots modulo 512. The largest count in a window is about 242 (N = 14,
dividing by 1 just under the window), so 9 bits do not alias.

6 Integral path
===============

The accumulator has 9 integer and 10 fractional bits, so Ki is 1/1024 of a fine
LSB (about 3.7 kHz at 7.2 GHz). Each reference cycle in tracking it steps down
by Ki when ``early`` is 1 and up by Ki otherwise, and after a run of equal
decisions longer than the boost threshold it steps by the boost step instead.
While the boost step is larger than Ki, a run longer than 48 steps by 16 Ki,
the ramp step, which carries the steepest part of the ring's drift in a
temperature ramp (doc/model.rst, section 4.2). The first opposite decision
returns the step to Ki. The run counter saturates at 63, and the accumulator
at 0 and at 511 + 1023/1024.

``early`` is captured on the falling edge of ``ref_clk``, half a cycle after the
BBPD resolves, because capturing it on the edge that clocks the detector is a
hold race against the logic's clock tree. The decision is used on the next
rising edge, one reference cycle after it was made. The modulator adds the
accumulator to its 10-bit residue every cycle and loads the integer part into
the fine code register, so the code's average over 1024 cycles equals the
accumulator within one count in 1024.

The thermometer decode is taken from the next code and registered beside the
fine code register, so ``fine_bin`` and ``fine_unit`` are flop outputs that move
on the same reference edge.

7 Reset and straps
==================

``rst_n`` clears every flop asynchronously. Its release passes through one
``ref_clk`` flop, so the logic leaves reset on a rising edge. One stage is
enough because the flop has a whole reference period to settle. It also keeps a
preset loop released half a cycle before a rising edge tracking from that edge,
which the transistor loop bench relies on. That loop steers from the following
falling edge, and its accumulator takes its first decision one cycle later.

The reset values of the registers are module parameters, listed in the
following table. A deck compiles them in so that the loop starts from its preset
codes (for example ``-Pwatchlock_logic.RESET_BAND=17``).

=================  =====  =======  ==============================================================
Parameter          Width  Default  Register
=================  =====  =======  ==============================================================
RESET_CTRL         8      0x40     CTRL (0x55 is preset tracking at N = 18 with the reset boost)
RESET_BAND         5      0        BAND
RESET_FINE         9      0        FINE_LO and FINE_HI bit 0
RESET_FRAC         10     0        fraction, all 10 bits
RESET_LEG          4      0        LEG
RESET_CAL_TARGET   8      162      CAL_TARGET
RESET_B_START      5      27       LOCK_CFG bits 7:3
=================  =====  =======  ==============================================================

The default CTRL holds the boost step field at 2 (2 Ki after 12 equal
decisions) with the logic disabled. A strap of 0x15, which the loop bench and
its model runs compile, is preset tracking at N = 18 with that field at 0, a
boost step of 8 Ki (datasheet, section 4.1).

8 Co-simulation
===============

``model/logic.sp`` contains the subcircuit ``logic_cosim``, which runs the same
RTL in ngspice through the XSPICE model ``d_cosim`` and Icarus
(``simulation="ivlng"``). Its ports are ``vdd vss ref_clk rst_n div_clk early
band0..band4 bin0..bin4 unit0..unit14 leg0..leg3 m7 m9 osc_en hold prop_en``,
all analog, where ``bin`` k is ``fine_bin[k]`` and ``unit`` k is
``fine_unit[k]``. The register port is tied idle inside, and the status outputs
are not bridged. ``model/build_logic.py`` compiles the RTL with the reset straps
into ``logic.vvp`` and writes the model card ``logic_vvp.sp`` beside it with the
absolute path of the ``.vvp``. A deck includes both files. The path stands alone
on the card's ``.model`` line, because ngspice lowercases a code model's card
whose line holds more than one quoted string (doc/failures.rst, F33).

The bridge settings are given in the following table.

==================  =============================================
Item                Setting
==================  =============================================
input threshold     vdd/2, 1 ps delay
output levels       0 and vdd, 15 ps rise and fall
code output delay   20 ps in ``d_cosim`` after the input bridge
power-on reset      low pulse ANDed into ``rst_n``, 5.5 to 8.5 ps
==================  =============================================

Icarus does not see an edge at time zero, so the asynchronous reset is applied
by the internal power-on pulse. The codes therefore read 0 at the operating
point and take their reset values about 35 ps into the run.

9 Logic bench
=============

The logic bench (``python3 benches/logic.py``, the sign-off bench ``logic``)
closes the logic's loops in Icarus around a real-valued model of the analog part
(``tests/rtl/tb_loop.sv`` and ``tests/rtl/analog_model.sv``) and runs the reset
test. It prints the failed checks of the loop bench as ``failures`` and the
unknown outputs of the reset test as ``reset_unknowns``, and exits non-zero when
a simulation did not run or printed no summary.

The model's laws are listed in the following table.

=====================  ==============================================================
Part                   Model
=====================  ==============================================================
ring                   f = f_mid (I / I_mid)^γ within a band, with I_band linear in
                       the band code and the fine span linear in the band code
                       between its values at bands 0 and 31; f_mid of every band,
                       f_low (band 0, fine 0) and f_high (band 31, fine 511) linear
                       in temperature between the runs, γ from the ratio of f_high
                       to f_low over the ratio of their currents
steering               f (1 ± β) for the length of each PFD pulse, β = 0.12, or
                       0.095 where stated
dynamic divider        free-running rate 1 / (t0 + 1 / (g0 + g1 code)) fitted to the
                       divider runs at -40 and 125 °C; window edges as shares of it;
                       divides by 1 below the window, by 3 up to a span times its top
                       and by 4 above (next table)
counter                /7, /8, /9 from ``m7`` and ``m9``, high for 3 of 7, 4 of 8 and
                       4 of 9 input periods
BBPD                   level of ``div_clk`` at the reference edge with 1 ps rms of
                       seeded jitter, output 30 ps after the edge
codes                  read 20 ps after each reference edge
=====================  ==============================================================

The model holds one table a corner in ``tests/rtl/analog_model.sv``, typed from
the schematic runs that each table cites. The ring rows are the ring bench's
mid-code line of every band and its band 0 and band 31 end codes (watchlock
oscillator, sections 3.1, 3.2 and 4), from runs at -40 and 125 °C at every
corner and at 25 °C at tt. The ss and ff rings have no run at 25 °C and are
taken linear in temperature. The band and fine values are those of the DAC
bench at each corner (watchlock band and fine DACs, section 4) and are given
in the following table.

======  ===========  ============  ==============  ===============  =========================
Corner  Band 0 (µA)  Band 31 (µA)  Span at band 0  Span at band 31  Run
======  ===========  ============  ==============  ===============  =========================
tt      78.8         222           33.0 %          30.5 %           ``benches/dac.py``, tt,
                                                                    25 °C
ss      64.9         172           40.1 %          33.1 %           ``benches/dac.py``, ss,
                                                                    125 °C
ff      101          287           32.6 %          29.9 %           ``benches/dac.py``, ff,
                                                                    -40 °C
======  ===========  ============  ==============  ===============  =========================

The DAC bench runs at each corner's own temperature only, so these values serve
both temperature ends, and the span between bands 0 and 31 is interpolated
linearly in the band code. Neither of the two is from a run. The model
formerly took the tt band currents and a span of 34.3 %, measured on the fine
DAC before its rework, at every corner. With the tables above every cold start
kept its band and leg code, and the trim residuals moved by up to 0.24 %.

The divider values are listed in the following table. They come from the
sign-off bench ``divider`` (``signoff sim signoff/watchlock.toml divider`` at
each corner and temperature end, trimmed at the other end, schematic), whose
trim rates and free-running rate at the trimmed code give the fit within 6 MHz.
That bench stops its walk at 4.002 and 10.077 GHz, so the cold high edge and
the hot low edge were taken from the same window deck of ``benches/divider.py``
walked on from those points at the same leg code (schematic). The /3 span is the
reach of division by 3 above the top, as a share of the top, and both it and
the edge shares are interpolated linearly in temperature.

======  ======  ====  ==========  =========  ==========  ========
Corner  Temp    Leg   Free (GHz)  Low (GHz)  High (GHz)  /3 span
======  ======  ====  ==========  =========  ==========  ========
tt      -40 °C  7     4.953       4.758      13.710      1.00
tt      125 °C  4     3.269       3.177      8.639       1.06
ss      -40 °C  11    4.636       4.578      12.941      1.00
ss      125 °C  8     3.400       3.302      8.807       1.06
ff      -40 °C  4     5.025       4.758      13.976      1.00
ff      125 °C  2     3.309       3.177      8.639       1.08
======  ======  ====  ==========  =========  ==========  ========

Cold, the first point past the top already divides by 4, or by 3 and 4 in
turn. Hot, division by 3 was met up to 1.06 (ss) and 1.08 (ff) times the top,
the last points tried. At tt it was met up to 1.04, and 1.08 reads /3 and /4 in
turn, so the span is set between the two. Below the low edge the core
divides by 1 and 2 in turn at every corner, which the model takes as /1. At tt
and 25 °C the model trims to code 5 at 4.02 GHz, where the divider bench's
free-running deck reads 4.00 GHz (watchlock divider, section 5).

The bench also checks on every cycle that ``osc_en``, ``hold`` and ``prop_en``
follow the state, that ``hold`` comes only with the ring stopped and the counter
at /8, that ``m7`` and ``m9`` are never both high and never swap on one edge,
that ``prop_en`` moves only on falling edges, and that ``early`` is taken on the
falling edge. Every case that reaches lock then counts eight windows, each of
which must read exactly W. The cases and their results are listed in the
following table (model, ``python3 benches/logic.py``, 787 checks, 0 failed,
216 s of CPU on a shared machine).

===================================  =============================================  ====================================
Case                                 Conditions                                     Result
===================================  =============================================  ====================================
cold start, 9 runs                   tt 25 °C, ss 125 °C, ff -40 °C at N = 14, 16,  pass; leg 5 (tt), 11 or 12 (ss), 2
                                     18                                             (ff); trim within -0.18 to +0.22 %;
                                                                                    lock 7041 to 10625 cycles after
                                                                                    enable; every window at W and peak
                                                                                    error 0.8 to 1.0 ps in lock
divider under CAL_TARGET             free-running rate 0.4 times, tt                pass; leg saturates at 15, CAL_FAIL,
                                                                                    no band search
divider over CAL_TARGET              free-running rate 1.7 times, tt                pass; code 0 counts 164, leg 0,
                                                                                    CAL_FAIL, no band search
hot ring, divide by 3 above B_START  ff, trimmed at -40 °C, searched at 125 °C,     pass; band 31 divides by 3, lock on
                                     N = 18                                         band 20
hot ring from band 31, N = 18        as above, B_START = 31                         pass; band 31 reads 111, SEARCH_FAIL,
                                                                                    no tracking
hot ring from band 31, N = 14        as above, B_START = 31, N = 14                 pass; band 31 divides by 3 and reads
                                                                                    fast, lock on band 12
no crossing, fast ring               band 0 at 1.1 times 5.6 GHz, B_START = 8,      pass; every band reads fast,
                                     N = 14                                         SEARCH_FAIL at band 0, no tracking
false crossing, fast ring            band 0 at 1.1 times 7.2 GHz, B_START = 8,      pass; the bands in the divide-by-3
                                     N = 18                                         region read slow, SEARCH_FAIL, no
                                                                                    tracking
no crossing, slow ring               ring 0.5 times, N = 18                         pass; SEARCH_FAIL on the first band
start 4.5 % fast                     ring moved 4.5 % fast as the trim starts,      pass; trim to +0.10 %, lock, no slip
                                     N = 14, β = 0.095, tt
same start without the trim          preset at the searched band and fine 256       pass; held error 1109 ps, past the
                                                                                    1071 ps high time of ``div_clk``
static 600 ps error                  preset 2.9 % slow, boost off, N = 18, tt       pass; 589 ps held, every window at
                                                                                    W, LOCK low through 12 windows
compensated ramp                     ss, -40 °C, N = 18, ring drift 6 % over        pass; no LOST, lock held, peak error
                                     165 °C, 1.65 °C/µs for 10 µs up and 10 µs      2.9 ps, runs of up to 49 equal
                                     back
                                                                                    decisions
forced slip                          divide by 3 for 16 cycles in lock              pass; window reads 124, LOST, lock
                                                                                    returns with LOST set
fine end code                        lock at fine 480 to 500, ring then 1 % slow    pass; LOST with fine at 511, every
                                     at fine 511                                    window still at W
aligned clocks                       ``div_clk`` on ``ref_clk`` ± 20 ps, seeded,    pass; 64 of 64 windows read 128, lock
                                     preset N = 16
reset in every state                 idle, bias wait, calibration, band search,     pass; outputs clear at once, release
                                     count trim, tracking, lock, halt               on a rising edge, new lock after
ratio change in lock, 3 runs         tt, locked at N = 18, 14 and 18, then written  pass; band search again from B_START
                                     to 14, 18 and 16                               with leg 5 kept and no new bias wait
                                                                                    or calibration; lock on band 14, 22
                                                                                    and 18 after 3841, 3073 and 3073
                                                                                    cycles; every window at W, peak
                                                                                    error 0.9 to 1.0 ps
ratio change in band search, 3 runs  the same ratios written at band 24 (from       pass; band search again from
                                     N = 18) or band 19 (from N = 14)               B_START; lock on band 14, 22 and 18
                                                                                    after 3969, 3073 and 3073 cycles
ratio change in bias wait            18 to 14, 10 windows into the wait             pass; wait of 3200 cycles and
                                                                                    calibration go on; lock on band 14
ratio change in calibration          14 to 18, 3 windows into calibration           pass; calibration goes on, leg 5;
                                                                                    lock on band 22
ratio change in count trim           18 to 16, 2 windows into the trim              pass; band search again from
                                                                                    B_START; lock on band 18
ratio change after SEARCH_FAIL       B_START = 14, N = 18, then 18 to 14            pass; band 14 reads slow,
                                                                                    SEARCH_FAIL; after the write
                                                                                    SEARCH_FAIL clears and the search
                                                                                    locks on band 14
ratio change after CAL_FAIL          free-running rate 0.4 times, 16 to 18          pass; halt and CAL_FAIL held, no
                                                                                    band search
ratio change in preset tracking      preset lock at N = 18, band and fine for       pass; the writes alone leave the
                                     N = 16 written, then 18 to 16                  loop locked; band 18 and fine 254
                                                                                    reloaded, lock after 642 cycles,
                                                                                    every window at W
===================================  =============================================  ====================================

The fast ring was first scaled 2.4 times at N = 18. With the ring table taken
through the ring bench's 25 °C run, band 0 then ran at 7.10 GHz, under the
target, and the case found a crossing. A scale large enough to put band 0 over
7.2 GHz puts some bands in the divide-by-3 region, where they read slow at
N = 18. The case therefore takes its scale from the ring table, runs at N = 14
for the walk down to band 0, and the false crossing at N = 18 is a case of its
own.

The ramp has the specification's slope, -40 to 125 °C in 100 µs, run for 10 µs
each way because the full ramp is long in Icarus. The ring drift is 1.5 times
the 4 % target of D, and the divider keeps its own temperature law at the
trimmed code. In the model the 4.5 % start does not slip without the trim at
β = 0.095, because the DN pulse slows the ring and stretches the high time of
``div_clk`` to about 1.13 ns, and the integral path corrects the error first.
The held error of 1.1 ns leaves no margin for the BBPD's sign, and the trim
takes the same start to a held error under 2 ps.

The count trim accepts a sum within one count of 512, but each snapshot also
quantises by one count, so the frequency after the trim can be off by up to
0.4 %. The largest residual met in the bench was +0.22 % (tt, N = 14, cold
start), which the proportional path holds with about 46 ps at β = 0.12.

In the cold starts at ss and 125 °C, codes 11 and 12 count 3.4 under and 3.7
over CAL_TARGET, so the bench accepts either. In the run above the logic kept 12
at N = 14 and 11 at N = 16 and 18.

With the leg register made to wrap instead of saturating
(``tests/faults/leg_wrap.patch`` applied to a copy), the bench prints
``failures = 2`` of 787 checks, both in the case of the divider under
CAL_TARGET.

On the logic before the ratio restart, the cases of the ratio change failed 28
of 239 checks. Locked at N = 18, a write of N = 14 left the loop tracking on
band 22, and a change from 14 to 18 during band search walked on from band 19
to band 3 and never locked. On the logic before the accumulator loaded the
registers in idle, the preset case reloaded the former fine code (272 against
254) and missed lock at N = 16.

10 Verification
===============

The Icarus testbenches are in ``tests/rtl/`` and run under pytest with
``tests/test_logic.py``. The results are given in the following table.

===========================  ===============================================  ==============
Check                        Content                                          Result
===========================  ===============================================  ==============
tb_integral                  registers and live reads, decision patterns,     63 passed,
                             boost fields, ramp step, modulator average,      0 failed
                             saturation, preset load, prop_en through
                             restart, a cycle at /8 between N = 18 and 14,
                             fine DAC lines after every edge
tb_reset                     no unknown output in reset or after it, with     826 passed,
                             default and preset straps, prop_en from the      0 failed
                             first falling edge after release
tb_loop                      the logic bench of section 9                     787 passed,
                                                                              0 failed
synthesis                    Yosys ``synth``, no latch                        pass
analog controls              each band, leg, ratio and enable line driven by  pass
                             a flop
DAC lines                    each of the 20 fine DAC lines driven by a flop   pass
d_cosim start                codes and enables from the straps at 80 ps       pass
behavioural loop             N = 18, 7.2 GHz, reference 100 ps late, 250 ns   held error
                                                                              1.82 ps
===========================  ===============================================  ==============

The behavioural loop (``python3 model/loop_behavioural.py``) closes the loop
through ``logic_cosim`` around a ring whose frequency is linear in the band and
fine codes, dividers that divide the ring phase by 2 and by 9, a tri-state PFD
whose pulses change the ring frequency by beta = 0.105 of itself, and a
flip-flop BBPD. The held error is the peak reference phase error over the last
40 reference cycles (model). It read 1.56 ps before steering moved to the
falling edge and the reset release became synchronous. The two runs agree
within 1.4 ps in every reference cycle, and the difference is in the limit
cycle. The
transistor loop bench was not rerun with this logic.
