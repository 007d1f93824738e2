===================
watchlock datasheet
===================

1 Design
========

watchlock is an integer-N hybrid PLL that multiplies a 400 MHz reference by N = 14, 16 or 18 to give 5.6, 6.4 or 7.2 GHz for the PHY of a wide stacked-memory interface. It is a pre-layout design on the ASAP7 predictive FinFET models, at 0.7 V ±5 % and -40 to 125 °C.

A three-stage current-starved ring sets its speed from one control current at ``ctl``. The band DAC (5 bits) and the fine DAC (9 bits) source that current, and a steering source adds or removes Ip, about 0.125 I_osc, for exactly the length of each PFD pulse. Ip is mirrored from the ring's own control diode, so the proportional gain holds over bands, codes and corners. The integral path is digital. A StrongARM bang-bang detector gives one decision per reference cycle to an accumulator with 9 integer and 10 fractional bits, and a first-order error-feedback modulator rounds it to the fine code.

The feedback divider starts with the process-compensated dynamic divide-by-2 of A Power-Efficient 5.6-GHz Process-Compensated CMOS Frequency Divider, followed by a TSPC counter that divides by 7, 8 or 9. The block sections describe each block: bias (doc/bias.rst), DACs (doc/dac.rst), ring and steering source (doc/oscillator.rst), detectors and output buffer (doc/detectors.rst), divider (doc/divider.rst) and logic (doc/logic.rst).

The unit current of the bias rises about 11 % from -40 to 125 °C at fixed codes, which cancels the ring's own slowing when hot, so the ring's frequency at fixed codes moves by at most 3.2 % over the temperature range on every band in use. The logic starts the loop itself: it waits for the bias, trims the divider's legs, searches the band, trims the fine code by counting and then tracks, asserting LOCK after four windows of exact count (doc/logic.rst). A write that changes N while the sequence runs starts band search again with the calibrated leg code, or, with preset, reloads the preset codes, and the logic bench's cases from 18 to 14, 14 to 18 and 18 to 16, in lock and during band search, each end in LOCK at the new N. A phase-domain model of the whole loop, fitted to the block benches at each corner, carries the cold starts, the jitter transfer and the temperature ramp (doc/model.rst).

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

4.1 Loop
--------

The whole transistor loop, for the 80 reference cycles that the 100 ps step needs to settle and be judged, took 1527 s of CPU at tt with a 2 ps ceiling and 2432 s at 1 ps, and the held errors of the two runs are 1.04 ps apart, over the plan's 0.5 ps (end of this section). The loop bench (``python3 benches/loop.py --corner tt``, the sign-off bench ``loop``) therefore makes the specification's two runs in its place, and each figure names its run.

1. Preset. Open-loop runs of the bias, both DACs, the parked steering source and the ring with its loads give the band, fine code and fraction for 7.2 GHz, first at fine codes 160 and 352 and then at the two adjacent codes around the target. The same runs give the control current at the target and γ over the wide pair. The divider's legs are trimmed at the corner by the divider bench's own calibration.
2. Settling run. Every block is transistors except the ring's three stages and the two dividers. The ring's control devices stay, and their diode current sets the frequency by f = 7.2 GHz (I / I0)^γ with I0 and γ from step 1. The phase over 18 gives the divided clock, squared up by two kit inverters. The logic runs in Icarus through d_cosim with the preset straps. The reference starts 100 ps late, and the run lasts 80 reference cycles, of which the last 40 are judged. Step ceiling 2 ps with chgtol = 1e-16, so that each edge is stepped by the truncation error (doc/failures.rst, F19), and 1 ps where ngspice stalls at 2 ps.
3. Transistor run from lock. The whole transistor deck, from the same preset and leg code, with the reference placed at the settling run's mean error over its judged cycles plus a 5 ps step. It lasts 20 reference cycles, with a 2 ps step ceiling and breakpoints every 3 ps from 30 ps before to 80 ps after each reference edge (F19), or 1 ps where the settling run or this run stalls at 2 ps. The bench fails unless every reference cycle holds exactly one divided edge and the share of the error removed a cycle, fitted as e[k+1] - e[k] = -β (e[k] - e_settled) over the run, is at least 0.03, so that the loop corrects with the right sign wherever it settles. Spur, power and frequency are read over the last 16 cycles.
4. Model comparison. The phase-domain model (doc/model.rst) runs from the same band, fine code, fraction and leg code, with the reference 100 ps late at its first steered edge, for the same 80 cycles. Its ring law is f = 7.2 GHz (I / I0)^γ from step 1 at both temperature ends, with a band current and fine span that give I0 at the preset code and one fine LSB of the size found in step 1. The steering shares are measured at the corner from 100 ps pulses on the ring fed by its own bias and DACs at the preset code. The PFD's overlap, its gain near zero and the excess of its long pulse over the error at ±50 ps of skew, and the BBPD's offset and hysteresis, come from the detector decks of the model's fit. The divider's window is set wide (1 to 20 GHz), because it does not act while the loop stays in lock.

The figures at each corner are listed in the following table, from the sign-off bench ``loop`` in the clean-clone CI of the final netlists (section 5).

=====================================  ==========  ==========  ==========  =================
Figure                                 tt          ss          ff          Limit
=====================================  ==========  ==========  ==========  =================
Held error, last 40 cycles (settling)  3.89 ps     6.18 ps     3.02 ps     under 20 ps
Settled error, mean (settling)         -0.02 ps    -1.01 ps    0.79 ps
Early decisions, share (settling)      0.775       0.775       0.525
Slipped cycles (transistors)           0           0           0           0
Share removed a cycle (transistors)    0.168       0.138       0.130       at least 0.03
Reference spur (transistors)           -56.6 dBc   -54.4 dBc   -56.6 dBc   under -35 dBc
Supply power at 7.2 GHz (transistors)  1.81 mW     1.62 mW     2.27 mW     under 20 mW at tt
Frequency offset (transistors)         -0.012 %    -0.015 %    -0.014 %    within 0.05 %
Preset band, fine code                 22, 274.62  22, 242.88  22, 193.17
Fine LSB at the preset                 3.576 MHz   3.581 MHz   3.456 MHz
γ over the wide code pair              1.019       0.972       1.033
Leg code trimmed at the corner         5           11          2
Model error (model against settling)   14.47 %     18.20 %     12.54 %     under 20 %
τ, settling run and model              28.5, 24.4  33.4, 27.3  27.7, 24.3
                                       ns          ns          ns
e∞ difference, model less settling     3.63 ps     7.05 ps     2.45 ps
Steering shares up, down (model)       0.094,      0.075,      0.099,
                                       0.093       0.086       0.094
CPU, whole bench                       1346 s      1241 s      1429 s      30 minutes
=====================================  ==========  ==========  ==========  =================

The held error is the peak magnitude of the reference phase error over the judged cycles. It counts only if the divided clock's frequency over those cycles is 400 MHz within 0.05 %, which the bench checks. Both closed runs finish at the 2 ps ceiling at every corner. Against runs of both decks at 1 ps from the same preset at ff, the held error moved by 0.021 ps and the output frequency by 0.017 %, but the run from lock settled at -7.14 ps with a spur of -41.5 dBc at 1 ps against 4.56 ps and -56.6 dBc at 2 ps, because the 1 ps ring runs about 0.04 % faster than the 2 ps preset assumes (doc/failures.rst, F19). The spur of the run from lock therefore depends on the ceiling by up to 15 dB at ff, and the worse of the two, -41.5 dBc at 1 ps, is still under the -35 dBc limit. The early decisions over the settling run's judged cycles are 0.525 to 0.775 of the whole, with runs of up to 31 equal ones, because the preset does not carry the integral path's settled share. A preset moved by the share that the detectors' static offset needs made them more one-sided at tt (F31), so loop_alternation stays in signoff/pending. The power is the time average over the judged cycles of every block on vdd, with the code inverters and the output buffer into 20 fF.

The model comparison fits the phase error of each run as e∞ + A e^(-t/τ) over 40 edges from its first steered one. The settling run's first tracked edge carries no steered pulse, because ``prop_en`` rises on the falling edge after it, so its 40 edges start one edge later than the model's. The figure model_error_pct is the larger of the τ difference in % of the settling run's τ and the largest difference of e - e∞ in % of the 100 ps step. The difference of the two e∞ is printed apart and does not enter the figure. Note that both runs start from the same step, so an e∞ difference also appears in e - e∞ at the first edges, where it decays with τ. The model still settles faster than the settling run at every corner, so the τ difference sets the figure, and it is under 20 % at every corner since the steering shares are measured on the ring fed by its own bias and DACs and the PFD's excess at large errors is measured on each side (doc/failures.rst, F30 and F32). The steering shares of the table are those of the loop bench's measurement at the preset code, where the up share at ss is 13 % under the down share (steer_share in signoff/pending). The comparison's CPU, the steering and detector decks and the model run, is 77 to 98 s a corner.

The lock transients at tt are shown in doc/plots/lock_transient.png, drawn by the loop bench at tt in the same CI (the settling run, and the transistor run from lock).

The whole transistor run is kept as ``make loop-full CORNER=tt``, and ``make loop-step-check CORNER=tt`` runs it at the bench's 2 ps ceiling and at 1 ps side by side. From the same 100 ps step at tt it held 5.19 ps over its last 40 of 80 cycles at 2 ps, with a spur of -61.8 dBc and 1.81 mW, in 1527 s of CPU, and 6.23 ps at 1 ps, with -61.7 dBc and 1.81 mW, in 2432 s (schematic). The held errors are 1.04 ps apart, over the plan's 0.5 ps, while the frequencies over the judged cycles, 0.0015 % and 0.0017 % above N f_ref, agree within 0.05 %. Each run finds its own preset at its own ceiling, and the 2 ps preset lies 1.09 LSB higher, because the 2 ps ceiling reads the ring 0.054 % slow. Every judged decision of both runs is late, so their integral paths are still walking (loop_step_check and loop_alternation in signoff/pending).

The behavioural loop (``python3 model/loop_behavioural.py``), with every block behavioural and the same logic through d_cosim, holds 1.82 ps over its last 40 cycles from the same 100 ps start (model).

4.2 Block figures
-----------------

The figures of the block benches are listed in the following table.

=====================================  ================  =====================================  ======================
Figure                                 Value             Run                                    Limit or target
=====================================  ================  =====================================  ======================
Unit current, tt                       4.56 µA           ``benches/bias.py --corner tt``
Unit-current slope, -40 to 125 °C      10.9 to 12.3 %    ``benches/bias.py --corner X``         about +10 %
Unit-current spread                    1.75:1            ``benches/bias.py --spread``           under 2.5:1
Bias start-up, worst                   3.40 µs           ``benches/bias.py --spread``           under 4 µs
Fine span, band 0, tt                  33.0 %            ``benches/dac.py --corner tt``         30 % of I_band
Fine DNL, worst of 20 seeds            -0.47 LSB         ``benches/dac.py --mismatch 20``       above -1 LSB
Fine carry glitch, 255 to 256, tt      28 LSB            ``benches/dac.py --corner tt``
Band source headroom, ss               -79 mV            ``benches/dac.py --corner ss``         at least 0
PFD reset overlap, tt, ss, ff          19.2, 23.8, 15.7  ``benches/detectors.py --corner X``    14 to 26 ps
PFD to BBPD offset, tt                 -0.87 ps          ``benches/detectors.py --corner tt``   under 5 ps
Steering β, tt, ss, ff, 5.6, 7.2 GHz   0.107 to 0.144    ``benches/steer.py --corner X``        0.095 to 0.16
Steering up against dn, worst          9.0 %             ``benches/steer.py --corner X``        within 10 %
Logic bench                            0 of 787 failed   ``benches/logic.py``                   0
Reset test                             0 unknown         ``benches/logic.py``                   0
=====================================  ================  =====================================  ======================

The divider bench trims the leg code at one temperature end and reads the window at the other. Its figures at every corner are listed in the following table (sign-off bench ``divider``, ``signoff sim signoff/watchlock.toml divider``). The window is walked outward from 6.35 GHz in 8 % steps and bisected twice, and each walk also simulates its own limit, 5.3 or 7.6 GHz, among its steps. Each side stops after six steps, so ≥ and ≤ mark a bound where the walk ended inside the window. A centre that fails to divide reads as 6.350 GHz for both edges, which fails both rows.

======  ========  ========  ===========  ============  ==============
Corner  Read at   Leg code  Low (GHz)    High (GHz)    Counter margin
======  ========  ========  ===========  ============  ==============
tt      -40 °C    7         4.758        ≥ 10.077      ≥ 2.0
tt      125 °C    4         ≤ 4.002      8.639         ≥ 2.0
ss      -40 °C    11        4.578        ≥ 10.077      ≥ 2.0
ss      125 °C    8         ≤ 4.002      8.807         ≥ 2.0
ff      -40 °C    4         4.758        ≥ 10.077      ≥ 2.0
ff      125 °C    2         ≤ 4.002      8.639         ≥ 2.0
======  ========  ========  ===========  ============  ==============

The limits are a window from at most 5.3 GHz to at least 7.6 GHz, and a counter margin of at least 1.2. The counter search stops at twice the free-running rate, so 2.0 is a floor.

4.3 Ring
--------

The ring bench runs the bias, both DACs, the ring and its loads at each corner and at both temperature ends (sign-off bench ``ring``, ``signoff sim signoff/watchlock.toml ring``). Low and high are the frequencies at band 0, fine 0 and at band 31, fine 511. The overlap is the smallest overlap of the fine ranges of two adjacent bands, as a share of f. D is (f(-40 °C) - f(125 °C)) / f(25 °C) at fixed codes, the worst over the bands that serve 5.6 to 7.2 GHz at that corner, and is printed by the run at -40 °C. The figures are listed in the following table.

======  ========  =========  ==========  ===========  ============  ========  =======
Corner  Temp      Low (GHz)  High (GHz)  Overlap (%)  γ             D (%)     CPU (s)
======  ========  =========  ==========  ===========  ============  ========  =======
tt      -40 °C    2.59       9.97        25.7         0.98 to 1.07  -1.81     187
tt      125 °C    2.47       9.85        26.2         0.98 to 1.17            76
ss      -40 °C    2.70       9.81        24.4         0.92 to 1.06  3.18      171
ss      125 °C    2.64       9.29        21.6         0.91 to 1.14            68
ff      -40 °C    2.62       10.29       26.7         1.01 to 1.08  -3.09     224
ff      125 °C    2.49       10.50       28.7         1.02 to 1.19            57
======  ========  =========  ==========  ===========  ============  ========  =======

The limits are a low frequency of at most 5.6 GHz, a high frequency of at least 7.2 GHz and an overlap of at least 0.1 %, and the target for D is 4 %. With the temperature-flat bias that came before, the same bench read D of 10.6 to 11.3 % at tt, 13.4 to 15.4 % at ss and 7.4 to 7.9 % at ff (doc/oscillator.rst, section 3.2).

4.4 Model
---------

The phase-domain model (doc/model.rst) runs the loop with a Verilog-A oscillator and the same logic through d_cosim, with every parameter fitted to schematic block runs at the corner and at both temperature ends. Its figures against the specification's rows are listed in the following table (model, sign-off bench ``model``, ``python3 benches/model.py --corner X``). Each bandwidth and peaking is the worst over σ_t of 1 and 0.5 ps with the boost at its default (2 Ki after 12 equal decisions) and disabled, and each ramp figure the worst of the ramps from -40 to 125 °C and back at N = 14 and 18. The project's own row cold_start counts the cold starts that miss LOCK within 24000 cycles or raise CAL_FAIL or SEARCH_FAIL, because the specification has no row for them. With the steering mirror at four times its ratio (the planted fault steer_mirror), every corner reads a bandwidth of at least 20 MHz and the row bandwidth fails (doc/model.rst, section 4.4).

=====================================  ==========  ==========  ==========  =================
Figure                                 tt          ss          ff          Limit
=====================================  ==========  ==========  ==========  =================
Fine span over drift, worst band       4.93        5.97        3.09        at least 1
Bandwidth, lowest                      8.71 MHz    8.33 MHz    9.31 MHz    6 to 12 MHz
Bandwidth, highest                     8.80 MHz    8.40 MHz    9.46 MHz    6 to 12 MHz
Peaking, largest                       0.73 dB     0.78 dB     0.51 dB     under 1.5 dB
Ramp error, largest                    2.81 ps     3.55 ps     2.73 ps     under 50 ps
Slips in the ramps                     0           0           0           0
Cycles to LOCK, N = 14, 16, 18         10123,      13323,      9739,
                                       8587,       10379,      8843,
                                       10123       9995        7179
Cold starts that fail (own row)        0           0           0           0
CPU, whole bench                       377 s       362 s       390 s
=====================================  ==========  ==========  ==========  =================

5 Verification cost
===================

The CPU time of each bench run in the clean-clone CI of the final netlists is listed in the following table. Each figure is the bench's own printed cpu_s, which counts the simulators it waited for.

======================  ===========  =======================================  ==========
Bench                   Runs in CI   CPU a run                                CPU in all
======================  ===========  =======================================  ==========
ring                    6            72 s (125 °C) to 235 s (ff, -40 °C)      804 s
divider                 6            118 to 129 s                             741 s
model                   3            362 to 390 s                             1129 s
loop                    3            1346 s (tt), 1241 s (ss), 1429 s (ff)    4016 s
logic                   1            42 s                                     42 s
divider_phases fault    6            115 to 147 s                             773 s
leg_wrap fault          1            45 s                                     45 s
steer_mirror fault      3            381 to 427 s                             1229 s
======================  ===========  =======================================  ==========

That CI took 36.6 minutes of wall time on 8 cores and 151 minutes of CPU (user and system time of ``.ci/run`` and everything it waited for, 9075 s), of which the benches and faults above are 8779 s and the tables, the compiled models and pytest the rest. It is under the 160 minutes that keep CI within 120 minutes on 2 cores, with a margin of 5 %. The divider bench's trim now measures 3 or 4 leg codes instead of stepping every code, the model bench's runs hold the logic outputs that a preset run never changes and use one OSDI device, and both closed runs of the loop bench finish at the 2 ps ceiling at ff (doc/failures.rst, F19), which together paid for the planted steering mirror's three model runs. The loop bench at ff takes 24 minutes, under the specification's 30 minutes a run, but a machine 1.7 times slower would take 40 minutes there. The whole run ended in SIGNOFF OPEN, with every failed row on the pending list and all three planted faults caught. A second clean-clone CI of the same code, with only documents and the pending list changed, gave the same figures in 33.7 minutes of wall time and 141 minutes of CPU (8479 s), with the loop bench at 1166 s (tt), 1119 s (ss) and 1271 s (ff).

6 Open items
============

Every row of the specification that is not met, and every part that is not built yet, is listed in signoff/pending with its reason, and CI prints that list. Every row that has a bench is met. The parts not built yet are the noise budget, the seeded mismatch bench, the stock flow of the logic, the report on doubled wire loads, the runs at the crossings of the ranges, and the planted flow fault. The loop bench's judged decisions do not alternate yet (loop_alternation), and the whole transistor run's held error moves by 1.04 ps between the 2 ps and 1 ps ceilings (loop_step_check).

Two known limits of the blocks stand beside the list. The band DAC's unit sources leave saturation at ss with ``ctl`` at its top (-79 mV), which tilts D at ss by 5 % from band 9 to band 28 and makes the bias slope depend on R (doc/bias.rst, section 7). The steering source's up and down paths, driven by the PFD, remove 0.107 to 0.144 of the error a cycle at 5.6 and 7.2 GHz at every corner, as means over four phases of the ring, and agree within 9.0 %. Their charge into ``ctl`` differs by up to 9.0 %, and the loop's own runs stepped from lock are not rerun (doc/oscillator.rst, section 3.3). The model's bandwidths of 8.33 to 9.46 MHz were read with the former share of 0.1 and are not rerun.
