=====================
watchlock loop logic
=====================

1 Design
========

The logic is synthesisable SystemVerilog in ``rtl/``, clocked by ``ref_clk`` and
reset asynchronously by ``rst_n`` (active low). It holds the register block, the
preset mode and the digital integral path of the loop. The integral path takes
one bang-bang decision (``early``) a reference cycle into a saturating
accumulator and rounds the accumulator to the 9-bit fine code with a first-order
error-feedback modulator.

The start-up sequencer, leg calibration, band search, and lock and loss-of-lock
detection are not built yet. Until they are, ``lock``, ``lost`` and ``cal_fail``
stay at their reset value of 0, ``hold`` stays low, and the logic leaves idle
only through the preset mode.

2 Ports
=======

The ports are listed in the following table in the module's own order, which is
also the bit order seen by the co-simulation.

=============  ====  =====  ==============================================================
Port           Dir   Width  Use
=============  ====  =====  ==============================================================
ref_clk        in    1      reference clock, 400 MHz
rst_n          in    1      asynchronous reset, active low
div_clk        in    1      divided clock (not used yet)
early          in    1      BBPD decision, 1 when the divided clock is early
reg_addr       in    3      register address
reg_wdata      in    8      register write data
reg_we         in    1      register write enable, sampled on ``ref_clk``
reg_rdata      out   8      register read data, combinational from ``reg_addr``
band           out   5      band DAC code
fine_bin       out   5      fine DAC binary lines, fine code bits 4:0
fine_unit      out   15     fine DAC unit lines, bit k set for a code of 32 (k + 1) or more
leg            out   4      divider leg code
m7, m9         out   1      counter ratio select
osc_en         out   1      ring enable
hold           out   1      divider hold
prop_en        out   1      steering enable
lock           out   1      lock status, held at 0
lost           out   1      loss-of-lock status, held at 0
cal_fail       out   1      calibration failure status, held at 0
=============  ====  =====  ==============================================================

3 Registers
===========

The register block holds eight 8-bit registers, given in the following table.
Writes take effect on the next rising edge of ``ref_clk``. Unused bits read as
0, except in CTRL, which reads back as written.

=======  ==========  =====  ===================================================
Address  Name        Type   Contents
=======  ==========  =====  ===================================================
0        CTRL        rw     enable (bit 0), restart (bit 1), preset (bit 2),
                            ratio (bits 4:3)
1        STATUS      ro     lock (0), lost (1), cal_fail (2), tracking (3),
                            boost (4)
2        LEG         rw     preset leg code (bits 3:0)
3        BAND        rw     preset band code (bits 4:0)
4        FINE_LO     rw     preset fine code, bits 7:0
5        FINE_HI     rw     preset fine code bit 8 (bit 0), fraction bits 1:0
                            (bits 7:6)
6        CAL_TARGET  rw     leg calibration target count (not used yet)
7        LOCK_CFG    rw     fraction bits 9:2 of the preset fine code
=======  ==========  =====  ===================================================

Restart clears itself one cycle after it is written. The ratio field selects the
feedback ratio as shown in the following table.

=====  ====  ====  ====
Ratio  N     m7    m9
=====  ====  ====  ====
0      16    0     0
1      14    1     0
2      18    0     1
3      16    0     0
=====  ====  ====  ====

4 Modes
=======

Two states exist in this first cut. In idle, the band, leg and fine outputs
follow BAND, LEG and FINE, and the accumulator is loaded with the preset fine
code and its fraction. With enable and preset both set, the logic enters
tracking on the next cycle and the codes already loaded start to move. Clearing
enable or preset returns it to idle, and a restart passes through idle for one
cycle, which reloads the preset. Enable without preset keeps the logic idle,
because the start-up sequence is not built.

The outputs in each state are given in the following table. prop_en is a register that follows the tracking state one reference edge later and is cleared by reset, so a loop preset through the reset straps starts steering on the first reference edge after reset is released.

========  ======  ==========================  ====  ==================
State     osc_en  prop_en                     hold  accumulator
========  ======  ==========================  ====  ==================
idle      0       0                           0     loaded from preset
tracking  1       1, from the second edge     0     running
========  ======  ==========================  ====  ==================

5 Integral path
===============

The accumulator has 9 integer and 10 fractional bits, so Ki is 1/1024 of a fine
LSB (about 3.7 kHz at 7.2 GHz). Each reference cycle in tracking it steps down
by Ki when ``early`` is 1 and up by Ki otherwise. After a run of 12 equal
decisions, the 13th and every further equal decision steps by 8 Ki, and the
first opposite decision returns the step to Ki. The accumulator saturates at 0
and at 511 + 1023/1024.

``early`` is sampled on the same ``ref_clk`` edge that clocks the BBPD, so each
decision is used one reference cycle after it was made. The modulator adds the
accumulator to its 10-bit residue every cycle and loads the integer part into
the 9-bit fine code register, so the code follows the accumulator one cycle
later and its average over 1024 cycles equals the accumulator value within one
count in 1024.

The fine code reaches the DAC as 5 binary and 15 thermometer lines. The
thermometer decode is taken from the next code and registered beside the fine
code register, so ``fine_bin`` and ``fine_unit`` are all flop outputs and change
on the same reference edge as the code. Nothing reads bits 8:5 of the fine code
register, so synthesis keeps only the unit flops for them.

6 Reset straps
==============

The reset values of the registers are module parameters, listed in the
following table. A deck compiles them in so that the loop starts from its preset
codes at reset (for example ``-Pwatchlock_logic.RESET_BAND=17``). With enable and
preset set in RESET_CTRL, the logic leaves reset already in tracking.

===========  =====  =======  ============================================
Parameter    Width  Default  Register
===========  =====  =======  ============================================
RESET_CTRL   8      0        CTRL (0x15 is preset tracking at N = 18)
RESET_BAND   5      0        BAND
RESET_FINE   9      0        FINE_LO and FINE_HI bit 0
RESET_FRAC   10     0        LOCK_CFG and FINE_HI bits 7:6
RESET_LEG    4      0        LEG
===========  =====  =======  ============================================

7 Co-simulation
===============

``model/logic.sp`` contains the subcircuit ``logic_cosim``, which runs the same
RTL in ngspice through the XSPICE model ``d_cosim`` and Icarus
(``simulation="ivlng"``). Its ports are ``vdd vss ref_clk rst_n div_clk early
band0..band4 bin0..bin4 unit0..unit14 leg0..leg3 m7 m9 osc_en hold prop_en``,
all analog, where ``bin`` k is ``fine_bin[k]`` and ``unit`` k is
``fine_unit[k]``.
The register port is tied idle inside. ``model/build_logic.py`` compiles the RTL
with the reset straps into ``logic.vvp`` and writes the model card
``logic_vvp.sp`` beside it with the absolute path of the ``.vvp``. A deck
includes both files.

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

8 Verification
==============

The Icarus testbenches are in ``tests/rtl/`` and run under pytest with
``tests/test_logic.py``. The results of the first cut are given in the following
table.

===========================  ===============================================  ==============
Check                        Content                                          Result
===========================  ===============================================  ==============
tb_integral                  decision patterns, boost, modulator average,     50 passed,
                             saturation, preset load, prop_en per state,      0 failed
                             fine DAC lines against the code after every
                             edge
tb_reset                     no unknown output in reset or after it, and      824 passed,
                             fine DAC lines against the code, with default    0 failed
                             and preset straps
synthesis                    Yosys ``synth``, no latch                        pass
DAC lines                    Yosys ``synth``, each of the 20 fine DAC lines   pass
                             driven by a flop
d_cosim start                codes and enables from the straps at 80 ps       pass
behavioural loop             N = 18, 7.2 GHz, reference 100 ps late, 250 ns   held error
                                                                              1.56 ps
===========================  ===============================================  ==============

The behavioural loop (``model/loop_behavioural.sp``) closes the loop through
``logic_cosim`` around a ring whose frequency is linear in the band and fine
codes, dividers that divide the ring phase by 2 and by 9, a tri-state PFD whose
pulses change the ring frequency by beta = 0.105 of itself, and a flip-flop
BBPD. The held error is the peak reference phase error over the last 40
reference cycles. These figures come from the model.
