* dac: band and fine DACs walked through a code table into the stopped ring's ctl
* ---------------------------------------------------------------------------
* tb_dac_walk.sp    DAC currents over a code walk
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

.param stop     = 1.28u
.param step_max = 2n
.param reltol   = 1e-3
.csparam stop     = {stop}
.csparam step_max = {step_max}
.csparam step_min = {step_max/20}

Vdd     vdd 0 {vdd}

* One PWL source a code line, written by benches/dac.py, every line of a code
* step moving on the same edge. The walk is read just before each step.
.include dac_walk.spice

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

* chgtol is lowered because the default stalls the time step at some code
* edges. rshunt gives every node a 3 GOhm path to ground, without which the
* operating point at ff does not converge. Its leakage moves a carry by under
* 0.02 LSB. A swept DC analysis falls back to gmin stepping at nearly
* every code, so the codes are walked in a transient instead.
.options noopiter method=trap chgtol=1e-18 rshunt=3e9 reltol={reltol}

.control
set noaskquit
set wr_singlescale
tran $&step_min $&stop 0 $&step_max
wrdata walk.txt i(vmband) i(vmfine) v(ctl)
.endc
.end
