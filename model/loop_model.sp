watchlock phase-domain model of the loop
* ---------------------------------------------------------------------------
* loop_model.sp    phase-domain loop around the logic
* ---------------------------------------------------------------------------
* Run from a folder that holds model_params.sp (parameters, code tables,
* straps and the logic library's card), a copy of model/logic.sp and a
* .spiceinit that loads oscillator.osdi. benches/model.py writes all three.

.include model_params.sp
.include logic.sp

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

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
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

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Gear restarts at first order on every breakpoint, so a rate that changes
* only there is integrated exactly. The truncation tolerance is set loose
* because a hold that opens settles within femtoseconds, and at the default
* the step then took 50 to 100 points to recover in about one cycle in six.
* The bench sets it back to 7 for the jitter transfer (benches/model.py).
* interp writes one row a reference cycle as the run goes.
.options method=gear maxord=2 xtrtol=1000 interp
.tran {t_ref} {t_stop} {t_sample} {t_max} uic

.control
save v(eh) v(early) v(w_up) v(w_dn) v(freq) v(outside) v(band) v(fine) v(leg) v(lock) v(lost) v(cal_fail) v(search_fail) v(ph) v(temp) v(hold) v(osc_en)
run
set wr_singlescale
set wr_vecnames
wrdata model_edges.txt v(eh) v(early) v(w_up) v(w_dn) v(freq) v(outside) v(band) v(fine) v(leg) v(lock) v(lost) v(cal_fail) v(search_fail) v(ph) v(temp) v(hold) v(osc_en)
.endc

.end
