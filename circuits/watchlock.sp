* ---------------------------------------------------------------------------
* watchlock.sp    top level connecting the loop's blocks
* ---------------------------------------------------------------------------

* Logic outputs arrive active-low on the *_n nets and reach each block
* through a kit inverter, so block inputs see real edges. Decks include the
* kit cells.

.subckt watchlock vdd vss ref div_clk early clk_out band0_n band1_n band2_n band3_n
+ band4_n bin0_n bin1_n bin2_n bin3_n bin4_n unit0_n unit1_n unit2_n unit3_n unit4_n
+ unit5_n unit6_n unit7_n unit8_n unit9_n unit10_n unit11_n unit12_n unit13_n unit14_n
+ leg0_n leg1_n leg2_n leg3_n m7_n m9_n osc_en_n hold_n prop_en_n

* ---------------------------------------------------------------------------
* Code inverters
* ---------------------------------------------------------------------------

Xinv_band0    vss vdd band0_n    band0    INVx1_ASAP7_75t_R
Xinv_band1    vss vdd band1_n    band1    INVx1_ASAP7_75t_R
Xinv_band2    vss vdd band2_n    band2    INVx1_ASAP7_75t_R
Xinv_band3    vss vdd band3_n    band3    INVx1_ASAP7_75t_R
Xinv_band4    vss vdd band4_n    band4    INVx1_ASAP7_75t_R
Xinv_bin0     vss vdd bin0_n     bin0     INVx1_ASAP7_75t_R
Xinv_bin1     vss vdd bin1_n     bin1     INVx1_ASAP7_75t_R
Xinv_bin2     vss vdd bin2_n     bin2     INVx1_ASAP7_75t_R
Xinv_bin3     vss vdd bin3_n     bin3     INVx1_ASAP7_75t_R
Xinv_bin4     vss vdd bin4_n     bin4     INVx1_ASAP7_75t_R
Xinv_unit0    vss vdd unit0_n    unit0    INVx1_ASAP7_75t_R
Xinv_unit1    vss vdd unit1_n    unit1    INVx1_ASAP7_75t_R
Xinv_unit2    vss vdd unit2_n    unit2    INVx1_ASAP7_75t_R
Xinv_unit3    vss vdd unit3_n    unit3    INVx1_ASAP7_75t_R
Xinv_unit4    vss vdd unit4_n    unit4    INVx1_ASAP7_75t_R
Xinv_unit5    vss vdd unit5_n    unit5    INVx1_ASAP7_75t_R
Xinv_unit6    vss vdd unit6_n    unit6    INVx1_ASAP7_75t_R
Xinv_unit7    vss vdd unit7_n    unit7    INVx1_ASAP7_75t_R
Xinv_unit8    vss vdd unit8_n    unit8    INVx1_ASAP7_75t_R
Xinv_unit9    vss vdd unit9_n    unit9    INVx1_ASAP7_75t_R
Xinv_unit10   vss vdd unit10_n   unit10   INVx1_ASAP7_75t_R
Xinv_unit11   vss vdd unit11_n   unit11   INVx1_ASAP7_75t_R
Xinv_unit12   vss vdd unit12_n   unit12   INVx1_ASAP7_75t_R
Xinv_unit13   vss vdd unit13_n   unit13   INVx1_ASAP7_75t_R
Xinv_unit14   vss vdd unit14_n   unit14   INVx1_ASAP7_75t_R
Xinv_leg0     vss vdd leg0_n     leg0     INVx1_ASAP7_75t_R
Xinv_leg1     vss vdd leg1_n     leg1     INVx1_ASAP7_75t_R
Xinv_leg2     vss vdd leg2_n     leg2     INVx1_ASAP7_75t_R
Xinv_leg3     vss vdd leg3_n     leg3     INVx1_ASAP7_75t_R
Xinv_m7       vss vdd m7_n       m7       INVx1_ASAP7_75t_R
Xinv_m9       vss vdd m9_n       m9       INVx1_ASAP7_75t_R
Xinv_osc_en   vss vdd osc_en_n   osc_en   INVx1_ASAP7_75t_R
Xinv_hold     vss vdd hold_n     hold     INVx1_ASAP7_75t_R
Xinv_prop_en  vss vdd prop_en_n  prop_en  INVx1_ASAP7_75t_R

* ---------------------------------------------------------------------------
* Oscillator and its tuning
* ---------------------------------------------------------------------------

Xbias      vdd vss nbias pbias bias
Xband      vdd vss pbias band0 band1 band2 band3 band4 ctl bandref band_dac
Xfine      vdd vss bandref bin0 bin1 bin2 bin3 bin4 unit0 unit1 unit2 unit3 unit4 unit5
+          unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14 ctl fine_dac
Xsteer     vdd vss ctl ctlp prop_en up upb dn dnb steer
Xring      vdd vss ctl ctlp osc_en clk ring
Xoutbuf    vdd vss clk clk_out outbuf

* ---------------------------------------------------------------------------
* Feedback divider and detectors
* ---------------------------------------------------------------------------

Xdiv2      vdd vss clk hold leg0 leg1 leg2 leg3 half div2
Xdiv789    vdd vss half m7 m9 div_clk div789
Xpfd       vdd vss ref div_clk prop_en up upb dn dnb pfd
Xbbpd      vdd vss ref div_clk early bbpd

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw_ref      ref      vss {0.15f*wscale}
Cw_div_clk  div_clk  vss {0.15f*wscale}
Cw_early    early    vss {0.15f*wscale}
Cw_nbias    nbias    vss {0.15f*wscale}
Cw_pbias    pbias    vss {0.15f*wscale}
Cw_bandref  bandref  vss {0.15f*wscale}
Cw_ctl      ctl      vss {0.15f*wscale}
Cw_ctlp     ctlp     vss {0.15f*wscale}
Cw_up       up       vss {0.15f*wscale}
Cw_upb      upb      vss {0.15f*wscale}
Cw_dn       dn       vss {0.15f*wscale}
Cw_dnb      dnb      vss {0.15f*wscale}
Cw_clk      clk      vss {0.15f*wscale}
Cw_half     half     vss {0.15f*wscale}
Cw_band0    band0    vss {0.15f*wscale}
Cw_band1    band1    vss {0.15f*wscale}
Cw_band2    band2    vss {0.15f*wscale}
Cw_band3    band3    vss {0.15f*wscale}
Cw_band4    band4    vss {0.15f*wscale}
Cw_bin0     bin0     vss {0.15f*wscale}
Cw_bin1     bin1     vss {0.15f*wscale}
Cw_bin2     bin2     vss {0.15f*wscale}
Cw_bin3     bin3     vss {0.15f*wscale}
Cw_bin4     bin4     vss {0.15f*wscale}
Cw_unit0    unit0    vss {0.15f*wscale}
Cw_unit1    unit1    vss {0.15f*wscale}
Cw_unit2    unit2    vss {0.15f*wscale}
Cw_unit3    unit3    vss {0.15f*wscale}
Cw_unit4    unit4    vss {0.15f*wscale}
Cw_unit5    unit5    vss {0.15f*wscale}
Cw_unit6    unit6    vss {0.15f*wscale}
Cw_unit7    unit7    vss {0.15f*wscale}
Cw_unit8    unit8    vss {0.15f*wscale}
Cw_unit9    unit9    vss {0.15f*wscale}
Cw_unit10   unit10   vss {0.15f*wscale}
Cw_unit11   unit11   vss {0.15f*wscale}
Cw_unit12   unit12   vss {0.15f*wscale}
Cw_unit13   unit13   vss {0.15f*wscale}
Cw_unit14   unit14   vss {0.15f*wscale}
Cw_leg0     leg0     vss {0.15f*wscale}
Cw_leg1     leg1     vss {0.15f*wscale}
Cw_leg2     leg2     vss {0.15f*wscale}
Cw_leg3     leg3     vss {0.15f*wscale}
Cw_m7       m7       vss {0.15f*wscale}
Cw_m9       m9       vss {0.15f*wscale}
Cw_osc_en   osc_en   vss {0.15f*wscale}
Cw_hold     hold     vss {0.15f*wscale}
Cw_prop_en  prop_en  vss {0.15f*wscale}

.ends watchlock
