===================
watchlock datasheet
===================

1 Design
========

watchlock is an integer-N hybrid PLL that multiplies a 400 MHz reference by N = 14, 16 or 18 to give 5.6, 6.4 or 7.2 GHz for the PHY of a wide stacked-memory interface. It is a pre-layout design on the ASAP7 predictive FinFET models, at 0.7 V ±5 % and -40 to 125 °C.

A three-stage current-starved ring sets its speed from one control current at ``ctl``. The band DAC (5 bits) and the fine DAC (9 bits) source that current, and a steering source adds or removes Ip, about 0.115 I_osc, for exactly the length of each PFD pulse. Ip is mirrored from the ring's own control diode, so the proportional gain holds over bands, codes and corners. The integral path is digital. A StrongARM bang-bang detector gives one decision per reference cycle to an accumulator with 9 integer and 10 fractional bits, and a first-order error-feedback modulator rounds it to the fine code.

The feedback divider starts with the process-compensated dynamic divide-by-2 of A Power-Efficient 5.6-GHz Process-Compensated CMOS Frequency Divider, followed by a TSPC counter that divides by 7, 8 or 9. The block sections describe each block: bias (doc/bias.rst), DACs (doc/dac.rst), ring and steering source (doc/oscillator.rst), detectors and output buffer (doc/detectors.rst), divider (doc/divider.rst) and logic (doc/logic.rst).

The unit current of the bias rises about 11 % from -40 to 125 °C at fixed codes, which cancels the ring's own slowing when hot at the two ends, so D, the difference of the ring's frequency at fixed codes between -40 and 125 °C, is at most 3.2 % on every band in use. Between the ends that frequency falls and climbs again, by up to 4.3 % of its value at 25 °C and by up to 0.155 % a microsecond on the specified 100 µs ramp, and the integral path follows its steepest part with a ramp step of 16 Ki (doc/oscillator.rst, section 3.2, and doc/logic.rst, section 6). The logic starts the loop itself: it waits for the bias, trims the divider's legs, searches the band, trims the fine code by counting and then tracks, asserting LOCK after four windows of exact count (doc/logic.rst). A write that changes N while the sequence runs starts band search again with the calibrated leg code, or, with preset, reloads the preset codes, and the logic bench's cases from 18 to 14, 14 to 18 and 18 to 16, in lock and during band search, each end in LOCK at the new N. A phase-domain model of the whole loop, fitted to the block benches at each corner, carries the cold starts, the jitter transfer and the temperature ramp (doc/model.rst).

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

The whole transistor loop, for the 80 reference cycles that the 100 ps step needs to settle and be judged, took 1527 s of CPU at tt with a 2 ps ceiling and 2432 s at 1 ps, and the held errors of the two runs are 1.04 ps apart, over the plan's 0.5 ps (section 4.1.4). The loop bench (``python3 benches/loop.py --corner tt``, the sign-off bench ``loop``) therefore makes the specification's two runs in its place, a settling run and short runs on transistors alone started in lock, and each figure names its run.

1. Preset. Open-loop runs of the bias, both DACs, the parked steering source and the ring with its loads give the band, fine code and fraction for 7.2 GHz, first at fine codes 160 and 352 and then at the two adjacent codes around the target. The same runs give the control current at the target and γ over the wide pair. The divider's legs are trimmed at the corner by the divider bench's own calibration.
2. Settling runs. Every block is transistors except the ring's three stages and the two dividers. The ring's control devices stay, and their diode current sets the frequency by f = 7.2 GHz (I / I0)^γ with I0 and γ from step 1. The phase over 18 gives the divided clock, squared up by two kit inverters. The logic runs in Icarus through d_cosim with the preset straps, CTRL = 0x15, which is preset tracking at N = 18 with the boost step field at 0, a step of 8 Ki after 12 equal decisions and the ramp step of 16 Ki past 48, where the logic's reset value is 2 Ki (doc/logic.rst, section 7). Two runs are made from one initial state and one alignment, in two threads: one with the reference 100 ps late and one with it 100 ps early, since the specification allows a start error of either sign. Each lasts 80 reference cycles, of which the last 40 are judged. The step ceiling is 10 ps with chgtol = 1e-16, so that each edge is stepped by the truncation error (doc/failures.rst, F19), and 5, 2 and then 1 ps where ngspice stalls in that run (F38). The run with the reference late feeds steps 3 and 4, and its figures carry ref_late in their names, those of the other run ref_early.
3. Transistor runs from lock. The whole transistor deck, from the same preset, leg code and initial state, with the reference placed at the reference-late settling run's mean error over its judged cycles plus an offset. Three runs share one alignment: the run from lock, offset by -5 ps and 20 reference cycles long, and two runs stepped +20 and -20 ps, 14 cycles long. Each has a 2 ps step ceiling and breakpoints every 3 ps from 30 ps before to 80 ps after each reference edge (F19), or 1 ps where the reference-late settling run or the run itself stalls at 2 ps. The bench fails unless every reference cycle of all three runs holds exactly one divided edge.
4. Model runs. The phase-domain model (doc/model.rst) runs from the same band, fine code, fraction, leg code and CTRL three times: with the reference 100 ps late at its first steered edge for 80 cycles, and from each of the two stepped errors for 12 cycles. Its ring law is f = 7.2 GHz (I / I0)^γ from step 1 at both temperature ends, with a band current and fine span that give I0 at the preset code and one fine LSB of the size found in step 1. The steering shares are fitted at the corner from pulse pairs such as the PFD makes near lock, on the ring fed by its own bias and DACs at the preset code: both sources on for the PFD's overlap, one of them rising 2, 6 or 10 ps earlier, and both falling together (F37), with the edge shift of each side's pairs fitted on a line of its own against the lead (F45). The PFD's overlap, its gain near zero and the excess of its long pulse over the error at ±50 ps of skew, and the BBPD's offset and hysteresis, come from the detector decks of the model's fit. The divider's window is set wide (1 to 20 GHz), because it does not act while the loop stays in lock.

4.1.1 Rows and their runs
~~~~~~~~~~~~~~~~~~~~~~~~~

Each row of the specification is read from the runs listed in the following table.

===================  ==============================================  ===================================
Row                  Figure                                          Run
===================  ==============================================  ===================================
lock_typical, lock   held error over the last 40 cycles, the larger  settling runs with the reference
                     of the two settling runs                        late and early (schematic, with a
                                                                     behavioural ring and dividers)
reference_spur       spur over the last 16 cycles                    transistor run from lock at -5 ps
power                supply power over the last 16 cycles            transistor run from lock at -5 ps
model_agreement      larger of the settling and stepped comparisons  model against the reference-late
                                                                     settling run, and model against the
                                                                     stepped runs
===================  ==============================================  ===================================

Each settling run must be at N f_ref within 0.05 % over its judged cycles, or the bench fails, and the reference cycles that hold no divided edge or more than one are printed for each. The run from lock at -5 ps also gives the bench's check that the loop is at N f_ref within 0.05 % and removes at least 0.03 of its error a cycle, fitted as e[k+1] - e[k] = -β (e[k] - e_settled) over the run. The stepped runs do not serve the spur, the power or the frequency check, because their error still decays by 10 to 15 ps over their last cycles. In the first bench run at tt, with stepped runs of 20 cycles, their last 16 cycles read a frequency offset of +0.032 % and -0.039 % and spurs of -46.7 and -45.1 dBc, against -0.012 % and -56.6 dBc in the run from lock.

4.1.2 Model comparisons
~~~~~~~~~~~~~~~~~~~~~~~

The model is compared twice. Against the reference-late settling run, both runs from the 100 ps step are fitted as e∞ + A e^(-t/τ) over 40 edges from their first steered one. The settling run's first tracked edge carries no steered pulse, because ``prop_en`` rises on the falling edge after it, so its 40 edges start one edge later than the model's. This comparison's figure is the larger of the τ difference in % of the settling run's τ and the largest difference of e - e∞ in % of the 100 ps step. The difference of the two e∞ is printed apart and does not enter it.

Against the transistors, the two stepped runs are fitted together over their 12 steered edges as

.. code-block:: text

   e[k+1] - e[k] = -β_up (e[k] - e_c)      where e[k] > e_c
                 = -β_down (e[k] - e_c)    elsewhere

with one common point e_c for both runs, which a grid and a golden-section search find. Both runs settle toward e_c, a few ps from the settling run's error, so a fit of one run alone with a free end point counts the pull toward e_c as correction (DR37). The model's two runs from the same state and steps are fitted the same way from their first steered edge. The stepped comparison's figure is the larger of |β_up,model - β_up| / β_up and |β_down,model - β_down| / β_down in %, with the transistors' β as reference. Each β of the transistors must also be at least 0.03, and the bench fails otherwise. Each stepped run and its model run are also fitted alone as e∞ + A e^(-t/τ), and the τ difference and the e - e∞ difference in % of the 20 ps step are printed apart, since such a fit reads the pull as correction.

model_error_pct, the figure of the row model_agreement, is the larger of the two comparisons.

4.1.3 Figures
~~~~~~~~~~~~~

The figures at each corner are listed in the following table, from the loop bench's run at each corner in the clean-clone CI of 6d1d0d8 (section 5; ``signoff run``, the sign-off bench ``loop``; ``python3 benches/loop.py --corner X`` runs one corner alone). The settling runs are schematic with a behavioural ring and dividers, and every other run is schematic. Figures of the settling runs name the sign of their 100 ps step, and the rows lock and lock_typical judge the worse of the two.

======================================  ===================  ===================  ===================  =================
Figure                                  tt                   ss                   ff                   Limit
======================================  ===================  ===================  ===================  =================
Held error, worse sign (settling)       4.62 ps              6.30 ps              3.14 ps              under 20 ps
Held error, reference late, early       2.48, 4.62 ps        5.99, 6.30 ps        2.91, 3.14 ps
Settled error, reference late, early    0.32, -2.27 ps       -1.44, -4.70 ps      0.81, -1.31 ps
Slips, reference late, early            0, 0                 0, 0                 0, 0
Early decisions, reference late, early  0.600, 1.000         0.825, 1.000         0.425, 0.975
Share removed a cycle, run from lock    0.167                0.161                0.137                at least 0.03
β up, stepped runs (transistors)        0.105                0.095                0.104                at least 0.03
β down, stepped runs (transistors)      0.146                0.151                0.137                at least 0.03
Common point less settled error         1.72 ps              2.89 ps              3.76 ps
β up, stepped runs (model)              0.101                0.089                0.108
β down, stepped runs (model)            0.149                0.139                0.133
Stepped comparison                      4.36 %               8.06 %               3.22 %
Settling comparison                     11.97 %              12.24 %              13.98 %
τ, settling run and model               24.4, 21.5 ns        28.6, 25.1 ns        23.8, 20.4 ns
e∞ difference, model less settling      5.23 ps              7.90 ps              4.60 ps
Model error (model_error_pct)           11.97 %              12.24 %              13.98 %              under 20 %
Reference spur (run from lock)          -57.6 dBc            -54.9 dBc            -54.4 dBc            under -35 dBc
Supply power (run from lock)            1.83 mW              1.64 mW              2.29 mW              under 20 mW at tt
Frequency offset (run from lock)        -0.010 %             -0.012 %             -0.013 %             within 0.05 %
Preset band, fine code                  22, 274.64           22, 242.91           22, 193.18
Fine LSB at the preset                  3.552 MHz            3.585 MHz            3.462 MHz
γ over the wide code pair               1.019                0.972                1.032
Leg code trimmed at the corner          5                    11                   2
Steering shares up, down (model)        0.094, 0.105         0.086, 0.094         0.095, 0.109
Settling run ceilings, late, early      10, 10 ps            10, 10 ps            10, 10 ps
CPU: preset, model, settling runs       121, 131, 622 s      131, 144, 578 s      99, 215, 714 s
CPU: settling run, late, early          305, 290 s           294, 258 s           343, 338 s
CPU: runs from lock, -5, +20, -20 ps    451, 305, 331 s      404, 286, 291 s      461, 361, 345 s
CPU, whole bench                        2023 s               1898 s               2268 s               30 minutes
======================================  ===================  ===================  ===================  =================

The held error is the peak magnitude of the reference phase error over the judged cycles. It counts only if the divided clock's frequency over those cycles is 400 MHz within 0.05 %, which the bench checks for each settling run. From the reference early the loop settles a few picoseconds below its error from the reference late (-2.27 against 0.32 ps at tt), so its held error is the larger at every corner. The early decisions over the settling runs' judged cycles are one-sided (every one early from the reference early at tt and ss), with runs of up to 40 equal ones, because the preset does not carry the integral path's settled share. Over the whole settling run the runs reach 63 (reference late) and 57 (reference early) equal decisions at tt, so the integral path's ramp step of 16 Ki acts in their last cycles. Against the clean-clone CI of 55f0bef, before that step, the held errors are unchanged except from the reference late at ff (2.34 to 2.91 ps), and the share of early decisions from the reference late fell from 0.825, 1.000 and 0.450 to 0.600, 0.825 and 0.425. A preset moved by the share that the detectors' static offset needs made them more one-sided at tt (F31), so loop_alternation stays in signoff/pending. The power is the time average over the judged cycles of every block on vdd, with the code inverters and the output buffer into 20 fF. Against 1 ps runs of both decks from the same preset at ff, the held error moved by 0.021 ps and the output frequency by 0.017 %, but the run from lock settled at -7.14 ps with a spur of -41.5 dBc at 1 ps against 4.56 ps and -56.6 dBc at 2 ps, because the 1 ps ring runs about 0.04 % faster than the 2 ps preset assumes (F19). The spur of the run from lock therefore depends on the ceiling by up to 15 dB at ff, and the worse of the two is still under the -35 dBc limit. In the clean-clone CI of 6d1d0d8 the run from lock at ff removes 0.137 of its error a cycle and reads -54.4 dBc, against 0.044 and -47.5 dBc in the clean-clone CI of f9f16ae, where it settled about 2.5 ps below the settling run's error.

On transistors the stepped runs remove 0.105 (tt), 0.095 (ss) and 0.104 (ff) of a positive error a cycle (up path) and 0.146, 0.151 and 0.137 of a negative one, about a common point 1.7, 2.9 and 3.8 ps above the reference-late settling run's error. The model removes 0.101, 0.089 and 0.108 up and 0.149, 0.139 and 0.133 down, so the stepped comparison reads 4.36 % (tt), 8.06 % (ss) and 3.22 % (ff). The up and down paths of the transistor loop differ by 24 to 37 %, although the steering bench, driven by the PFD outside the loop, reads them within 8.7 % (doc/oscillator.rst, section 3.3). The pulses of the stepped runs themselves give the PFD a gain of 0.96 to 1.01 above its zero and 1.22 to 1.31 below it, against about 1.3 on both sides in the detector decks, so that gap lies in the PFD as the loop drives it (doc/failures.rst, F39). The settling comparison, against the reference-late settling run, reads 11.97 % (tt), 12.24 % (ss) and 13.98 % (ff), and model_error_pct, the larger of the two, is 11.97 %, 12.24 % and 13.98 %, so the row model_agreement is met at every corner. The model still settles faster than the settling run, whose behavioural ring answers a steering pulse about 6 % less than the transistor ring (F45); against the whole transistor run on the same 100 ps step it agrees within 2.24 % at ss, and within 2.6 % at every corner before the start hold (section 4.1.4). With the shares fitted through one intercept shared by both sides, the same bench read model_error_pct of 19.40 %, 21.80 % and 21.55 % in the clean-clone CI of 944a910, and with the first steering source 20.0 %, 32.92 % and 25.74 % (F37).

The lock transients at tt are shown in doc/plots/lock_transient.png, drawn by the loop bench's run at tt in the clean-clone CI of 6d1d0d8 (the table above). It has a panel for each settling run, the run from lock and both stepped runs.

4.1.4 Whole transistor run
~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole transistor run is kept as ``make loop-full CORNER=X`` (schematic): the whole deck from the same preset and the 100 ps step for 80 cycles, judged over its last 40 as the settling runs are, at a 2 ps ceiling with the run from lock's breakpoints around each reference edge. Without them the run at ff stopped at 8.96 ns with a time step too small (F19). As the settling runs do, it runs from the reference 100 ps late and 100 ps early in two threads on one alignment, prints the figures of each under names that carry the sign, and prints the larger held error as held_error_ps. The model is compared with the reference-late run.

At ss, with the PFD's start hold and the integral path's ramp step, the target held 4.61 ps from the reference late and 2.77 ps from the reference early, with no slip, the divided clock 0.0016 % off N f_ref over the judged cycles from both signs, spurs of -61.3 and -49.2 dBc and 1.64 mW, and the model agreed within 2.24 % of the reference-late run (one run of ``make loop-full CORNER=ss`` on this machine at 6d1d0d8, 1591 and 1582 s of CPU for the two runs, 3468 s for the target). Before the ramp step the same target read the same held errors and agreement, with a spur of -50.9 dBc from the reference early. Before the hold, the same run from the reference early at ss slipped a reference cycle (doc/failures.rst, F54). The figures at each corner from the reference late are listed in the following table, from one run of the target at each corner on this machine before the hold, with the steering sinks of 4 over 3 fins and the model's shares fitted side by side (F45), the code of the clean-clone CI of f9f16ae, which ran the reference-late run alone. The model agreement is the settling comparison of section 4.1.2 with the whole run in place of the settling run.

=====================================  ===============  ===============  ===============
Figure                                 tt               ss               ff
=====================================  ===============  ===============  ===============
Held error, last 40 cycles             4.90 ps          5.04 ps          5.67 ps
Settled error, mean                    3.79 ps          4.11 ps          4.54 ps
Early decisions, share                 0                0                0
Reference spur                         -62.0 dBc        -61.0 dBc        -51.4 dBc
Supply power                           1.83 mW          1.64 mW          2.29 mW
Frequency offset, output               0.002 %          0.002 %          0.001 %
Model error, 100 ps step               1.66 %           1.85 %           2.62 %
τ, whole run and model                 21.6, 21.5 ns    25.0, 25.2 ns    20.6, 20.3 ns
e∞ difference, model less whole run    -2.20 ps         -2.30 ps         -2.87 ps
CPU, whole run                         1469 s           1378 s           1656 s
CPU, target with preset and model      1711 s           1624 s           1921 s
=====================================  ===============  ===============  ===============

Every judged decision of the whole run is late at every corner, so its integral path is still walking at the end (loop_alternation in signoff/pending). The model settles from the 100 ps step within 1.3 % of the whole transistor run's τ at every corner. With the first steering source and the shares of F37, fitted through one shared intercept, the same target read 8.68 % (tt), 7.39 % (ss) and 13.13 % (ff), with held errors of 4.98, 6.73 and 5.91 ps and spurs of -61.0, -62.0 and -50.1 dBc. The whole run settles a few picoseconds above the settling run (3.8 to 4.5 ps against -1.4 to 0.9 ps), because its divided clock comes from the TSPC counter, whose edge the PFD and BBPD see differently from the settling run's kit inverters (F39); the model's e∞ lies 2.2 to 2.9 ps below the whole run's, and that difference is printed apart from the figure. ``make loop-step-check CORNER=tt`` runs the whole run at 2 ps and at 1 ps side by side. From the same 100 ps step at tt, before the breakpoints, it held 5.19 ps at 2 ps, with a spur of -61.8 dBc and 1.81 mW, in 1527 s of CPU, and 6.23 ps at 1 ps, with -61.7 dBc and 1.81 mW, in 2432 s (schematic). The held errors are 1.04 ps apart, over the plan's 0.5 ps, while the frequencies over the judged cycles, 0.0015 % and 0.0017 % above N f_ref, agree within 0.05 %. Each run finds its own preset at its own ceiling, and the 2 ps preset lies 1.09 LSB higher, because the 2 ps ceiling reads the ring 0.054 % slow (loop_step_check in signoff/pending).

The behavioural loop (``python3 model/loop_behavioural.py``), with every block behavioural and the same logic through d_cosim, holds 1.82 ps over its last 40 cycles from the same 100 ps start (model).

4.1.5 Cost
~~~~~~~~~~

The bench's CPU at each corner is listed in the table of section 4.1.3. The three runs from lock take 792 to 1001 s together in the clean-clone CI of af27c2e, against 431 to 505 s for the one run from lock in the clean-clone CI of ba75d49, where the whole bench took 1348 s (tt), 1287 s (ss) and 1446 s (ff). Four changes pay for the stepped runs (doc/failures.rst, F38): the stepped runs last 14 cycles, the shortest at which the joint fit holds, the settling run steps at a 10 ps ceiling, with 5, 2 and 1 ps where it stalls, the settling run's core goes to its 10 GΩ shunt at once, and the three runs share one alignment. The whole bench took 1230 s (tt), 1171 s (ss) and 1440 s (ff) in that CI, and 1348 s, 1269 s and 1516 s in single runs on a machine also running other benches, so the figure moves by up to 10 % with the machine's load. The runs from lock run in parallel threads (``--jobs``, 3 by default), which shortens the wall time and leaves the CPU as it is.

The settling run from the reference early runs beside the reference-late one in a second thread, on the same initial state and alignment, so it adds its own run alone. In the clean-clone CI of 6d1d0d8 the settling stage took 622 s (tt), 578 s (ss) and 714 s (ff), the two runs 258 to 343 s each, against 284 to 321 s for the one run in the clean-clone CI of f9f16ae, and the whole bench took 2023, 1898 and 2268 s, over 30 minutes at every corner. The runs from lock took 981 to 1167 s against 789 to 974 s in that CI, and 1155 to 1280 s in the clean-clone CI of 55f0bef, which shared the machine with other runs, so the CPU of the same work moves with the machine's load (loop_cpu_margin in signoff/pending).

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
PFD reset overlap, tt, ss, ff          19.4, 24.0, 15.8  ``benches/detectors.py --corner X``    14 to 26 ps
PFD to BBPD offset, tt                 -0.84 ps          ``benches/detectors.py --corner tt``   under 5 ps
PFD first pair wrong, tt, ss, ff       0, 0, 0 of 16     sign-off bench ``detectors``           0 (pfd_first_pulse)
Steering β, tt, ss, ff, 5.6, 7.2 GHz   0.099 to 0.131    ``benches/steer.py --corner X``        0.095 to 0.16
Steering up against dn, worst          8.7 %             ``benches/steer.py --corner X``        within 10 %
Logic bench                            0 of 787 failed   ``benches/logic.py``                   0
Reset test                             0 unknown         ``benches/logic.py``                   0
=====================================  ================  =====================================  ======================

The divider bench trims the leg code at one temperature end and reads the window at the other. Its figures at every corner are listed in the following table (sign-off bench ``divider`` in the clean-clone CI of 6d1d0d8, ``signoff sim signoff/watchlock.toml divider`` for one run). The window is walked outward from 6.35 GHz in 8 % steps and bisected twice, and each walk also simulates its own limit, 5.3 or 7.6 GHz, among its steps. Each side stops after six steps, so ≥ and ≤ mark a bound where the walk ended inside the window. A centre that fails to divide reads as 6.350 GHz for both edges, which fails both rows.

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

The ring bench runs the bias, both DACs, the ring and its loads at each corner and at both temperature ends (sign-off bench ``ring`` in the clean-clone CI of 6d1d0d8, ``signoff sim signoff/watchlock.toml ring`` for one run). Low and high are the frequencies at band 0, fine 0 and at band 31, fine 511. The overlap is the smallest overlap of the fine ranges of two adjacent bands, as a share of f. The figures are listed in the following table.

======  ========  =========  ==========  ===========  ============  =======
Corner  Temp      Low (GHz)  High (GHz)  Overlap (%)  γ             CPU (s)
======  ========  =========  ==========  ===========  ============  =======
tt      -40 °C    2.59       9.96        25.7         0.98 to 1.07  375
tt      125 °C    2.47       9.85        26.1         0.98 to 1.17  109
ss      -40 °C    2.69       9.81        24.4         0.92 to 1.05  362
ss      125 °C    2.64       9.29        21.6         0.91 to 1.14  103
ff      -40 °C    2.62       10.29       26.7         1.01 to 1.07  418
ff      125 °C    2.49       10.50       28.7         1.02 to 1.19  109
======  ========  =========  ==========  ===========  ============  =======

The run at -40 °C of each corner solves the mid codes of the bands that serve 5.6 to 7.2 GHz at -40, -10, 25, 60, 95 and 125 °C. D is (f(-40 °C) - f(125 °C)) / f(25 °C) at fixed codes and E the highest less the lowest of the six frequencies over f(25 °C), each the worst over those bands. The steepest slope between adjacent temperatures gives the ring's slew on the 100 µs ramp from -40 to 125 °C, which is printed beside the integral path's fastest slew at its reset settings, the ramp step of 16 Ki a cycle, at that band. Their figures are listed in the following table (same runs).

======  =======  =======  ==================================  ===========  ===============  ======
Corner  D (%)    E (%)    Steepest slope (%/°C)               Ring (%/µs)  Integral (%/µs)  Margin
======  =======  =======  ==================================  ===========  ===============  ======
tt      -1.81    4.10     +0.0938 (band 9, 95 to 125 °C)      0.155        0.349            2.26
ss      3.18     3.85     +0.0866 (band 9, 95 to 125 °C)      0.143        0.333            2.33
ff      -3.09    4.34     +0.0923 (band 10, 95 to 125 °C)     0.152        0.356            2.34
======  =======  =======  ==================================  ===========  ===============  ======

The tuning curves of the same runs, frequency against band at fine code 256 and against fine code on bands 0, 16 and 31, are plotted in doc/plots/tuning_curves.png (schematic, ring bench in the clean-clone CI of a474f95, drawn by ``scripts/plot_tuning.py``).

The limits are a low frequency of at most 5.6 GHz, a high frequency of at least 7.2 GHz and an overlap of at least 0.1 %, and the target for D is 4 %. With the boost step alone, 2 Ki a cycle, the integral path slewed 0.044 %/µs at tt, a margin of 0.28 (schematic, ring bench at tt before the ramp step), and the model's ramps on the ring's curve held up to 428 ps (model, doc/failures.rst, F56). With the temperature-flat bias that came before, the same bench read D of 10.6 to 11.3 % at tt, 13.4 to 15.4 % at ss and 7.4 to 7.9 % at ff (doc/oscillator.rst, section 3.2).

4.4 Model
---------

The phase-domain model (doc/model.rst) runs the loop with a Verilog-A oscillator and the same logic through d_cosim, with every parameter fitted to schematic block runs at the corner and at both temperature ends. The ring follows its measured frequency at fixed codes through -40, -10, 25, 60, 95 and 125 °C (doc/model.rst, section 1.1). Its figures against the specification's rows are listed in the following table (model, the sign-off bench ``model`` at each corner in the clean-clone CI of 6d1d0d8, ``python3 benches/model.py --corner X`` for one corner). Each bandwidth and peaking is the worst over σ_t of 1 and 0.5 ps with the boost at its default (2 Ki after 12 equal decisions, and the ramp step of 16 Ki past 48) and disabled, and each ramp figure the worst of the ramps from -40 to 125 °C and back at N = 14 and 18. The fine span is taken over twice the excursion E of the ring at fixed codes plus a band step. The project's own row cold_start counts the cold starts that miss LOCK within 24000 cycles or raise CAL_FAIL or SEARCH_FAIL, because the specification has no row for them. With the steering mirror at four times its ratio (the planted fault steer_mirror), every corner reads a bandwidth of at least 20 MHz and the row bandwidth fails (doc/model.rst, section 4.4).

=====================================  ==========  ==========  ==========  =================
Figure                                 tt          ss          ff          Limit
=====================================  ==========  ==========  ==========  =================
Fine span over drift, worst band       2.96        3.31        2.50        at least 1
Bandwidth, lowest                      9.85 MHz    9.48 MHz    11.24 MHz   6 to 12 MHz
Bandwidth, highest                     10.05 MHz   9.68 MHz    11.50 MHz   6 to 12 MHz
Peaking, largest                       0.53 dB     0.59 dB     0.41 dB     under 1.5 dB
Ramp error, largest                    4.17 ps     4.75 ps     3.96 ps     under 50 ps
Slips in the ramps                     0           0           0           0
Cycles to LOCK, N = 14, 16, 18         8971,       11019,      8203,
                                       7947,       9995,       7947,
                                       7947        9867        6923
Cold starts that fail (own row)        0           0           0           0
CPU, whole bench                       639 s       637 s       730 s
=====================================  ==========  ==========  ==========  =================

With the ring's curve and the boost step alone, before the ramp step, the ramps held 184 to 428 ps with no slip (model, each corner's fit, doc/failures.rst, F56).

The bandwidth lies within 5 % of the 12 MHz limit at ff (11.50 MHz). β was not centred lower, because the steering bench's lowest β, 0.099 at ss and 7.2 GHz, is already within 5 % of the plan's 0.095, the transistor loop's β up at ss is 0.096 (section 4.1.3), and β moves by 1.3 times over the corners and both ends of the range (doc/failures.rst, F41). Both the model bench and the loop bench's model take their steering shares from pulse pairs of the PFD's overlap plus 2 to 10 ps, each side on a line of its own (section 4.1, doc/failures.rst, F45); from one 100 ps pulse of each source, as before, the model bench read bandwidths of 10.06 to 10.18 MHz (tt), 9.46 to 9.59 MHz (ss) and 11.12 to 11.41 MHz (ff) in the clean-clone CI of 944a910.

4.5 Doubled wire loads
----------------------

Nothing analog is drawn, so the wire loads are studied in place of a layout. ``make wireload`` runs the ring, divider, model and loop benches through ``signoff sim ... --at wscale=2`` and the steering, detectors, DAC and bias benches with ``--at wscale=2``, at tt, ss and ff, so that every local net carries 0.3 fF in place of 0.15 fF. The runs were made on the netlists of a04c800, which simulate the same circuits as the testbench files (section 5.1). The wire loads that were added later on ``ref``, ``div_clk`` and ``early``, on the detector decks' inputs and on their routes (doc/failures.rst, F53) are not in these runs, so those nets were not doubled there. The loop and model benches at ss used the BBPD search of F46, and the model bench at ff the former one, whose search stayed inside its span there. The model bench fits the ring's gain, the steering shares and the detectors at doubled loads, so its rows and the loop's β are judged with the ring's gain measured there.

The rows' figures and margins at both wire loads are listed in the following table (printed by ``scripts/corner_table.py``).

===============  ======  ========  ======  ========  ======  ======  =========
Row              Corner  wscale 1  Margin  wscale 2  Margin  Move
===============  ======  ========  ======  ========  ======  ======  =========
range_low        tt      2.59      3.01    2.59      3.01    0.003
range_low        ss      2.69      2.9     2.69      2.91    0.003
range_low        ff      2.62      2.98    2.62      2.98    0.004
range_high       tt      9.85      2.65    9.85      2.65    -0.005
range_high       ss      9.29      2.09    9.29      2.09    -0.004
range_high       ff      10.3      3.09    10.3      3.1     0.01
band_overlap     tt      25.7      25.6    25.8      25.6    0.02
band_overlap     ss      21.6      21.5    21.6      21.5    0.02
band_overlap     ff      26.7      26.6    26.7      26.6    0.02
fine_span        tt      4.93      3.93    5         4       0.071
fine_span        ss      5.97      4.97    6         5       0.03
fine_span        ff      3.1       2.1     3.15      2.15    0.058
divider_low      tt      4.76      0.542   4.67      0.633   0.091
divider_low      ss      4.58      0.722   4.95      0.355   -0.367  half lost
divider_low      ff      4.76      0.542   5.37      -0.072  -0.614  missed
divider_high     tt      8.64      1.04    8         0.399   -0.64   half lost
divider_high     ss      8.81      1.21    8         0.399   -0.808  half lost
divider_high     ff      8.64      1.04    8.31      0.713   -0.326
counter_margin   tt      2         0.8     2         0.8     0
counter_margin   ss      2         0.8     2         0.8     0
counter_margin   ff      2         0.8     2         0.8     0
lock_typical     tt      2.29      17.7    2.27      17.7    0.01
lock             tt      2.29      17.7    2.27      17.7    0.01
lock             ss      5.46      14.5    4.5       15.5    0.953
lock             ff      --        --      1.85      18.1    --
reference_spur   tt      -57.9     22.9    -55.5     20.5    -2.32
reference_spur   ss      -54.9     19.9    -52.4     17.4    -2.46
reference_spur   ff      --        --      -56       21      --
power            tt      1.83      18.2    1.84      18.2    -0.014
model_agreement  tt      11.7      8.26    10.2      9.85    1.59
model_agreement  ss      12        8.05    7.55      12.4    4.4
model_agreement  ff      --        --      15.1      4.94    --
bandwidth        tt      10.3      1.74    10.8      1.24    -0.5
bandwidth        ss      8.93      2.93    8.06      2.06    -0.87
bandwidth        ff      11.4      0.58    10        1.98    1.4
peaking          tt      0.41      1.09    0.39      1.11    0.02
peaking          ss      0.68      0.82    0.74      0.76    -0.06
peaking          ff      0.44      1.06    0.54      0.96    -0.1
ramp_slips       tt      0         0       0         0       0
ramp_slips       ss      0         0       0         0       0
ramp_slips       ff      0         0       0         0       0
ramp_error       tt      2.76      47.2    4.28      45.7    -1.52
ramp_error       ss      3.51      46.5    5.85      44.1    -2.34
ramp_error       ff      2.52      47.5    3.51      46.5    -0.99
cold_start       tt      0         0       0         0       0
cold_start       ss      0         0       0         0       0
cold_start       ff      0         0       0         0       0
===============  ======  ========  ======  ========  ======  ======  =========

The margin is the distance to the nearer limit in the row's unit, and the move is the margin at wscale 2 less that at wscale 1. The figures at wscale 1 are from the clean-clone CI of a474f95 (the loop at ff from that of af27c2e: held 2.64 ps, spur -55.6 dBc, model_error_pct 14.40 %, because that CI was stopped before the loop at ff ended). Two rows of the divider lose more than half their margin and one is missed. At ff, -40 °C the window starts at 5.372 GHz, over 5.3 GHz, with the leg code 4 trimmed at 125 °C as at wscale 1, and at tt and ss, 125 °C the high edge falls to 7.999 GHz (doc/failures.rst, F49). The misses are start-up transients that last past the bench's 3 settling cycles, moved by the wire loads on the core's nodes ``a``, ``b`` and ``c2``. Settled, the window at ff, -40 °C starts at 4.69 GHz, and at tt, 125 °C the settled top falls from 8.748 to 8.336 GHz. Nine sizings of the gate, its phase drivers, the inverters and the base were tried, and none held every row at both wire loads (doc/failures.rst, F52), so the divider is not mended yet (signoff/pending, wireload_divider). The loop holds its rows at every corner with doubled loads: its held error, spur, power and model agreement move by less than half their margins. The model's bandwidth at ff falls from 11.20 to 11.41 MHz to 9.77 to 10.02 MHz, because the ring's gain falls with the heavier nets.

The block figures without a row are listed against the plan's targets in the following table. The figures at wscale 1 are from ``make wireload`` at the same netlists, apart from the steering bench at tt (the bench at tt before its testbench files, section 5.1) and at ff (doc/oscillator.rst, section 3.3).

=========  ==================  ======  ==============  ========  ========
Bench      Figure              Corner  Target          wscale 1  wscale 2
=========  ==================  ======  ==============  ========  ========
steer      beta_min            tt      at least 0.095  0.112     0.111
steer      beta_min            ss      at least 0.095  0.0988    0.0971
steer      beta_min            ff      at least 0.095  0.114     0.113
steer      beta_max            tt      at most 0.16    --        0.127
steer      beta_max            ss      at most 0.16    0.129     0.124
steer      beta_max            ff      at most 0.16    --        0.129
steer      beta_mismatch_pct   tt      at most 5       --        6
steer      beta_mismatch_pct   ss      at most 5       4.41      4.06
steer      beta_mismatch_pct   ff      at most 5       --        8.36
detectors  pfd_overlap_ps      tt      at least 14     19.2      24.8
detectors  pfd_overlap_ps      ss      at least 14     23.8      31.5
detectors  pfd_overlap_ps      ff      at least 14     15.7      19.8
detectors  pfd_overlap_ps      tt      at most 26      19.2      24.8
detectors  pfd_overlap_ps      ss      at most 26      23.8      31.5
detectors  pfd_overlap_ps      ff      at most 26      15.7      19.8
detectors  bbpd_hysteresis_ps  tt      at most 0.3     0.742     0.625
detectors  bbpd_hysteresis_ps  ss      at most 0.3     0.859     0.703
detectors  bbpd_hysteresis_ps  ff      at most 0.3     0.742     0.625
detectors  pd_offset_ps        tt      within ± 5      -0.867    -2.49
detectors  pd_offset_ps        ss      within ± 5      -1.71     -4.07
detectors  pd_offset_ps        ff      within ± 5      -0.391    -1.5
dac        fine_dnl_lsb        tt      at least -1     -0.238    -0.253
dac        fine_dnl_lsb        ss      at least -1     -0.218    -0.227
dac        fine_dnl_lsb        ff      at least -1     -0.125    -0.132
bias       startup_ns          tt      at most 4000    2.37e+03  2.37e+03
bias       startup_ns          ss      at most 4000    3.21e+03  3.21e+03
bias       startup_ns          ff      at most 4000    1.71e+03  1.72e+03
=========  ==================  ======  ==============  ========  ========

With doubled loads the PFD's reset overlap at ss reaches 31.5 ps, over the plan's 26 ps, and the BBPD decides 4.07 ps from the PFD's zero, against 1.71 ps at wscale 1 and the spur budget's 5 ps (signoff/pending, wireload_detectors). The BBPD's hysteresis is 0.63 to 0.86 ps at both wire loads, over the plan's 0.3 ps. The loop bench at ss with doubled loads, which sees both, reads a spur of -52.4 dBc.

4.6 Crossings of the ranges
---------------------------

``make crossings`` runs each block's shortest bench once at the crossings that the specification's ranges allow: ss at -40 °C, ff at 125 °C and 0.665 V, ss with R and C at 0.8 and ff with R and C at 1.2. The figures are listed in the following table, the worse of the two temperature ends where the bench runs both.

======  =======================  =========  ==================================================================  ======================
Corner  Settings                 Bench      Figures                                                             Result
======  =======================  =========  ==================================================================  ======================
ss      -40 °C                   ring       low 2.695 GHz, high 9.811 GHz, overlap 24.39 %, D 3.18 %            met
ss      -40 °C                   divider    window 4.578 to ≥ 10.077 GHz, code 11 trimmed at 125 °C             met
ss      -40 °C                   steer      β 0.1057 to 0.1225, up and dn within 5.8 %, at 5.52 and 7.30 GHz    met after F48
ss      -40 °C                   detectors  overlap 22.8 ps, PD offset -1.29 ps, hysteresis 0.82 ps             met
ss      -40 °C                   dac        band source headroom 14 mV, fine DNL -0.217 LSB                     met
ss      -40 °C                   bias       unit 3.73 µA, start-up 3.40 µs                                      met
ff      125 °C, 0.665 V          ring       low 2.897 GHz, high 11.0 GHz, overlap 24.21 %                       met
ff      125 °C, 0.665 V          divider    window ≤ 4.002 to 9.152 GHz, code 4 trimmed at -40 °C               met
ff      125 °C, 0.665 V          steer      β 0.1063 to 0.1353, up and dn within 7.7 %, at 6.43 and 8.09 GHz    met after F48
ff      125 °C, 0.665 V          detectors  overlap 17.5 ps, PD offset -0.90 ps, hysteresis 0.86 ps             met
ff      125 °C, 0.665 V          dac        band source headroom -57 mV, fine DNL -0.131 LSB                    headroom missed
ff      125 °C, 0.665 V          bias       unit 6.10 µA, start-up 1.57 µs                                      met
ss      R and C at 0.8           ring       low 4.751 to 4.878 GHz, high 11.4 GHz, overlap 12.46 %, D -4.57 %   met after F47, D over
ss      R and C at 0.8           divider    window 4.578 to 8.807 GHz                                           met
ss      R and C at 0.8           steer      β 0.052 to 0.090 at 8.58 and 9.97 GHz, up and dn within 6.6 %       outside the range
ss      R and C at 0.8           detectors  overlap 21.0 ps, PD offset -1.71 ps, hysteresis 0.86 ps             met
ss      R and C at 0.8           dac        band source headroom -221 mV, fine DNL -0.119 LSB                   headroom missed
ss      R and C at 0.8           bias       unit 6.28 µA, start-up 1.77 µs                                      met
ff      R and C at 1.2           ring       highest timed frequency 6.857 GHz (-40 °C), 6.922 GHz (125 °C)       range_high missed
ff      R and C at 1.2           divider    window 4.758 to 8.639 GHz                                           met
ff      R and C at 1.2           steer      stopped before its end                                              not run
ff      R and C at 1.2           detectors  overlap 18.8 ps, PD offset -0.41 ps, hysteresis 0.74 ps             met
ff      R and C at 1.2           dac        band source headroom 173 mV, fine DNL -0.296 LSB                    met
ff      R and C at 1.2           bias       unit 3.78 µA, start-up 3.34 µs                                      met
======  =======================  =========  ==================================================================  ======================

The ring misses range_high at ff with R and C at 1.2: the unit current follows 1/R, so it is 3.78 µA against 5.69 µA with the ff corner's R at 0.8, and band 31 at fine code 511 reaches 6.857 GHz at -40 °C (F50, signoff/pending, crossing_ff_passive_high). With R at 0.8 at ss the bands in use reach band 0, where the drift at fixed codes is -4.57 %, over the 4 % target (F47). The band DAC's unit sources leave saturation with ``ctl`` at its top at ff, 125 °C, 0.665 V (-57 mV) and at ss with R at 0.8 (-221 mV), as they do at the ss corner (signoff/pending, band_headroom_ss). The steering bench sets the codes of the corner's own temperature and R, so at ss with R at 0.8 it measured β at 8.58 and 9.97 GHz with ``ctl`` at 0.47 to 0.50 V, outside the loop's range, where the loop's band search would choose lower bands (signoff/pending, crossing_steer_codes). The steering runs at ss, -40 °C and at ff, 125 °C, 0.665 V stopped on the pairing fault of F48, and their figures are the stored runs read again with the mended pairing. The steering bench at ff with R and C at 1.2 was stopped after 62 minutes, before its end, so that CI could run alone. No case was kept as a row of the project's configuration, because every miss above is still open.

4.7 Mismatch
------------

The mismatch bench (sign-off bench ``mismatch``, ``make mismatch``) draws a threshold offset for every device of the blocks and of the kit cells, with σ = 20 mV for one fin over the root of the fin count, for 20 fixed seeds at tt. For each seed it measures the PFD-to-BBPD offset and the up and down steering currents across the reset overlap from transistor runs of the detectors and the steering source, and the fine DAC's DNL from the summed leg currents at one operating point. It then runs the phase-domain model from lock with that seed's BBPD offset and steering shares, and reads the reference spur from the model's output spectrum. The figures are listed in the following table.

==================================  =================  ========================
Figure                              Value              Limit
==================================  =================  ========================
Reference spur, worst of 20 seeds   -41.63 dBc (9)     under -35 dBc
Fine DNL, worst of 20 seeds         -0.4926 LSB (0)    above -1 LSB
PFD-to-BBPD offset, seeds           -6.14 to +7.29 ps
Up against dn current, seeds        -19.3 to +37.3 %
CPU                                 431 s              5 minutes (plan)
==================================  =================  ========================

The figures are from the bench at tt in the clean-clone CI of 6d1d0d8, with the wire loads of F53 on the detector decks' inputs and 586 devices drawn a seed; the seed of each worst figure is in parentheses. The PFD's start hold added 17 devices, which gave every device after the PFD in the netlist new draws, so the seeds' detector figures and spurs differ from runs before it while the DAC's draws, and with them the DNL, are the same (doc/failures.rst, F55). Every seed settles within 400 cycles from the preset. Seed 9 needed 800 before the integral path's ramp step (clean-clone CI of 55f0bef), and its spur is the same. The worst spur leaves 6.6 dB of margin, and every seed's DNL stays above -0.5 LSB. The bench took 431 s of CPU there, 168 s of it in its model fit from lock and the nominal detector decks, against the plan's 5 minutes (signoff/pending, mismatch_cpu).

5 Verification cost
===================

The CPU time of each bench run in the clean-clone CI of 6d1d0d8 is listed in the following table. Each figure is the bench's own printed cpu_s, which counts the simulators that it waited for. The faults run after every bench has ended, each on a copy of the project. This table and those of sections 4.1.3, 4.2, 4.3 and 4.4 were printed from that CI's run folder by ``python3 scripts/ci_tables.py build/signoff/watchlock``, the fault rows from the faults' own run folders.

======================  ===========  =======================================  ============
Bench                   Runs in CI   CPU a run                                All
======================  ===========  =======================================  ============
loop                    3            2023 s (tt), 1898 s (ss), 2268 s (ff)    6189 s
model                   3            639 s (tt), 637 s (ss), 730 s (ff)       2006 s
mismatch                1            431 s (tt)                               431 s
ring                    6            103 s (ss, 125 °C) to 418 s (ff, -40 °C) 1476 s
divider                 6            158 to 180 s                             1031 s
detectors               3            103 to 128 s                             340 s
logic                   1            89 s                                     89 s
steer_mirror fault      3            642 to 700 s                             1985 s
divider_phases fault    6            44 to 143 s                              596 s
leg_wrap fault          1            84 s                                     84 s
======================  ===========  =======================================  ============

The CI took 42.9 minutes of wall time on 8 cores. The benches and faults above took 14 227 s of CPU (237.1 minutes), and the Debian packages, the venv, the tables, the compiled logic and models and pytest (1034 cases) were not timed in this CI (329 s in the clean-clone CI of 55f0bef). It ended in SIGNOFF OPEN, spec 22 of 26, with the four rows of the benches not built yet on the pending list, the three planted faults caught and the locked limits compared equal. Apart from three short Icarus runs of the logic testbenches, no other simulation shared the machine during this CI.

Against the clean-clone CI of 55f0bef (234.4 minutes of CPU in all, 13 737 s of it the benches and faults), the ring's runs at -40 °C solve the drift codes at six temperatures where they solved three (362 to 418 s against 219 to 286 s, 427 s more in all), and the model bench, whose fit now reads the ring at four temperatures between the ends as well, took 421 s more, and the steering mirror fault, which runs it, 428 s more. The loop bench took 929 s less, and the CPU of the same work has moved by up to 40 % from one CI to the next on this machine (the loop bench at tt took 1230 s in the clean-clone CI of af27c2e and 1733 s in a single run of the same code). The loop bench took over 30 minutes of CPU at every corner (loop_cpu_margin), and CI's CPU is over the 160 minutes that keep it within 120 minutes on 2 cores (ci_cpu_margin). The saving that brings CI under 160 minutes is not made yet.

5.1 Testbench files
-------------------

The circuit of each block bench, of the model bench and of the loop bench is a plain ngspice testbench in benches/, listed in the following table. Each file includes ``header.spice``, ``cells.spice`` and, where it uses kit cells, ``kit_cells.spice`` by bare name, and holds the block instances with their drivers and loads, the sources, the analysis and the saved nodes, with ``.param`` defaults that make a tt case. ``make tb TB=ring`` runs one file alone at tt from build/tb/. The Python benches set the ``.param`` lines and the code tables of the files, and keep the sweeps, the fits and the measurements. The model bench's and the loop bench's files are listed last. Its fit runs the ring and detector files through the functions of those benches, and tb_model.sp includes ``logic.sp`` (model/logic.sp) and ``reference.spice``, in which the bench writes the reference's lateness as a level or as a pwl of one value a cycle. That file loads the compiled oscillator and logic from its run folder, where ``make tb TB=model`` places them with a quiet reference. The loop bench's files also include by bare name the pieces that the bench writes at each run: the ``.ic`` state, the breakpoints around the reference edges, the logic's model card and, for the operating point, the top level with its dividers and detectors replaced by their settled outputs. A file that needs one of them does not run alone, and ``make tb`` says so.

========================  ==========  ======================================================================  ==========
File                      Bench       Circuit and analysis                                                    Runs alone
========================  ==========  ======================================================================  ==========
tb_ring.sp                ring        bias, DACs, steering source, ring, outbuf and div2 load, op and         yes
                                      transient at each band and fine code
tb_ring_levels.sp         ring        control current at each code with the ring stopped                      yes
tb_ring_replica.sp        ring        ring timed on ideal control currents                                    yes
tb_divider.sp             divider     div2 driven as in the loop and loaded by div789, one window point       yes
tb_divider_free.sp        divider     div2 core free-running with hold high                                   yes
tb_divider_counter.sp     divider     div789 at /8 into the PFD and the bang-bang detector                    yes
tb_bias.sp                bias        unit current over temperature into the ring's ctl                       yes
tb_bias_startup.sp        bias        start-up from a supply ramp                                             yes
tb_dac.sp                 dac         band and fine DACs at one code into the stopped ring's ctl              yes
tb_dac_walk.sp            dac         the same, walked through a code table that the bench writes             no
tb_dac_step.sp            dac         fine code step across the major carry                                   yes
tb_detectors.sp           detectors   PFD and BBPD from ref and div, a set-up cycle and a measured cycle      yes
tb_pfd_enable.sp          detectors   PFD, BBPD and steering source on free-running ref and div, the          yes
                                      steering enable rising at one phase
tb_outbuf.sp              detectors   output buffer into its load                                             yes
tb_steer_pulse.sp         steer       PFD driving the steering source into the ring's ctl                     yes
tb_steer_static.sp        steer       control diode current and ctl with the steering inputs held             yes
tb_divider_chirp.sp       model       div2 and div789 on an input held at one rate and then swept, one        yes
                                      window edge
tb_divider_duty.sp        model       div789 at N = 14, 16 and 18 on one 3.6 GHz clock                        yes
tb_steer_pairs.sp         model       ring fed by its DACs, PFD-like pulse pairs into the steering source     yes
                                      through slvt drivers
tb_steer_pairs_static.sp  model       the same chain, control diode current with up, then dn, held            yes
tb_model.sp               model       phase-domain oscillator and logic with their straps, temperature and    yes
                                      reference lateness, one transfer, ramp or cold-start run
tb_loop.sp                loop        whole loop on transistors from a held state, logic through d_cosim,     no
                                      reference sine squared up by kit inverters, reset release
tb_loop_settling.sp       loop        the same with the ring and dividers behavioural, settling run           no
tb_loop_core.sp           loop        operating point of the loop without its dividers and detectors          no
tb_loop_dynamic.sp        loop        dividers and detectors settled with the ring stopped                    yes
tb_loop_open.sp           loop        oscillator and its tuning open loop at one code, preset runs            yes
========================  ==========  ======================================================================  ==========

Each bench was run at tt before and after its files, from the same netlists. The ring and divider benches printed the same figures at both temperature ends (every echoed point of the ring identical, the divider's window edges within 0.075 fs). The bias bench's 8 figures and the detectors bench's 17 figures and PFD sweep table are the same, except ``bbpd_tau_ps`` (3.003 to 2.997 ps, 0.20 %) and ``bbpd_resolve_ps`` (0.06 %). The DAC bench's figures are the same except ``fine_dnl_lsb`` (-0.238 to -0.2407 LSB, 1.13 %) and ``fine_inl_lsb`` (0.07 %), and 53 of the steering bench's 61 figures are the same, the other eight moving by 0.15 to 2.5 % at the femtosecond level (``drift_high_ps`` 0.009504 to 0.009739 ps) or by 0.25 to 0.28 % in two spreads. The files take the supply and clock levels from the corner's parameters, where the former decks wrote them as numbers, and the two differ in the last bit. A deck with every value written as a number gave the former BBPD edge exactly.

The model bench at tt (``signoff sim signoff/watchlock.toml model``, schematic fit and model) was run before and after its files, from the same netlists. Every fitted parameter is the same except ``share_down`` (0.1105 to 0.11049, 0.009 %), because the pulse-pair file also takes its code and pulse levels from ``vdd``, which moved the clock edges by about 2 fs. Written with numbers, that file gives the former waveform bit for bit. The step changes the sequence of BBPD decisions in the jitter transfer and ramp runs, and every printed figure that moved is listed in the following table. The fine spans, the ramp slips and the cold starts are unchanged, and with the former ``share_down`` the new files print every figure of the earlier run exactly.

======================================  ========  ========  =========
Figure                                  Before    After     Change
======================================  ========  ========  =========
bandwidth_mhz, σ_t = 1 ps, boost        10.17     10.03     -1.4 %
bandwidth_mhz, σ_t = 1 ps, no boost     10.25     10.20     -0.5 %
bandwidth_mhz, σ_t = 0.5 ps, boost      10.24     10.16     -0.8 %
bandwidth_mhz, σ_t = 0.5 ps, no boost   10.26     10.41     +1.5 %
peaking_db, σ_t = 1 ps, boost           0.04      0.07      +0.03 dB
peaking_db, σ_t = 1 ps, no boost        0.05      0.09      +0.04 dB
peaking_db, σ_t = 0.5 ps, boost         0.34      0.42      +0.08 dB
peaking_db, σ_t = 0.5 ps, no boost      0.41      0.33      -0.08 dB
ramp_error_ps, N = 18, -40 to +125 °C   2.76      2.74      -0.7 %
ramp_error_ps, N = 14, -40 to +125 °C   2.71      2.74      +1.1 %
cpu_model_s                             216.1     218.8     +1.2 %
cpu_s                                   454.3     444.7     -2.1 %
======================================  ========  ========  =========

The loop bench was run at tt before and after its files, from the same netlists (``signoff sim signoff/watchlock.toml loop --corner tt``, schematic). Its 14 preset and model steering figures are the same, but 41 of the other 55 moved, 36 of them by more than 0.1 %. The settling run's early share went from 0.725 to 0.625 and its held error from 2.285 to 2.111 ps, the run from lock held 3.401 ps against 3.412 ps, β up went from 0.1092 to 0.1105, and the model agreement from 11.74 to 11.81 %. The files hold the former circuits, but their sources drive the dividers' leg code and the operating point's codes where the former decks tied those ports to the rails, which moves floating divider nodes of the held state by up to 2.7 mV and one node of the settling run's state by 1 µV, and their run values reach ngspice through ``.param``, which can change the last bit. The BBPD's decisions carry such changes through the closed-loop runs, so that the settling run from the former state, with only the ``.param`` values of its file, read a settled error of 0.4184 ps against 0.4172 ps. With every value written as a number and the code ports tied to the rails, every deck reproduced the former waveforms exactly, and the whole bench its 69 figures other than CPU time.

6 Open items
============

Every row of the specification that is not met, and every part that is not built yet, is listed in signoff/pending with its reason, and CI prints that list. Every row that has a bench is met, lock and lock_typical from both signs of the 100 ps step (section 4.1.3). The parts not built yet are the noise budget, the stock flow of the logic and the planted flow fault. The loop bench's judged decisions do not alternate yet (loop_alternation), and the whole transistor run's held error moves by 1.04 ps between the 2 ps and 1 ps ceilings (loop_step_check). The transistor loop's up and down paths differ by 24 to 37 % (beta_up_corners). DR56 and DR58 are covered (doc/design_review.rst), and the review findings DR53, DR54, DR55 and DR57 are not built yet (model_share_phase, mismatch_bandwidth, loop_alternation, ci_cpu_margin). The benches and faults of CI took 237 minutes of CPU, over the 160 that keep it within 120 minutes on 2 cores (section 5), and the ring's runs at -40 °C and the model bench run over their budgets of 4 and 8 minutes (ring_cpu, model_cpu).

With every local net's wire load doubled, the divider's window at ff, -40 °C starts at 5.372 GHz, over 5.3 GHz, and at tt and ss, 125 °C its high edge loses more than half its margin (section 4.5). At the crossing of ff with R and C at 1.2 the ring tops out at 6.857 GHz, under 7.2 GHz (section 4.6). Every bench's circuit is a testbench file, but four of the files need pieces that their benches write at each run, and the conversion moved some closed-loop figures by more than 0.1 % through last-bit changes (section 5.1).

Two known limits of the blocks stand beside the list. The band DAC's unit sources leave saturation at ss with ``ctl`` at its top (-79 mV), which tilts D at ss by 5 % from band 9 to band 28 and makes the bias slope depend on R (doc/bias.rst, section 7). The steering source's up and down paths, driven by the PFD, remove 0.099 to 0.131 of the error a cycle at 5.6 and 7.2 GHz at every corner, as means over four phases of the ring, and agree within 8.7 % (doc/oscillator.rst, section 3.3). In the loop's transistor runs stepped from lock they remove 0.095 to 0.105 up and 0.137 to 0.151 down, because the PFD as the loop drives it is steeper below its zero than above (section 4.1.3).
