* dac: fine code step across the major carry, lines driven through kit inverters
* ---------------------------------------------------------------------------
* tb_dac_step.sp    fine DAC glitch and settling at the major carry
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include kit_cells.spice

* band 0, fine 255, then 256 for one reference cycle, then 255 again
.param first  = 1n
.param cycle  = 2.5n
.param second = {first + cycle}
.param stop   = {second + cycle}
.param edge   = 15p
.csparam stop = {stop}

Vdd     vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Code lines
* ---------------------------------------------------------------------------

* The sources drive the complement on NAME_n, as the logic does, each through
* a kit inverter and a local net onto the DAC line. The source edge leads the
* kit inverters.
Vband0_n  band0_n  0 {vdd}
Vband1_n  band1_n  0 {vdd}
Vband2_n  band2_n  0 {vdd}
Vband3_n  band3_n  0 {vdd}
Vband4_n  band4_n  0 {vdd}
Vbin0_n   bin0_n   0 pwl(0 0 {first} 0 {first + edge} {vdd} {second} {vdd} {second + edge} 0)
Vbin1_n   bin1_n   0 pwl(0 0 {first} 0 {first + edge} {vdd} {second} {vdd} {second + edge} 0)
Vbin2_n   bin2_n   0 pwl(0 0 {first} 0 {first + edge} {vdd} {second} {vdd} {second + edge} 0)
Vbin3_n   bin3_n   0 pwl(0 0 {first} 0 {first + edge} {vdd} {second} {vdd} {second + edge} 0)
Vbin4_n   bin4_n   0 pwl(0 0 {first} 0 {first + edge} {vdd} {second} {vdd} {second + edge} 0)
Vunit0_n  unit0_n  0 0
Vunit1_n  unit1_n  0 0
Vunit2_n  unit2_n  0 0
Vunit3_n  unit3_n  0 0
Vunit4_n  unit4_n  0 0
Vunit5_n  unit5_n  0 0
Vunit6_n  unit6_n  0 0
Vunit7_n  unit7_n  0 pwl(0 {vdd} {first} {vdd} {first + edge} 0 {second} 0 {second + edge} {vdd})
Vunit8_n  unit8_n  0 {vdd}
Vunit9_n  unit9_n  0 {vdd}
Vunit10_n unit10_n 0 {vdd}
Vunit11_n unit11_n 0 {vdd}
Vunit12_n unit12_n 0 {vdd}
Vunit13_n unit13_n 0 {vdd}
Vunit14_n unit14_n 0 {vdd}

Xinv_band0   0 vdd band0_n  band0   INVx1_ASAP7_75t_R
Xinv_band1   0 vdd band1_n  band1   INVx1_ASAP7_75t_R
Xinv_band2   0 vdd band2_n  band2   INVx1_ASAP7_75t_R
Xinv_band3   0 vdd band3_n  band3   INVx1_ASAP7_75t_R
Xinv_band4   0 vdd band4_n  band4   INVx1_ASAP7_75t_R
Xinv_bin0    0 vdd bin0_n   bin0    INVx1_ASAP7_75t_R
Xinv_bin1    0 vdd bin1_n   bin1    INVx1_ASAP7_75t_R
Xinv_bin2    0 vdd bin2_n   bin2    INVx1_ASAP7_75t_R
Xinv_bin3    0 vdd bin3_n   bin3    INVx1_ASAP7_75t_R
Xinv_bin4    0 vdd bin4_n   bin4    INVx1_ASAP7_75t_R
Xinv_unit0   0 vdd unit0_n  unit0   INVx1_ASAP7_75t_R
Xinv_unit1   0 vdd unit1_n  unit1   INVx1_ASAP7_75t_R
Xinv_unit2   0 vdd unit2_n  unit2   INVx1_ASAP7_75t_R
Xinv_unit3   0 vdd unit3_n  unit3   INVx1_ASAP7_75t_R
Xinv_unit4   0 vdd unit4_n  unit4   INVx1_ASAP7_75t_R
Xinv_unit5   0 vdd unit5_n  unit5   INVx1_ASAP7_75t_R
Xinv_unit6   0 vdd unit6_n  unit6   INVx1_ASAP7_75t_R
Xinv_unit7   0 vdd unit7_n  unit7   INVx1_ASAP7_75t_R
Xinv_unit8   0 vdd unit8_n  unit8   INVx1_ASAP7_75t_R
Xinv_unit9   0 vdd unit9_n  unit9   INVx1_ASAP7_75t_R
Xinv_unit10  0 vdd unit10_n unit10  INVx1_ASAP7_75t_R
Xinv_unit11  0 vdd unit11_n unit11  INVx1_ASAP7_75t_R
Xinv_unit12  0 vdd unit12_n unit12  INVx1_ASAP7_75t_R
Xinv_unit13  0 vdd unit13_n unit13  INVx1_ASAP7_75t_R
Xinv_unit14  0 vdd unit14_n unit14  INVx1_ASAP7_75t_R

Cw_band0   band0   0 {0.15f*wscale}
Cw_band1   band1   0 {0.15f*wscale}
Cw_band2   band2   0 {0.15f*wscale}
Cw_band3   band3   0 {0.15f*wscale}
Cw_band4   band4   0 {0.15f*wscale}
Cw_bin0    bin0    0 {0.15f*wscale}
Cw_bin1    bin1    0 {0.15f*wscale}
Cw_bin2    bin2    0 {0.15f*wscale}
Cw_bin3    bin3    0 {0.15f*wscale}
Cw_bin4    bin4    0 {0.15f*wscale}
Cw_unit0   unit0   0 {0.15f*wscale}
Cw_unit1   unit1   0 {0.15f*wscale}
Cw_unit2   unit2   0 {0.15f*wscale}
Cw_unit3   unit3   0 {0.15f*wscale}
Cw_unit4   unit4   0 {0.15f*wscale}
Cw_unit5   unit5   0 {0.15f*wscale}
Cw_unit6   unit6   0 {0.15f*wscale}
Cw_unit7   unit7   0 {0.15f*wscale}
Cw_unit8   unit8   0 {0.15f*wscale}
Cw_unit9   unit9   0 {0.15f*wscale}
Cw_unit10  unit10  0 {0.15f*wscale}
Cw_unit11  unit11  0 {0.15f*wscale}
Cw_unit12  unit12  0 {0.15f*wscale}
Cw_unit13  unit13  0 {0.15f*wscale}
Cw_unit14  unit14  0 {0.15f*wscale}

* unit bias held at the voltage that the bias cell gives in its own operating
* point, because the bias core loses convergence in a long transient. The
* node is filtered and draws only gate leakage.
.param pbias_volts = 0.335102
Vpbias  pbias 0 {pbias_volts}

* ---------------------------------------------------------------------------
* DACs into ctl through ammeters
* ---------------------------------------------------------------------------

Xband   vdd 0 pbias band0 band1 band2 band3 band4 ctlband bandref band_dac
Xfine   vdd 0 bandref bin0 bin1 bin2 bin3 bin4 unit0 unit1 unit2 unit3 unit4
+ unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14 ctlfine fine_dac
Vmband  ctlband ctl 0
Vmfine  ctlfine ctl 0

* ctl load, the stopped ring
Xring   vdd 0 ctl ctlp en clk ring
Ven     en 0 0

* Gear, because trap rings in the ammeter current at a 1 ps step by about
* half an LSB from one point to the next.
* chgtol is lowered because the default stalls the time step at some code
* edges. rshunt gives every node a 3 GOhm path to ground, without which the
* operating point at ff does not converge. Its leakage moves a carry by under
* 0.02 LSB.
.options noopiter method=gear chgtol=1e-18 rshunt=3e9

.control
set noaskquit
set wr_singlescale
tran 5e-14 $&stop 0 1e-12
wrdata step.txt i(vmband) i(vmfine) v(ctl)
.endc
.end
