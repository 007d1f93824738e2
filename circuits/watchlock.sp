* ---------------------------------------------------------------------------
* watchlock.sp    top level connecting the loop's blocks
* ---------------------------------------------------------------------------

* Logic outputs arrive active-low on the *_n nets and reach each block
* through a kit inverter, so block inputs see real edges. Decks include the
* kit cells.

.subckt watchlock vdd vss ref div_clk early clk_out band0_n band1_n band2_n band3_n
+ band4_n fine0_n fine1_n fine2_n fine3_n fine4_n fine5_n fine6_n fine7_n fine8_n leg0_n
+ leg1_n leg2_n leg3_n m7_n m9_n osc_en_n hold_n prop_en_n

* ---------------------------------------------------------------------------
* Code inverters
* ---------------------------------------------------------------------------

Xinv_band0    vss vdd band0_n    band0    INVx1_ASAP7_75t_R
Xinv_band1    vss vdd band1_n    band1    INVx1_ASAP7_75t_R
Xinv_band2    vss vdd band2_n    band2    INVx1_ASAP7_75t_R
Xinv_band3    vss vdd band3_n    band3    INVx1_ASAP7_75t_R
Xinv_band4    vss vdd band4_n    band4    INVx1_ASAP7_75t_R
Xinv_fine0    vss vdd fine0_n    fine0    INVx1_ASAP7_75t_R
Xinv_fine1    vss vdd fine1_n    fine1    INVx1_ASAP7_75t_R
Xinv_fine2    vss vdd fine2_n    fine2    INVx1_ASAP7_75t_R
Xinv_fine3    vss vdd fine3_n    fine3    INVx1_ASAP7_75t_R
Xinv_fine4    vss vdd fine4_n    fine4    INVx1_ASAP7_75t_R
Xinv_fine5    vss vdd fine5_n    fine5    INVx1_ASAP7_75t_R
Xinv_fine6    vss vdd fine6_n    fine6    INVx1_ASAP7_75t_R
Xinv_fine7    vss vdd fine7_n    fine7    INVx1_ASAP7_75t_R
Xinv_fine8    vss vdd fine8_n    fine8    INVx1_ASAP7_75t_R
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
Xfine      vdd vss bandref fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 ctl fine_dac
Xsteer     vdd vss ctl ctlp prop_en up upb dn dnb steer
Xring      vdd vss ctl ctlp osc_en clk ring
Xoutbuf    vdd vss clk clk_out outbuf

* ---------------------------------------------------------------------------
* Feedback divider and detectors
* ---------------------------------------------------------------------------

Xdiv2      vdd vss clk hold leg0 leg1 leg2 leg3 half div2
Xdiv789    vdd vss half m7 m9 div_clk div789
Xpfd       vdd vss ref div_clk up upb dn dnb pfd
Xbbpd      vdd vss ref div_clk early bbpd

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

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
Cw_fine0    fine0    vss {0.15f*wscale}
Cw_fine1    fine1    vss {0.15f*wscale}
Cw_fine2    fine2    vss {0.15f*wscale}
Cw_fine3    fine3    vss {0.15f*wscale}
Cw_fine4    fine4    vss {0.15f*wscale}
Cw_fine5    fine5    vss {0.15f*wscale}
Cw_fine6    fine6    vss {0.15f*wscale}
Cw_fine7    fine7    vss {0.15f*wscale}
Cw_fine8    fine8    vss {0.15f*wscale}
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
