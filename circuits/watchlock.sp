* ---------------------------------------------------------------------------
* watchlock.sp    top level connecting the loop's blocks
* ---------------------------------------------------------------------------

* Logic outputs arrive on the *_l nets and reach each block through a kit
* buffer, so block inputs see real edges. Decks include the kit cells.

.subckt watchlock vdd vss ref div_clk early clk_out band0_l band1_l band2_l band3_l
+ band4_l fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l fine7_l fine8_l leg0_l
+ leg1_l leg2_l leg3_l m7_l m9_l osc_en_l hold_l prop_en_l

* ---------------------------------------------------------------------------
* Code buffers
* ---------------------------------------------------------------------------

Xbuf_band0    vss vdd band0_l    band0    BUFx2_ASAP7_75t_R
Xbuf_band1    vss vdd band1_l    band1    BUFx2_ASAP7_75t_R
Xbuf_band2    vss vdd band2_l    band2    BUFx2_ASAP7_75t_R
Xbuf_band3    vss vdd band3_l    band3    BUFx2_ASAP7_75t_R
Xbuf_band4    vss vdd band4_l    band4    BUFx2_ASAP7_75t_R
Xbuf_fine0    vss vdd fine0_l    fine0    BUFx2_ASAP7_75t_R
Xbuf_fine1    vss vdd fine1_l    fine1    BUFx2_ASAP7_75t_R
Xbuf_fine2    vss vdd fine2_l    fine2    BUFx2_ASAP7_75t_R
Xbuf_fine3    vss vdd fine3_l    fine3    BUFx2_ASAP7_75t_R
Xbuf_fine4    vss vdd fine4_l    fine4    BUFx2_ASAP7_75t_R
Xbuf_fine5    vss vdd fine5_l    fine5    BUFx2_ASAP7_75t_R
Xbuf_fine6    vss vdd fine6_l    fine6    BUFx2_ASAP7_75t_R
Xbuf_fine7    vss vdd fine7_l    fine7    BUFx2_ASAP7_75t_R
Xbuf_fine8    vss vdd fine8_l    fine8    BUFx2_ASAP7_75t_R
Xbuf_leg0     vss vdd leg0_l     leg0     BUFx2_ASAP7_75t_R
Xbuf_leg1     vss vdd leg1_l     leg1     BUFx2_ASAP7_75t_R
Xbuf_leg2     vss vdd leg2_l     leg2     BUFx2_ASAP7_75t_R
Xbuf_leg3     vss vdd leg3_l     leg3     BUFx2_ASAP7_75t_R
Xbuf_m7       vss vdd m7_l       m7       BUFx2_ASAP7_75t_R
Xbuf_m9       vss vdd m9_l       m9       BUFx2_ASAP7_75t_R
Xbuf_osc_en   vss vdd osc_en_l   osc_en   BUFx2_ASAP7_75t_R
Xbuf_hold     vss vdd hold_l     hold     BUFx2_ASAP7_75t_R
Xbuf_prop_en  vss vdd prop_en_l  prop_en  BUFx2_ASAP7_75t_R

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
