* loop: settling run, the ring and dividers behavioural and the rest on transistors
* ---------------------------------------------------------------------------
* tb_loop_settling.sp    loop settling from a step with a modelled ring
* ---------------------------------------------------------------------------

* The bench writes state.spice (.ic of every node) and the logic's model
* card, and leaves edges.spice empty.
.include header.spice
.include cells.spice
.include kit_cells.spice
.include logic.sp
.include logic_card.spice

* law_current gives 7.2 GHz at the preset code, law_gamma is d ln f / d ln I
.param law_current = 2.012823159e-04
.param law_gamma   = 1.019104
.param ref_delay   = 1n
.param release     = 1m
.param tstep       = 1.0e-11
.param tstop       = 5n

* ---------------------------------------------------------------------------
* Behavioural ring and dividers
* ---------------------------------------------------------------------------

* The ring's own control devices stay, so the DACs and the steering source
* see the same ctl and ctlp. Their diode current sets the frequency by the
* law f = 7.2 GHz (I / law_current)^law_gamma, whose phase over 18 gives the
* divided clock, squared up by two kit inverters as a counter's output
* would be. The stages' gate load on ctl and ctlp is left out.
*
* The frequency deviation (GHz) charges 1 pF, so the phase node counts ring
* cycles. It is held at zero until time zero is passed, because the control
* current in a Newton step would otherwise swing the phase, and so the
* divided clock, at the operating point. The 1 Tohm leak holds the node's
* DC level and has a time constant of 1 s.
.subckt ring_model vdd vss ctl ctlp clk div
Vsense  ctl ctl_sense 0
Nctl1 ctl_sense ctl ctlmid vss nmos_lvt l=20n nfin=30
Nctl2 ctlmid ctl vss vss nmos_lvt l=20n nfin=30
Nmir1 ctlp ctl mirmid vss nmos_lvt l=20n nfin=30
Nmir2 mirmid ctl vss vss nmos_lvt l=20n nfin=30
Npdio1 ctlp ctlp pdiomid vdd pmos_lvt l=20n nfin=80
Npdio2 pdiomid ctlp vdd vdd pmos_lvt l=20n nfin=80
Bfreq   freq vss V = time > 0 ? 7.2 * (pow(max(i(Vsense), 1e-9) / {law_current}, {law_gamma}) - 1) : 0
Bphase  vss deviation I = 1m * v(freq)
Cphase  deviation vss 1p
Rphase  deviation vss 1T
Bdiv    div_raw vss V = {vdd}/2 * (1 + tanh(60 * sin(2*pi*((7.200000000e+09*time + v(deviation)) / 18 - 0.25))))
Xdrv1   vss vdd div_raw div_bar INVx2_ASAP7_75t_R
Xdrv2   vss vdd div_bar div INVx2_ASAP7_75t_R
Bclk    clk vss V = 0
Cw_ctl_sense ctl_sense vss {0.15f*wscale}
Cw_ctlmid ctlmid vss {0.15f*wscale}
Cw_mirmid mirmid vss {0.15f*wscale}
Cw_pdiomid pdiomid vss {0.15f*wscale}
.ends ring_model

* The top level of circuits/watchlock.sp with Xring, Xdiv2 and Xdiv789 in
* ring_model. The bench checks that every other line matches it.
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
Xoutbuf    vdd vss clk clk_out outbuf

* ---------------------------------------------------------------------------
* Feedback divider and detectors
* ---------------------------------------------------------------------------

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

* ---------------------------------------------------------------------------
* Ring and dividers as a model
* ---------------------------------------------------------------------------

Xosc       vdd vss ctl ctlp clk div_clk ring_model

.ends watchlock

* ---------------------------------------------------------------------------
* Sources and the loop
* ---------------------------------------------------------------------------

* supplies: the IP on vdd, the reference driver on its own rail
Vdd      vdd    0 {vdd}
Vbench   vbench 0 {vdd}

* reference: a sine squared up by two kit inverters, held at its minimum
* until ref_delay
Vref     ref_sine 0 sin({vdd/2} {vdd/2} 4.000000e+08 {ref_delay} 0 -90)
Xrefinv1 0 vbench ref_sine ref_bar INVx2_ASAP7_75t_R
Xrefinv2 0 vbench ref_bar ref INVx2_ASAP7_75t_R

Xtop vdd 0 ref div_clk early clk_out band0_n band1_n band2_n band3_n band4_n bin0_n bin1_n bin2_n bin3_n bin4_n unit0_n unit1_n unit2_n unit3_n unit4_n unit5_n unit6_n unit7_n unit8_n unit9_n unit10_n unit11_n unit12_n unit13_n unit14_n leg0_n leg1_n leg2_n leg3_n m7_n m9_n osc_en_n hold_n prop_en_n watchlock
Cload    clk_out 0 20f

.include state.spice
.include edges.spice

* logic: rst_n starts high so that the power-on pulse loads the straps,
* then holds the logic in reset until tracking must start
Vrst     rst_n 0 pwl(0 {vdd} 40p {vdd} 50p 0 {release} 0 {release + 10p} {vdd})
Xlogic   vdd 0 ref rst_n div_clk early band0_n band1_n band2_n band3_n band4_n bin0_n bin1_n bin2_n bin3_n bin4_n unit0_n unit1_n unit2_n unit3_n unit4_n unit5_n unit6_n unit7_n unit8_n unit9_n unit10_n unit11_n unit12_n unit13_n unit14_n leg0_n leg1_n leg2_n leg3_n m7_n m9_n osc_en_n hold_n prop_en_n logic_cosim high=0 low={vdd}

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

* chgtol is set under the charge of one local net, so the truncation error
* limits the step across the detector and steering edges.
.options method=trap chgtol=1e-16
.tran {tstep} {tstop} 0 {tstep}
.save v(ref) v(div_clk) v(clk_out) v(early) v(xtop.ctl) v(xtop.prop_en) v(xtop.up) v(xtop.dn) i(vdd)
.control
set filetype=binary
run
write tb_loop_settling.raw
.endc
.end
