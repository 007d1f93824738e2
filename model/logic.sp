* ---------------------------------------------------------------------------
* logic.sp    watchlock logic through d_cosim and Icarus
* ---------------------------------------------------------------------------
* The model card logic_vvp is written by model/build_logic.py beside the
* compiled logic and must be included by the deck. With high=0 low={vdd}
* the outputs are active-low, for a kit inverter at each analog input.

.subckt logic_cosim vdd vss ref_clk rst_n div_clk early
+ band0 band1 band2 band3 band4
+ bin0 bin1 bin2 bin3 bin4
+ unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+ unit8 unit9 unit10 unit11 unit12 unit13 unit14
+ leg0 leg1 leg2 leg3 m7 m9 osc_en hold prop_en
+ params: high={vdd} low=0

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
Ain [ref_clk rst_n div_clk early por] [d_ref_clk d_rst_ext d_div_clk d_early d_por] logic_in

* power-on reset
* Icarus misses edges at time zero, so rst_n is raised at 3 ps and pulsed low
* from 5.5 to 8.5 ps. The reset values reach the outputs about 35 ps in.
Vpor por vss pwl(0 0 2p 0 3p {vdd} 5p {vdd} 6p 0 8p 0 9p {vdd})
Areset [d_rst_ext d_por] d_rst_n logic_and

* register port idle
Aidle [vss vss vss vss vss vss vss vss vss vss vss vss]
+ [d_addr2 d_addr1 d_addr0 d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3
+  d_wdata2 d_wdata1 d_wdata0 d_we] logic_in

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
* Vectors go MSB first, inputs and then outputs in the module's port order.
Alogic [d_ref_clk d_rst_n d_div_clk d_early
+       d_addr2 d_addr1 d_addr0
+       d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_we]
+      [d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0
+       d_band4 d_band3 d_band2 d_band1 d_band0
+       d_bin4 d_bin3 d_bin2 d_bin1 d_bin0
+       d_unit14 d_unit13 d_unit12 d_unit11 d_unit10 d_unit9 d_unit8
+       d_unit7 d_unit6 d_unit5 d_unit4 d_unit3 d_unit2 d_unit1 d_unit0
+       d_leg3 d_leg2 d_leg1 d_leg0
+       d_m7 d_m9 d_osc_en d_hold d_prop_en d_lock d_lost d_cal_fail d_search_fail] logic_vvp

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
Aout [d_band0 d_band1 d_band2 d_band3 d_band4
+     d_bin0 d_bin1 d_bin2 d_bin3 d_bin4
+     d_unit0 d_unit1 d_unit2 d_unit3 d_unit4 d_unit5 d_unit6 d_unit7
+     d_unit8 d_unit9 d_unit10 d_unit11 d_unit12 d_unit13 d_unit14
+     d_leg0 d_leg1 d_leg2 d_leg3 d_m7 d_m9 d_osc_en d_hold d_prop_en]
+    [band0 band1 band2 band3 band4
+     bin0 bin1 bin2 bin3 bin4
+     unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+     unit8 unit9 unit10 unit11 unit12 unit13 unit14
+     leg0 leg1 leg2 leg3 m7 m9 osc_en hold prop_en] logic_out

* Bridge delays default to 1 ns, so both are set here.
.model logic_and d_and rise_delay=1p fall_delay=1p
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low={low} out_high={high} out_undef={vdd/2}
+                           input_load=1f t_rise=15p t_fall=15p

.ends logic_cosim

* ---------------------------------------------------------------------------
* The same logic compiled by Verilator, with strap inputs
* ---------------------------------------------------------------------------
* The library is built by vlnggen from model/model_logic.sv, which writes the
* straps into the registers after reset, and its card straps_logic comes
* from the deck. The straps are digital nodes, tied by d_pullup and
* d_pulldown in the deck, because a bridge a strap would be evaluated at
* every time point. Strap buses go MSB first: CTRL, LOCK_CFG, leg, band,
* fine and the fraction's upper 8 bits. Outputs are active-high, the fine code
* in binary, and rst_n is driven by the deck.

.subckt logic_straps vdd vss ref_clk rst_n div_clk early
+ s_ctrl7 s_ctrl6 s_ctrl5 s_ctrl4 s_ctrl3 s_ctrl2 s_ctrl1 s_ctrl0
+ s_cfg7 s_cfg6 s_cfg5 s_cfg4 s_cfg3 s_cfg2 s_cfg1 s_cfg0
+ s_leg3 s_leg2 s_leg1 s_leg0 s_band4 s_band3 s_band2 s_band1
+ s_band0 s_fine8 s_fine7 s_fine6 s_fine5 s_fine4 s_fine3 s_fine2
+ s_fine1 s_fine0 s_frac7 s_frac6 s_frac5 s_frac4 s_frac3 s_frac2
+ s_frac1 s_frac0
+ band4 band3 band2 band1 band0 fine8 fine7 fine6
+ fine5 fine4 fine3 fine2 fine1 fine0 leg3 leg2
+ leg1 leg0 m7 m9 osc_en hold prop_en lock
+ lost cal_fail search_fail
+ params: held=0 flags=1 band=0 leg=0 ratio=16

Ain_ref_clk [ref_clk] [d_ref_clk] straps_in
Ain_rst_n   [rst_n] [d_rst_n] straps_in
Ain_div_clk [div_clk] [d_div_clk] straps_in
Ain_early   [early] [d_early] straps_in

Alogic [d_ref_clk d_rst_n d_div_clk d_early
+ s_ctrl7 s_ctrl6 s_ctrl5 s_ctrl4 s_ctrl3 s_ctrl2 s_ctrl1 s_ctrl0
+ s_cfg7 s_cfg6 s_cfg5 s_cfg4 s_cfg3 s_cfg2 s_cfg1 s_cfg0
+ s_leg3 s_leg2 s_leg1 s_leg0 s_band4 s_band3 s_band2 s_band1
+ s_band0 s_fine8 s_fine7 s_fine6 s_fine5 s_fine4 s_fine3 s_fine2
+ s_fine1 s_fine0 s_frac7 s_frac6 s_frac5 s_frac4 s_frac3 s_frac2
+ s_frac1 s_frac0 ]
+ [
+ d_band4 d_band3 d_band2 d_band1 d_band0 d_fine8 d_fine7 d_fine6
+ d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_leg3 d_leg2
+ d_leg1 d_leg0 d_m7 d_m9 d_osc_en d_hold d_prop_en d_lock
+ d_lost d_cal_fail d_search_fail ] straps_logic

* One bridge a bit, which ran a ramp about 7 % faster than one wide bridge.
* Each bridge is also evaluated at every time point and costs a few percent
* of a run, so a preset run (held = 1) drives the band, leg, ratio, enable
* and hold outputs from sources at their preset levels, and the bench
* compares them with the logic's own. The status flags are held low unless
* the run stops on them (flags = 1).
.if (held == 1)
Vheld_band4       band4 vss {vdd*(floor(band/16) % 2)}
Vheld_band3       band3 vss {vdd*(floor(band/8) % 2)}
Vheld_band2       band2 vss {vdd*(floor(band/4) % 2)}
Vheld_band1       band1 vss {vdd*(floor(band/2) % 2)}
Vheld_band0       band0 vss {vdd*(floor(band/1) % 2)}
.else
Aout_band4       [d_band4] [band4] straps_out
Aout_band3       [d_band3] [band3] straps_out
Aout_band2       [d_band2] [band2] straps_out
Aout_band1       [d_band1] [band1] straps_out
Aout_band0       [d_band0] [band0] straps_out
.endif
Aout_fine8       [d_fine8] [fine8] straps_out
Aout_fine7       [d_fine7] [fine7] straps_out
Aout_fine6       [d_fine6] [fine6] straps_out
Aout_fine5       [d_fine5] [fine5] straps_out
Aout_fine4       [d_fine4] [fine4] straps_out
Aout_fine3       [d_fine3] [fine3] straps_out
Aout_fine2       [d_fine2] [fine2] straps_out
Aout_fine1       [d_fine1] [fine1] straps_out
Aout_fine0       [d_fine0] [fine0] straps_out
.if (held == 1)
Vheld_leg3        leg3 vss {vdd*(floor(leg/8) % 2)}
Vheld_leg2        leg2 vss {vdd*(floor(leg/4) % 2)}
Vheld_leg1        leg1 vss {vdd*(floor(leg/2) % 2)}
Vheld_leg0        leg0 vss {vdd*(floor(leg/1) % 2)}
Vheld_m7          m7 vss {vdd*(ratio == 14)}
Vheld_m9          m9 vss {vdd*(ratio == 18)}
Vheld_osc_en      osc_en vss {vdd}
Vheld_hold        hold vss 0
.else
Aout_leg3        [d_leg3] [leg3] straps_out
Aout_leg2        [d_leg2] [leg2] straps_out
Aout_leg1        [d_leg1] [leg1] straps_out
Aout_leg0        [d_leg0] [leg0] straps_out
Aout_m7          [d_m7] [m7] straps_out
Aout_m9          [d_m9] [m9] straps_out
Aout_osc_en      [d_osc_en] [osc_en] straps_out
Aout_hold        [d_hold] [hold] straps_out
.endif
Aout_prop_en     [d_prop_en] [prop_en] straps_out
.if (flags == 0)
Vheld_lock        lock vss 0
Vheld_lost        lost vss 0
Vheld_cal_fail    cal_fail vss 0
Vheld_search_fail search_fail vss 0
.else
Aout_lock        [d_lock] [lock] straps_out
Aout_lost        [d_lost] [lost] straps_out
Aout_cal_fail    [d_cal_fail] [cal_fail] straps_out
Aout_search_fail [d_search_fail] [search_fail] straps_out
.endif

* Bridge delays default to 1 ns, so both are set here.
.model straps_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model straps_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                            input_load=1f t_rise=2p t_fall=2p

.ends logic_straps
