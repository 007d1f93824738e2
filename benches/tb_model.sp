* phase-domain loop around the logic
* ---------------------------------------------------------------------------
* tb_model.sp    phase-domain model of the loop at one corner
* ---------------------------------------------------------------------------

* The run folder holds oscillator.osdi and model_logic.so.
.include logic.sp

* ---------------------------------------------------------------------------
* Fitted parameters
* ---------------------------------------------------------------------------

* The defaults are the tt fit of benches/model_fit.py, with the detectors'
* figures in ps and the divider window and rates in GHz.
.param vdd             = 0.7
.param f_ref           = 0.4
.param overlap_ps      = 19.22
.param gain_zero       = 1.3125
.param excess_early_ps = 2.7400
.param excess_late_ps  = 2.7300
.param offset_ps       = 0.891
.param hysteresis_ps   = 0.656
.param share_up        = 0.10313
.param share_down      = 0.1105
.param ratio_above     = 3
.param low_cold        = 3.991
.param high_cold       = 12.271
.param low_hot         = 3.248
.param high_hot        = 10.704

* ring law, log f against log I_osc on an even grid, at -40 and 125 C
.param cold_x0         = 4.256773738
.param cold_dx         = 0.090899779
.param cold_y0         = 0.918811552
.param cold_y1         = 1.016633846
.param cold_y2         = 1.114456141
.param cold_y3         = 1.211575365
.param cold_y4         = 1.307991545
.param cold_y5         = 1.404407725
.param cold_y6         = 1.499506873
.param cold_y7         = 1.594605966
.param cold_y8         = 1.688990542
.param cold_y9         = 1.782660563
.param cold_y10        = 1.876330519
.param cold_y11        = 1.968161707
.param cold_y12        = 2.059992894
.param cold_y13        = 2.150271993
.param cold_y14        = 2.238999189
.param cold_y15        = 2.327726385
.param hot_x0          = 4.392721738
.param hot_dx          = 0.088761251
.param hot_y0          = 0.866987036
.param hot_y1          = 0.972211828
.param hot_y2          = 1.077436620
.param hot_y3          = 1.181133550
.param hot_y4          = 1.283302585
.param hot_y5          = 1.385471617
.param hot_y6          = 1.484573422
.param hot_y7          = 1.583675226
.param hot_y8          = 1.681167238
.param hot_y9          = 1.777049673
.param hot_y10         = 1.872931983
.param hot_y11         = 1.964656549
.param hot_y12         = 2.056381115
.param hot_y13         = 2.144817965
.param hot_y14         = 2.229967107
.param hot_y15         = 2.315116249

* fine span, band currents (uA) and free-running rates of div2 by leg code
.param span_cold       = 0.29764
.param band_cold0      = 72.765
.param band_cold1      = 77.2501
.param band_cold2      = 81.7285
.param band_cold3      = 86.1996
.param band_cold4      = 90.6642
.param band_cold5      = 95.1215
.param band_cold6      = 99.5721
.param band_cold7      = 104.016
.param band_cold8      = 108.453
.param band_cold9      = 112.882
.param band_cold10     = 117.305
.param band_cold11     = 121.721
.param band_cold12     = 126.13
.param band_cold13     = 130.532
.param band_cold14     = 134.927
.param band_cold15     = 139.315
.param band_cold16     = 143.696
.param band_cold17     = 148.07
.param band_cold18     = 152.437
.param band_cold19     = 156.796
.param band_cold20     = 161.148
.param band_cold21     = 165.493
.param band_cold22     = 169.831
.param band_cold23     = 174.161
.param band_cold24     = 178.484
.param band_cold25     = 182.799
.param band_cold26     = 187.106
.param band_cold27     = 191.406
.param band_cold28     = 195.698
.param band_cold29     = 199.982
.param band_cold30     = 204.258
.param band_cold31     = 208.526
.param free_cold0      = 2.6508
.param free_cold1      = 3.0101
.param free_cold2      = 3.3606
.param free_cold3      = 3.7014
.param free_cold4      = 4.0319
.param free_cold5      = 4.3511
.param free_cold6      = 4.6583
.param free_cold7      = 4.9527
.param free_cold8      = 5.2371
.param free_cold9      = 5.5141
.param free_cold10     = 5.7833
.param free_cold11     = 6.0439
.param free_cold12     = 6.2955
.param free_cold13     = 6.5373
.param free_cold14     = 6.7688
.param free_cold15     = 6.9894
.param span_hot        = 0.32865
.param band_hot0       = 83.3612
.param band_hot1       = 88.386
.param band_hot2       = 93.3961
.param band_hot3       = 98.3908
.param band_hot4       = 103.371
.param band_hot5       = 108.334
.param band_hot6       = 113.282
.param band_hot7       = 118.214
.param band_hot8       = 123.129
.param band_hot9       = 128.027
.param band_hot10      = 132.908
.param band_hot11      = 137.771
.param band_hot12      = 142.616
.param band_hot13      = 147.442
.param band_hot14      = 152.249
.param band_hot15      = 157.037
.param band_hot16      = 161.806
.param band_hot17      = 166.553
.param band_hot18      = 171.279
.param band_hot19      = 175.984
.param band_hot20      = 180.667
.param band_hot21      = 185.327
.param band_hot22      = 189.964
.param band_hot23      = 194.576
.param band_hot24      = 199.165
.param band_hot25      = 203.728
.param band_hot26      = 208.265
.param band_hot27      = 212.775
.param band_hot28      = 217.259
.param band_hot29      = 221.714
.param band_hot30      = 226.142
.param band_hot31      = 230.539
.param free_hot0       = 2.0787
.param free_hot1       = 2.3865
.param free_hot2       = 2.6875
.param free_hot3       = 2.9811
.param free_hot4       = 3.2668
.param free_hot5       = 3.5441
.param free_hot6       = 3.8124
.param free_hot7       = 4.0711
.param free_hot8       = 4.3222
.param free_hot9       = 4.5675
.param free_hot10      = 4.8066
.param free_hot11      = 5.0391
.param free_hot12      = 5.2646
.param free_hot13      = 5.4828
.param free_hot14      = 5.6931
.param free_hot15      = 5.8951

* bend of ln f at mid code from the line between the ends, at four
* temperatures between them, by band
.param bend_t1         = -10.0
.param bend_t2         = 25.0
.param bend_t3         = 60.0
.param bend_t4         = 95.0
.param bend1_0         = -0.0008416
.param bend1_1         = -0.0020325
.param bend1_2         = -0.0028995
.param bend1_3         = -0.0035819
.param bend1_4         = -0.0046839
.param bend1_5         = -0.0057292
.param bend1_6         = -0.0061075
.param bend1_7         = -0.0065062
.param bend1_8         = -0.0071943
.param bend1_9         = -0.0078480
.param bend1_10        = -0.0083248
.param bend1_11        = -0.0085805
.param bend1_12        = -0.0091397
.param bend1_13        = -0.0095715
.param bend1_14        = -0.0099343
.param bend1_15        = -0.0102913
.param bend1_16        = -0.0106401
.param bend1_17        = -0.0109924
.param bend1_18        = -0.0116868
.param bend1_19        = -0.0117913
.param bend1_20        = -0.0118956
.param bend1_21        = -0.0120060
.param bend1_22        = -0.0121176
.param bend1_23        = -0.0122326
.param bend1_24        = -0.0123757
.param bend1_25        = -0.0130216
.param bend1_26        = -0.0132607
.param bend1_27        = -0.0134959
.param bend1_28        = -0.0137365
.param bend1_29        = -0.0139242
.param bend1_30        = -0.0137537
.param bend1_31        = -0.0135758
.param bend2_0         = -0.0093002
.param bend2_1         = -0.0110145
.param bend2_2         = -0.0122972
.param bend2_3         = -0.0133677
.param bend2_4         = -0.0148856
.param bend2_5         = -0.0163054
.param bend2_6         = -0.0167991
.param bend2_7         = -0.0173952
.param bend2_8         = -0.0182867
.param bend2_9         = -0.0191364
.param bend2_10        = -0.0196998
.param bend2_11        = -0.0200492
.param bend2_12        = -0.0207115
.param bend2_13        = -0.0212075
.param bend2_14        = -0.0216402
.param bend2_15        = -0.0220572
.param bend2_16        = -0.0224646
.param bend2_17        = -0.0228780
.param bend2_18        = -0.0235319
.param bend2_19        = -0.0235927
.param bend2_20        = -0.0236541
.param bend2_21        = -0.0237210
.param bend2_22        = -0.0237883
.param bend2_23        = -0.0238533
.param bend2_24        = -0.0239633
.param bend2_25        = -0.0245321
.param bend2_26        = -0.0246860
.param bend2_27        = -0.0248410
.param bend2_28        = -0.0250002
.param bend2_29        = -0.0250508
.param bend2_30        = -0.0247166
.param bend2_31        = -0.0243819
.param bend3_0         = -0.0075897
.param bend3_1         = -0.0101279
.param bend3_2         = -0.0120842
.param bend3_3         = -0.0137656
.param bend3_4         = -0.0158983
.param bend3_5         = -0.0178696
.param bend3_6         = -0.0186517
.param bend3_7         = -0.0195987
.param bend3_8         = -0.0208534
.param bend3_9         = -0.0220545
.param bend3_10        = -0.0228536
.param bend3_11        = -0.0234226
.param bend3_12        = -0.0243324
.param bend3_13        = -0.0250019
.param bend3_14        = -0.0256117
.param bend3_15        = -0.0262056
.param bend3_16        = -0.0267777
.param bend3_17        = -0.0273644
.param bend3_18        = -0.0281128
.param bend3_19        = -0.0282628
.param bend3_20        = -0.0284129
.param bend3_21        = -0.0285591
.param bend3_22        = -0.0287041
.param bend3_23        = -0.0288483
.param bend3_24        = -0.0290598
.param bend3_25        = -0.0297128
.param bend3_26        = -0.0299444
.param bend3_27        = -0.0301798
.param bend3_28        = -0.0304150
.param bend3_29        = -0.0304923
.param bend3_30        = -0.0301539
.param bend3_31        = -0.0298235
.param bend4_0         = 0.0103236
.param bend4_1         = 0.0066192
.param bend4_2         = 0.0037101
.param bend4_3         = 0.0011595
.param bend4_4         = -0.0018651
.param bend4_5         = -0.0046289
.param bend4_6         = -0.0058923
.param bend4_7         = -0.0073843
.param bend4_8         = -0.0092206
.param bend4_9         = -0.0109457
.param bend4_10        = -0.0121418
.param bend4_11        = -0.0130970
.param bend4_12        = -0.0144312
.param bend4_13        = -0.0154905
.param bend4_14        = -0.0164807
.param bend4_15        = -0.0174406
.param bend4_16        = -0.0183559
.param bend4_17        = -0.0192949
.param bend4_18        = -0.0203250
.param bend4_19        = -0.0207539
.param bend4_20        = -0.0211680
.param bend4_21        = -0.0215805
.param bend4_22        = -0.0219824
.param bend4_23        = -0.0223765
.param bend4_24        = -0.0228717
.param bend4_25        = -0.0238100
.param bend4_26        = -0.0243297
.param bend4_27        = -0.0248424
.param bend4_28        = -0.0253621
.param bend4_29        = -0.0256609
.param bend4_30        = -0.0255232
.param bend4_31        = -0.0253994

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

* The defaults are the N = 18 ramp from -40 to 125 C in 100 us, preset on
* band 22 with the ring law scaled onto 7.2 GHz.
.param t_ref           = 2.500000e-09
.param t_ref_ps        = 2500.0
.param edge            = 1.000e-11
.param edge_ps         = 10.000
.param start           = 2.875000e-08
.param pulse_max_ps    = 2000.0
.param t_stop          = 1.010013750e-04
.param t_sample        = 1.250000e-09
.param t_max           = 8.333333e-10
.param clock_lead      = 2.5
.param law_scale       = 0.975602003
.param ratio           = 18
.param duty            = 0.4422

* temperature, held at temp_start or ramped from ramp_start to ramp_stop
.param temp_ramp       = 1
.param temp_start      = -40.0
.param temp_stop       = 125.0
.param ramp_start      = 5.000000e-07
.param ramp_stop       = 1.005000e-04

* straps as the logic writes them after reset: CTRL, LOCK_CFG and the preset
* leg, band, fine and fraction (its upper 8 bits)
.param strap_ctrl      = 85
.param strap_cfg       = 216
.param strap_leg       = 5
.param strap_band      = 22
.param strap_fine      = 282
.param strap_frac      = 48

* A preset run holds the logic's band, leg, ratio, enable and hold outputs
* at the preset (hold_codes = 1), and a cold start stops on LOCK, CAL_FAIL
* or SEARCH_FAIL (stop_on_status = 1). A run that stops keeps every time
* point (interpolate = 0). truncation is the truncation tolerance, 7 for
* the jitter transfer.
.param hold_codes      = 1
.param preset_band     = 22
.param preset_leg      = 5
.param stop_on_status  = 0
.param interpolate     = 1
.param truncation      = 1000
.csparam hold_codes     = {hold_codes}
.csparam stop_on_status = {stop_on_status}
.csparam interpolate    = {interpolate}
.csparam truncation     = {truncation}

* ---------------------------------------------------------------------------
* Temperature and the reference's lateness
* ---------------------------------------------------------------------------
.if (temp_ramp == 1)
Vtemp temp 0 pwl(0 {temp_start} {ramp_start} {temp_start} {ramp_stop} {temp_stop})
.else
Vtemp temp 0 {temp_start}
.endif

* The lateness (ps) on dref is a level or a pwl of one value a cycle, which
* the bench writes into reference.spice.
.include reference.spice

* ---------------------------------------------------------------------------
* Supplies, reset and reference clock
* ---------------------------------------------------------------------------
Vdd  vdd   0 {vdd}
Vss  vss   0 0
Vrst rst_n 0 pwl(0 0 {1.6*t_ref} 0 {1.6*t_ref + edge} {vdd})

* The logic's clock is a sine with no breakpoints. It rises through vdd/2
* clock_lead edge times before k T_ref, so that the codes move inside the
* group of breakpoints around the edge. The reference's own lateness is the
* node dref, read by the detectors at k T_ref.
Vref ref_clk 0 sin({vdd/2} {vdd/2} {1/t_ref} 0 0 {360*clock_lead*edge/t_ref})

* ---------------------------------------------------------------------------
* Cycle timing
* ---------------------------------------------------------------------------
* All breakpoints of a cycle sit in one group around the edge, at -2, -1, 0
* and +1 edge times. tau is the time since the last pulse started (ps). acc
* takes over the phase of the finished pulse from its master in the two edge
* times before k T_ref, while tau falls to zero. In the edge time after it
* the detectors track and then hold the error, and the next pulse starts.
* The master and the prior decision track over the rest of the cycle. No two
* gates that feed each other are open at once. The oscillator drives the
* gates move, smp and body from tau and near, and holds master, acc and the
* detectors' eh, ph and prev.
Vtau  tau  0 pulse(0 {t_ref_ps - 3*edge_ps} {edge} {t_ref - 3*edge} {edge} {edge} {t_ref})
Vnear near 0 pulse(0 1 {t_ref - 2*edge} {edge} {edge} {edge} {t_ref})
Vready ready 0 pwl(0 0 {start} 0 {start + edge} 1)

* ---------------------------------------------------------------------------
* Oscillator, dividers, detectors and holds
* ---------------------------------------------------------------------------
* The oscillator decodes the logic's code bits into band, fine and leg and
* reads its current and free-running tables from the model card. It computes
* the wrapped time error err (ps, positive = divided clock late), the PFD's
* pulse widths from the held error eh and the BBPD's decision early from eh
* and the previous decision prev. The holds are in the same instance because
* ngspice loads each OSDI device type inside an OpenMP region of its own, and
* a second type cost about a seventh of a ramp's CPU time.
Nosc phi div_clk freq outside sum err w_up w_dn early move smp body
+    band fine leg master acc eh ph prev
+    band0 band1 band2 band3 band4
+    fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+    leg0 leg1 leg2 leg3
+    temp osc_en hold m7 m9 prop_en ready tau near dref osc

.model osc watchlock_osc vdd={vdd} f_ref={f_ref} law_scale={law_scale}
+ share_up={share_up} share_down={share_down} ratio_above={ratio_above}
+ low_cold={low_cold} high_cold={high_cold} low_hot={low_hot} high_hot={high_hot}
+ t_ref_ps={t_ref_ps} overlap_ps={overlap_ps} gain_zero={gain_zero} pulse_max_ps={pulse_max_ps}
+ excess_early_ps={excess_early_ps} excess_late_ps={excess_late_ps}
+ offset_ps={offset_ps} hysteresis_ps={hysteresis_ps} duty={duty}
+ cold_x0={cold_x0} cold_dx={cold_dx}
+ cold_y0={cold_y0} cold_y1={cold_y1} cold_y2={cold_y2} cold_y3={cold_y3}
+ cold_y4={cold_y4} cold_y5={cold_y5} cold_y6={cold_y6} cold_y7={cold_y7}
+ cold_y8={cold_y8} cold_y9={cold_y9} cold_y10={cold_y10} cold_y11={cold_y11}
+ cold_y12={cold_y12} cold_y13={cold_y13} cold_y14={cold_y14} cold_y15={cold_y15}
+ hot_x0={hot_x0} hot_dx={hot_dx}
+ hot_y0={hot_y0} hot_y1={hot_y1} hot_y2={hot_y2} hot_y3={hot_y3}
+ hot_y4={hot_y4} hot_y5={hot_y5} hot_y6={hot_y6} hot_y7={hot_y7}
+ hot_y8={hot_y8} hot_y9={hot_y9} hot_y10={hot_y10} hot_y11={hot_y11}
+ hot_y12={hot_y12} hot_y13={hot_y13} hot_y14={hot_y14} hot_y15={hot_y15}
+ span_cold={span_cold}
+ band_cold0={band_cold0} band_cold1={band_cold1} band_cold2={band_cold2} band_cold3={band_cold3} band_cold4={band_cold4} band_cold5={band_cold5} band_cold6={band_cold6} band_cold7={band_cold7}
+ band_cold8={band_cold8} band_cold9={band_cold9} band_cold10={band_cold10} band_cold11={band_cold11} band_cold12={band_cold12} band_cold13={band_cold13} band_cold14={band_cold14} band_cold15={band_cold15}
+ band_cold16={band_cold16} band_cold17={band_cold17} band_cold18={band_cold18} band_cold19={band_cold19} band_cold20={band_cold20} band_cold21={band_cold21} band_cold22={band_cold22} band_cold23={band_cold23}
+ band_cold24={band_cold24} band_cold25={band_cold25} band_cold26={band_cold26} band_cold27={band_cold27} band_cold28={band_cold28} band_cold29={band_cold29} band_cold30={band_cold30} band_cold31={band_cold31}
+ free_cold0={free_cold0} free_cold1={free_cold1} free_cold2={free_cold2} free_cold3={free_cold3} free_cold4={free_cold4} free_cold5={free_cold5} free_cold6={free_cold6} free_cold7={free_cold7}
+ free_cold8={free_cold8} free_cold9={free_cold9} free_cold10={free_cold10} free_cold11={free_cold11} free_cold12={free_cold12} free_cold13={free_cold13} free_cold14={free_cold14} free_cold15={free_cold15}
+ span_hot={span_hot}
+ band_hot0={band_hot0} band_hot1={band_hot1} band_hot2={band_hot2} band_hot3={band_hot3} band_hot4={band_hot4} band_hot5={band_hot5} band_hot6={band_hot6} band_hot7={band_hot7}
+ band_hot8={band_hot8} band_hot9={band_hot9} band_hot10={band_hot10} band_hot11={band_hot11} band_hot12={band_hot12} band_hot13={band_hot13} band_hot14={band_hot14} band_hot15={band_hot15}
+ band_hot16={band_hot16} band_hot17={band_hot17} band_hot18={band_hot18} band_hot19={band_hot19} band_hot20={band_hot20} band_hot21={band_hot21} band_hot22={band_hot22} band_hot23={band_hot23}
+ band_hot24={band_hot24} band_hot25={band_hot25} band_hot26={band_hot26} band_hot27={band_hot27} band_hot28={band_hot28} band_hot29={band_hot29} band_hot30={band_hot30} band_hot31={band_hot31}
+ free_hot0={free_hot0} free_hot1={free_hot1} free_hot2={free_hot2} free_hot3={free_hot3} free_hot4={free_hot4} free_hot5={free_hot5} free_hot6={free_hot6} free_hot7={free_hot7}
+ free_hot8={free_hot8} free_hot9={free_hot9} free_hot10={free_hot10} free_hot11={free_hot11} free_hot12={free_hot12} free_hot13={free_hot13} free_hot14={free_hot14} free_hot15={free_hot15}
+ bend_t1={bend_t1} bend_t2={bend_t2} bend_t3={bend_t3} bend_t4={bend_t4}
+ bend1_0={bend1_0} bend1_1={bend1_1} bend1_2={bend1_2} bend1_3={bend1_3} bend1_4={bend1_4} bend1_5={bend1_5} bend1_6={bend1_6} bend1_7={bend1_7}
+ bend1_8={bend1_8} bend1_9={bend1_9} bend1_10={bend1_10} bend1_11={bend1_11} bend1_12={bend1_12} bend1_13={bend1_13} bend1_14={bend1_14} bend1_15={bend1_15}
+ bend1_16={bend1_16} bend1_17={bend1_17} bend1_18={bend1_18} bend1_19={bend1_19} bend1_20={bend1_20} bend1_21={bend1_21} bend1_22={bend1_22} bend1_23={bend1_23}
+ bend1_24={bend1_24} bend1_25={bend1_25} bend1_26={bend1_26} bend1_27={bend1_27} bend1_28={bend1_28} bend1_29={bend1_29} bend1_30={bend1_30} bend1_31={bend1_31}
+ bend2_0={bend2_0} bend2_1={bend2_1} bend2_2={bend2_2} bend2_3={bend2_3} bend2_4={bend2_4} bend2_5={bend2_5} bend2_6={bend2_6} bend2_7={bend2_7}
+ bend2_8={bend2_8} bend2_9={bend2_9} bend2_10={bend2_10} bend2_11={bend2_11} bend2_12={bend2_12} bend2_13={bend2_13} bend2_14={bend2_14} bend2_15={bend2_15}
+ bend2_16={bend2_16} bend2_17={bend2_17} bend2_18={bend2_18} bend2_19={bend2_19} bend2_20={bend2_20} bend2_21={bend2_21} bend2_22={bend2_22} bend2_23={bend2_23}
+ bend2_24={bend2_24} bend2_25={bend2_25} bend2_26={bend2_26} bend2_27={bend2_27} bend2_28={bend2_28} bend2_29={bend2_29} bend2_30={bend2_30} bend2_31={bend2_31}
+ bend3_0={bend3_0} bend3_1={bend3_1} bend3_2={bend3_2} bend3_3={bend3_3} bend3_4={bend3_4} bend3_5={bend3_5} bend3_6={bend3_6} bend3_7={bend3_7}
+ bend3_8={bend3_8} bend3_9={bend3_9} bend3_10={bend3_10} bend3_11={bend3_11} bend3_12={bend3_12} bend3_13={bend3_13} bend3_14={bend3_14} bend3_15={bend3_15}
+ bend3_16={bend3_16} bend3_17={bend3_17} bend3_18={bend3_18} bend3_19={bend3_19} bend3_20={bend3_20} bend3_21={bend3_21} bend3_22={bend3_22} bend3_23={bend3_23}
+ bend3_24={bend3_24} bend3_25={bend3_25} bend3_26={bend3_26} bend3_27={bend3_27} bend3_28={bend3_28} bend3_29={bend3_29} bend3_30={bend3_30} bend3_31={bend3_31}
+ bend4_0={bend4_0} bend4_1={bend4_1} bend4_2={bend4_2} bend4_3={bend4_3} bend4_4={bend4_4} bend4_5={bend4_5} bend4_6={bend4_6} bend4_7={bend4_7}
+ bend4_8={bend4_8} bend4_9={bend4_9} bend4_10={bend4_10} bend4_11={bend4_11} bend4_12={bend4_12} bend4_13={bend4_13} bend4_14={bend4_14} bend4_15={bend4_15}
+ bend4_16={bend4_16} bend4_17={bend4_17} bend4_18={bend4_18} bend4_19={bend4_19} bend4_20={bend4_20} bend4_21={bend4_21} bend4_22={bend4_22} bend4_23={bend4_23}
+ bend4_24={bend4_24} bend4_25={bend4_25} bend4_26={bend4_26} bend4_27={bend4_27} bend4_28={bend4_28} bend4_29={bend4_29} bend4_30={bend4_30} bend4_31={bend4_31}

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
.model straps_logic d_cosim simulation="./model_logic.so"
+ delay=1p

* The straps are digital nodes tied high or low, since a bridge a strap
* would be evaluated at every time point.
.subckt strap bit params: level=0
.if (level == 1)
Ahigh bit strap_high
.else
Alow  bit strap_low
.endif
.ends strap
.model strap_high d_pullup
.model strap_low d_pulldown

Xs_ctrl0  s_ctrl0  strap level={floor(strap_ctrl/1) % 2}
Xs_ctrl1  s_ctrl1  strap level={floor(strap_ctrl/2) % 2}
Xs_ctrl2  s_ctrl2  strap level={floor(strap_ctrl/4) % 2}
Xs_ctrl3  s_ctrl3  strap level={floor(strap_ctrl/8) % 2}
Xs_ctrl4  s_ctrl4  strap level={floor(strap_ctrl/16) % 2}
Xs_ctrl5  s_ctrl5  strap level={floor(strap_ctrl/32) % 2}
Xs_ctrl6  s_ctrl6  strap level={floor(strap_ctrl/64) % 2}
Xs_ctrl7  s_ctrl7  strap level={floor(strap_ctrl/128) % 2}
Xs_cfg0   s_cfg0   strap level={floor(strap_cfg/1) % 2}
Xs_cfg1   s_cfg1   strap level={floor(strap_cfg/2) % 2}
Xs_cfg2   s_cfg2   strap level={floor(strap_cfg/4) % 2}
Xs_cfg3   s_cfg3   strap level={floor(strap_cfg/8) % 2}
Xs_cfg4   s_cfg4   strap level={floor(strap_cfg/16) % 2}
Xs_cfg5   s_cfg5   strap level={floor(strap_cfg/32) % 2}
Xs_cfg6   s_cfg6   strap level={floor(strap_cfg/64) % 2}
Xs_cfg7   s_cfg7   strap level={floor(strap_cfg/128) % 2}
Xs_leg0   s_leg0   strap level={floor(strap_leg/1) % 2}
Xs_leg1   s_leg1   strap level={floor(strap_leg/2) % 2}
Xs_leg2   s_leg2   strap level={floor(strap_leg/4) % 2}
Xs_leg3   s_leg3   strap level={floor(strap_leg/8) % 2}
Xs_band0  s_band0  strap level={floor(strap_band/1) % 2}
Xs_band1  s_band1  strap level={floor(strap_band/2) % 2}
Xs_band2  s_band2  strap level={floor(strap_band/4) % 2}
Xs_band3  s_band3  strap level={floor(strap_band/8) % 2}
Xs_band4  s_band4  strap level={floor(strap_band/16) % 2}
Xs_fine0  s_fine0  strap level={floor(strap_fine/1) % 2}
Xs_fine1  s_fine1  strap level={floor(strap_fine/2) % 2}
Xs_fine2  s_fine2  strap level={floor(strap_fine/4) % 2}
Xs_fine3  s_fine3  strap level={floor(strap_fine/8) % 2}
Xs_fine4  s_fine4  strap level={floor(strap_fine/16) % 2}
Xs_fine5  s_fine5  strap level={floor(strap_fine/32) % 2}
Xs_fine6  s_fine6  strap level={floor(strap_fine/64) % 2}
Xs_fine7  s_fine7  strap level={floor(strap_fine/128) % 2}
Xs_fine8  s_fine8  strap level={floor(strap_fine/256) % 2}
Xs_frac0  s_frac0  strap level={floor(strap_frac/1) % 2}
Xs_frac1  s_frac1  strap level={floor(strap_frac/2) % 2}
Xs_frac2  s_frac2  strap level={floor(strap_frac/4) % 2}
Xs_frac3  s_frac3  strap level={floor(strap_frac/8) % 2}
Xs_frac4  s_frac4  strap level={floor(strap_frac/16) % 2}
Xs_frac5  s_frac5  strap level={floor(strap_frac/32) % 2}
Xs_frac6  s_frac6  strap level={floor(strap_frac/64) % 2}
Xs_frac7  s_frac7  strap level={floor(strap_frac/128) % 2}

Xlogic vdd vss ref_clk rst_n div_clk early
+ s_ctrl7 s_ctrl6 s_ctrl5 s_ctrl4 s_ctrl3 s_ctrl2 s_ctrl1 s_ctrl0
+ s_cfg7 s_cfg6 s_cfg5 s_cfg4 s_cfg3 s_cfg2 s_cfg1 s_cfg0
+ s_leg3 s_leg2 s_leg1 s_leg0 s_band4 s_band3 s_band2 s_band1
+ s_band0 s_fine8 s_fine7 s_fine6 s_fine5 s_fine4 s_fine3 s_fine2
+ s_fine1 s_fine0 s_frac7 s_frac6 s_frac5 s_frac4 s_frac3 s_frac2
+ s_frac1 s_frac0
+ band4 band3 band2 band1 band0 fine8 fine7 fine6
+ fine5 fine4 fine3 fine2 fine1 fine0 leg3 leg2
+ leg1 leg0 m7 m9 osc_en hold prop_en lock
+ lost cal_fail search_fail logic_straps
+ held={hold_codes} flags={stop_on_status} band={preset_band} leg={preset_leg} ratio={ratio}

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Gear restarts at first order on every breakpoint, so a rate that changes
* only there is integrated exactly. The truncation tolerance is set loose
* because a hold that opens settles within femtoseconds, and at the default
* the step then took 50 to 100 points to recover in about one cycle in six.
* interp writes one row a reference cycle as the run goes. Both are set in
* the control block from truncation and interpolate, since .options lines
* take no parameters and an .if does not hold them back.
.options method=gear maxord=2
.tran {t_ref} {t_stop} {t_sample} {t_max} uic

.control
pre_osdi oscillator.osdi
option xtrtol=$&truncation
if $&interpolate
  option interp
end
save v(eh) v(early) v(w_up) v(w_dn) v(freq) v(outside) v(band) v(fine) v(leg) v(lock) v(lost) v(cal_fail) v(search_fail) v(ph) v(temp) v(hold) v(osc_en)

* Control lines take no braces, and the bench's stop level has always been
* 0.5 V.
if $&stop_on_status
  stop when v(lock) > 0.5
  stop when v(cal_fail) > 0.5
  stop when v(search_fail) > 0.5
end
run

* held outputs as the logic drives them, for the bench to compare
if $&hold_codes
  eprint xlogic.d_band0 xlogic.d_band1 xlogic.d_band2 xlogic.d_band3 xlogic.d_band4 xlogic.d_leg0 xlogic.d_leg1 xlogic.d_leg2 xlogic.d_leg3 xlogic.d_m7 xlogic.d_m9 xlogic.d_osc_en xlogic.d_hold > held_outputs.txt
end

* The time of a stop is the last time point, and linearize fills the cycles
* after it with zeros.
if $&stop_on_status
  let stopped = time[length(time) - 1]
  print stopped
  linearize
end
set wr_singlescale
set wr_vecnames
wrdata model_edges.txt v(eh) v(early) v(w_up) v(w_dn) v(freq) v(outside) v(band) v(fine) v(leg) v(lock) v(lost) v(cal_fail) v(search_fail) v(ph) v(temp) v(hold) v(osc_en)
.endc

.end
