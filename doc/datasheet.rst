===================
watchlock datasheet
===================

1 Design
========

watchlock is an integer-N hybrid PLL that multiplies a 400 MHz reference by N = 14, 16 or 18 to give 5.6, 6.4 or 7.2 GHz for the PHY of a wide stacked-memory interface. It is a pre-layout design on the ASAP7 predictive FinFET models, at 0.7 V ±5 % and -40 to 125 °C.

A three-stage current-starved ring sets its speed from one control current at ``ctl``. The band DAC (5 bits) and the fine DAC (9 bits) source that current, and a steering source adds or removes Ip = 0.12 I_osc for exactly the length of each PFD pulse. Ip is mirrored from the ring's own control devices, so the proportional gain holds over bands, codes and corners. The integral path is digital. A StrongARM bang-bang detector gives one decision per reference cycle to an accumulator with 9 integer and 10 fractional bits, and a first-order error-feedback modulator rounds it to the fine code.

The feedback divider starts with the process-compensated dynamic divide-by-2 of A Power-Efficient 5.6-GHz Process-Compensated CMOS Frequency Divider, followed by a TSPC counter that divides by 7, 8 or 9. The block sections describe each block: bias (doc/bias.rst), DACs (doc/dac.rst), ring and steering source (doc/oscillator.rst), detectors and output buffer (doc/detectors.rst), divider (doc/divider.rst) and logic (doc/logic.rst).

2 Changes from the reference divider
====================================

Two changes were made to the reference divider, as the specification requires.

First, the control-voltage DAC of the reference becomes four binary-weighted starving legs in each delay element, the alternative that the reference itself names (Section III). A digital code then sets the delay directly, with no DAC to settle and no analog bias inside the divider.

Second, the one-time factory calibration becomes a start-up step whose code must hold across the whole temperature range, because the base die heats while the link runs. The divider bench therefore trims at one temperature end and judges the division window at the other.

3 Operating conditions
======================

The corners of the specification are listed in the following table. Resistors and capacitors are ideal and spread by rscale and cscale, and every local net carries 0.15 fF times wscale.

======  =======  ==========  ========  ======  ======  ======
Corner  Process  Supply (V)  Temp (C)  rscale  cscale  wscale
======  =======  ==========  ========  ======  ======  ======
tt      tt       0.700       25        1.0     1.0     1.0
ss      ss       0.665       125       1.2     1.2     1.0
ff      ff       0.735       -40       0.8     0.8     1.0
======  =======  ==========  ========  ======  ======  ======

4 Results
=========

Every figure in this section is from the schematic, that is the hand-written transistor netlists simulated in ngspice, unless it says model. Nothing is extracted. Each table names the run that made it.

4.1 Transistor loop
-------------------

The loop bench (``python3 benches/loop.py --corner tt``, the sign-off bench ``loop``) runs the whole loop with every analog block as transistors and the logic in Icarus through d_cosim. It first takes the preset band, fine code and fraction from open-loop runs of the same deck, first at fine codes 160 and 352 and then at the two adjacent codes around the target, so the DAC's bend between the wide codes drops out. It then runs N = 18 for 250 ns from the preset with the reference 100 ps late, with trap integration and a 1 ps step ceiling. Its figures at each corner are listed in the following table (``benches/loop.py --corner tt``, ``ss`` and ``ff``, run on the committed netlists).

=============================  ==========  ==========  ==========  =======================
Figure                         tt          ss          ff          Limit
=============================  ==========  ==========  ==========  =======================
Held error, last 40 cycles     4.95 ps     8.25 ps     7.29 ps     under 20 ps
Error at the start             -99.98 ps   -100.0 ps   -99.96 ps   -100 ps (reference late)
Reference spur                 -68.6 dBc   -66.7 dBc   -49.4 dBc   under -35 dBc
Supply power at 7.2 GHz        1.77 mW     1.56 mW     2.22 mW     under 20 mW at tt
Preset band, fine code         22, 160.78  22, 385.99  18, 225.96
Fine LSB at the preset         3.871 MHz   3.148 MHz   3.800 MHz
Miss of the wide code pair     -0.02 LSB   1.91 LSB    -1.60 LSB
CPU, open-loop runs            237 s       341 s       869 s
CPU, closed-loop run           2121 s      2034 s      2138 s
=============================  ==========  ==========  ==========  =======================

The preset lies between two adjacent fine codes measured in the same deck, so its residual is under one LSB. The last row but two shows how far the wide pair of codes alone would have missed, because the DAC bends between them. The power is that of every block on vdd, with the code inverters and the output buffer into 20 fF. The spur is read from the output over the last 40 reference cycles.

The lock transient is shown in doc/plots/lock_transient.png (schematic, loop bench at tt). The loop was first closed on behavioural blocks with the same logic through d_cosim (``python3 model/loop_behavioural.py``), which holds 1.56 ps over the last 40 cycles from the same 100 ps start (model). That deck is the start of the phase-domain model.

4.2 Block figures
-----------------

The figures of the block benches at tt are listed in the following table.

============================  ==========  ====================================  ======================
Figure                        Value (tt)  Run                                   Limit or target
============================  ==========  ====================================  ======================
Unit current                  5.00 µA     ``benches/bias.py --corner tt``       5 µA
Unit current, -40 to 125 °C   0.72 %      ``benches/bias.py --corner tt``       about ±2 %
Unit-current spread           1.54:1      ``benches/bias.py --spread``          under 2.5:1
I_band, band 0 to 31          79 to 222   ``benches/dac.py --corner tt``        80 to 235 µA
Fine span, band 0             34.3 %      ``benches/dac.py --corner tt``        30 % of I_band
Fine DNL, worst of 20 seeds   -0.41 LSB   ``benches/dac.py --mismatch 20``      above -1 LSB
PFD reset overlap             21.5 ps     ``benches/detectors.py --corner tt``  15 to 25 ps
PFD to BBPD offset            -1.03 ps    ``benches/detectors.py --corner tt``  under 5 ps
Output buffer power           0.119 mW    ``benches/detectors.py --corner tt``
============================  ==========  ====================================  ======================

The divider bench trims the leg code at one temperature end and reads the window at the other. Its figures at every corner are listed in the following table (sign-off bench ``divider``, ``signoff sim signoff/watchlock.toml divider``).

======  ========  ========  ============  ===========  ============  ==============
Corner  Read at   Leg code  Free (GHz)    Low (GHz)    High (GHz)    Counter margin
======  ========  ========  ============  ===========  ============  ==============
tt      -40 °C    4         5.188         4.803        13.462        ≥ 2.0
tt      125 °C    2         3.393         3.232        8.681         ≥ 2.0
ss      -40 °C    6         4.818         4.589        12.681        ≥ 2.0
ss      125 °C    4         3.385         3.224        8.539         ≥ 2.0
ff      -40 °C    2         5.140         4.626        12.965        ≥ 2.0
ff      125 °C    1         3.572         3.307        8.758         ≥ 2.0
======  ========  ========  ============  ===========  ============  ==============

The limits are a window from at most 5.3 GHz to at least 7.6 GHz, and a counter margin of at least 1.2. The counter search stops at twice the free-running rate, so 2.0 is a floor.

4.3 Ring
--------

The ring bench runs the bias, both DACs, the ring and its loads at each corner and at both temperature ends (sign-off bench ``ring``, ``benches/ring.py``). Low and high are the frequencies at band 0, fine 0 and at band 31, fine 511. The overlap is the smallest overlap of the fine ranges of two adjacent bands, as a share of f. Power is that of the ring, the bias and both DACs at 7.2 GHz. The figures are listed in the following table.

======  ========  =========  ==========  ===========  ============  ==========
Corner  Temp      Low (GHz)  High (GHz)  Overlap (%)  γ             Power (mW)
======  ========  =========  ==========  ===========  ============  ==========
tt      -40 °C    2.84       10.69       26.2         0.97 to 1.07  1.45
tt      25 °C     2.67       10.20       24.7         0.97 to 1.09  1.54
tt      125 °C    2.37       9.58        26.8         0.99 to 1.18  1.85
ss      -40 °C    2.90       10.27       24.2         0.91 to 1.05  1.08
ss      125 °C    2.39       8.81        23.1         0.94 to 1.15  1.40
ff      -40 °C    2.88       11.13       25.8         1.00 to 1.07  1.96
ff      125 °C    2.45       10.38       29.1         1.02 to 1.19  2.45
======  ========  =========  ==========  ===========  ============  ==========

The limits are a low frequency of at most 5.6 GHz, a high frequency of at least 7.2 GHz and an overlap of at least 0.1 %. The steering bench (``benches/steer.py``, tt, band 16, fine 256) measured β of 0.099 to 0.108 for 50 and 100 ps pulses, with Ip/I_osc = 0.1.

5 Numbers for the next steps
============================

Four numbers were measured first, because the next steps are sized from them. They are listed in the following table.

==================================================  ===============================  ==========================================
Number                                              Value                            Run
==================================================  ===============================  ==========================================
Ring drift D at band 16, fine 256, -40 to 125 °C    10.0 % tt, 13.2 % ss, 6.8 % ff   ``benches/ring.py`` at each corner
Ring drift D at band 0, fine 256                    17.9 % tt, 19.1 % ss, 15.8 % ff  ``benches/ring.py`` at each corner
γ over the fine span of bands 0, 16 and 31          0.97 to 1.09 (tt, 25 °C)         ``benches/ring.py --corner tt``
Unit-current spread, six corner and end pairs       1.54:1                           ``benches/bias.py --spread``
Loop bench CPU, tt                                  2358 s (39 min)                         ``benches/loop.py --corner tt``
Transistor loop CPU per 100 ns, tt                  about 840 s                     ``benches/loop.py --corner tt``
==================================================  ===============================  ==========================================

D is (f(-40 °C) - f(125 °C)) / f(25 °C) at fixed codes. It is far over the target of 4 % at every process. The bias is flat to 0.7 % over temperature, so the drift is the ring's own: fed from an ideal current, the ring runs 13.4 % faster at -40 °C than at 125 °C at 184 µA (tt). The fine span of about 27 % of f on band 0 cannot cover twice that drift plus a band step, so the rows fine_span and ramp_slips are at risk until the unit current is given a slope that cancels the ring's, or the ring stage is changed.

The unit-current spread of 1.54:1 is within the 2.5:1 that the band and fine ranges can absorb, and the ring covers 5.6 to 7.2 GHz with wide margin at every corner (section 4.3).

The loop bench takes 39 minutes of CPU at tt, over the 25 minutes planned for it, so the sign-off bench is given 90 minutes. At ff the band search from band 22 and the shunted operating points take the bench to 50 minutes. Device evaluation is 85 % of the time (doc/failures.rst, F4), so the next step is fewer transistors in the fine DAC decoder and the divider legs, or the two-run substitute that the specification allows above 30 minutes.

6 Open items
============

Every row of the specification that is not met, and every part that is not built yet, is listed in signoff/pending with its reason, and CI prints that list. The parts not built yet are the start-up sequencer with leg calibration, band search and lock detection, the phase-domain model with its Verilog-A oscillator, the noise budget, the seeded mismatch bench, the stock flow of the logic, the report on doubled wire loads, the runs at the crossings of the ranges, and the planted faults. The design review (doc/design_review.rst) carries the rules that these parts must follow.
