* dac: band and fine DACs at one code into the stopped ring's ctl
* ---------------------------------------------------------------------------
* tb_dac.sp    DAC currents and headroom at one code
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

.param band        = 16
.param fine        = 256
.param pbias_volts = 0
.param ctl_force   = 0
.param reltol      = 1e-3

Vdd     vdd 0 {vdd}

* code lines, decoded as the logic does: unit line k is on from a fine code
* of 32 (k + 1)
Vband0  band0  0 {vdd*(band - 2*floor(band/2))}
Vband1  band1  0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vband2  band2  0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vband3  band3  0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vband4  band4  0 {vdd*(floor(band/16) - 2*floor(band/32))}
Vbin0   bin0   0 {vdd*(fine - 2*floor(fine/2))}
Vbin1   bin1   0 {vdd*(floor(fine/2) - 2*floor(fine/4))}
Vbin2   bin2   0 {vdd*(floor(fine/4) - 2*floor(fine/8))}
Vbin3   bin3   0 {vdd*(floor(fine/8) - 2*floor(fine/16))}
Vbin4   bin4   0 {vdd*(floor(fine/16) - 2*floor(fine/32))}
Vunit0  unit0  0 {vdd*(fine >= 32)}
Vunit1  unit1  0 {vdd*(fine >= 64)}
Vunit2  unit2  0 {vdd*(fine >= 96)}
Vunit3  unit3  0 {vdd*(fine >= 128)}
Vunit4  unit4  0 {vdd*(fine >= 160)}
Vunit5  unit5  0 {vdd*(fine >= 192)}
Vunit6  unit6  0 {vdd*(fine >= 224)}
Vunit7  unit7  0 {vdd*(fine >= 256)}
Vunit8  unit8  0 {vdd*(fine >= 288)}
Vunit9  unit9  0 {vdd*(fine >= 320)}
Vunit10 unit10 0 {vdd*(fine >= 352)}
Vunit11 unit11 0 {vdd*(fine >= 384)}
Vunit12 unit12 0 {vdd*(fine >= 416)}
Vunit13 unit13 0 {vdd*(fine >= 448)}
Vunit14 unit14 0 {vdd*(fine >= 480)}

* unit bias from the bias cell, or held at pbias_volts where that is above 0
.if (pbias_volts == 0)
Xbias   vdd 0 nbias pbias bias
.else
Vpbias  pbias 0 {pbias_volts}
.endif

* ---------------------------------------------------------------------------
* DACs into ctl through ammeters
* ---------------------------------------------------------------------------

Xband   vdd 0 pbias band0 band1 band2 band3 band4 ctlband bandref band_dac
Xfine   vdd 0 bandref bin0 bin1 bin2 bin3 bin4 unit0 unit1 unit2 unit3 unit4
+ unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14 ctlfine fine_dac
Vmband  ctlband ctl 0
Vmfine  ctlfine ctl 0

* ctl load, the stopped ring, or ctl forced to ctl_force where that is above 0
.if (ctl_force == 0)
Xring   vdd 0 ctl ctlp en clk ring
Ven     en 0 0
.else
Vforce  ctl 0 {ctl_force}
.endif

* chgtol is lowered because the default stalls the time step at some code
* edges. rshunt gives every node a 3 GOhm path to ground, without which the
* operating point at ff does not converge. Its leakage moves a carry by under
* 0.02 LSB.
.options noopiter method=trap chgtol=1e-18 rshunt=3e9 reltol={reltol}

.control
set noaskquit
op

* currents into ctl and the unit bias
let iband = i(vmband)
echo probe iband $&iband
let ifine = i(vmfine)
echo probe ifine $&ifine
let ctl = v(ctl)
echo probe ctl $&ctl
let pbias_v = v(pbias)
echo probe pbias_v $&pbias_v

* headroom of every device facing ctl
let vsd_fix = v(xband.upfix)-v(xband.lofix)
echo probe vsd_fix $&vsd_fix
let sat_fix = @n.xband.nlofix[vdssat]
echo probe sat_fix $&sat_fix
let vsd_b0 = v(xband.upb0)-v(xband.lob0)
echo probe vsd_b0 $&vsd_b0
let sat_b0 = @n.xband.nlob0[vdssat]
echo probe sat_b0 $&sat_b0
let vsd_b1 = v(xband.upb1)-v(xband.lob1)
echo probe vsd_b1 $&vsd_b1
let sat_b1 = @n.xband.nlob1[vdssat]
echo probe sat_b1 $&sat_b1
let vsd_b2 = v(xband.upb2)-v(xband.lob2)
echo probe vsd_b2 $&vsd_b2
let sat_b2 = @n.xband.nlob2[vdssat]
echo probe sat_b2 $&sat_b2
let vsd_b3 = v(xband.upb3)-v(xband.lob3)
echo probe vsd_b3 $&vsd_b3
let sat_b3 = @n.xband.nlob3[vdssat]
echo probe sat_b3 $&sat_b3
let vsd_b4 = v(xband.upb4)-v(xband.lob4)
echo probe vsd_b4 $&vsd_b4
let sat_b4 = @n.xband.nlob4[vdssat]
echo probe sat_b4 $&sat_b4
let vsd_fine = v(xfine.om)-v(ctl)
echo probe vsd_fine $&vsd_fine
let sat_fine = @n.xfine.nmok[vdssat]
echo probe sat_fine $&sat_fine

* fine leg currents
let leg_b0 = @n.xfine.nlb0[ids]
echo probe leg_b0 $&leg_b0
let leg_b1 = @n.xfine.nlb1[ids]
echo probe leg_b1 $&leg_b1
let leg_b2 = @n.xfine.nlb2[ids]
echo probe leg_b2 $&leg_b2
let leg_b3 = @n.xfine.nlb3[ids]
echo probe leg_b3 $&leg_b3
let leg_b4 = @n.xfine.nlb4[ids]
echo probe leg_b4 $&leg_b4
let leg_u0 = @n.xfine.nlu0[ids]
echo probe leg_u0 $&leg_u0
let leg_u1 = @n.xfine.nlu1[ids]
echo probe leg_u1 $&leg_u1
let leg_u2 = @n.xfine.nlu2[ids]
echo probe leg_u2 $&leg_u2
let leg_u3 = @n.xfine.nlu3[ids]
echo probe leg_u3 $&leg_u3
let leg_u4 = @n.xfine.nlu4[ids]
echo probe leg_u4 $&leg_u4
let leg_u5 = @n.xfine.nlu5[ids]
echo probe leg_u5 $&leg_u5
let leg_u6 = @n.xfine.nlu6[ids]
echo probe leg_u6 $&leg_u6
let leg_u7 = @n.xfine.nlu7[ids]
echo probe leg_u7 $&leg_u7
let leg_u8 = @n.xfine.nlu8[ids]
echo probe leg_u8 $&leg_u8
let leg_u9 = @n.xfine.nlu9[ids]
echo probe leg_u9 $&leg_u9
let leg_u10 = @n.xfine.nlu10[ids]
echo probe leg_u10 $&leg_u10
let leg_u11 = @n.xfine.nlu11[ids]
echo probe leg_u11 $&leg_u11
let leg_u12 = @n.xfine.nlu12[ids]
echo probe leg_u12 $&leg_u12
let leg_u13 = @n.xfine.nlu13[ids]
echo probe leg_u13 $&leg_u13
let leg_u14 = @n.xfine.nlu14[ids]
echo probe leg_u14 $&leg_u14
.endc
.end
