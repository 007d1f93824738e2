* divide-by-7/8/9 counters at N = 14, 16 and 18 on one clock
* ---------------------------------------------------------------------------
* tb_divider_duty.sp    div_clk duty of the counter at each ratio
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include kit_cells.spice

.param frequency = 3.600000e+09
.param tstep     = 3.4722e-12
.param tstop     = 8.0556e-09

Vdd    vdd   0 {vdd}

* A full-swing sine squared up by two kit inverters, since the breakpoints
* of a pulse source stopped some long runs with a time step too small.
Vsrc   src   0 sin({vdd/2} {vdd/2} {frequency})
Xdrv1  0 vdd src  src1 INVx2_ASAP7_75t_R
Xdrv2  0 vdd src1 din  INVx3_ASAP7_75t_R

* one counter a ratio, m7 high for N = 14 and m9 high for N = 18, each
* with the pfd.div and bbpd.div inputs and their wiring
Xdiv14  vdd 0 din vdd 0 dclk14 div789
Cdclk14 dclk14 0 3f
Xdiv16  vdd 0 din 0 0 dclk16 div789
Cdclk16 dclk16 0 3f
Xdiv18  vdd 0 din 0 vdd dclk18 div789
Cdclk18 dclk18 0 3f

.options method=trap
.tran {tstep} {tstop} uic
.control
run
write tb_divider_duty.raw v(dclk14) v(dclk16) v(dclk18)
.endc

.end
