* divide-by-2 driven as in the loop, loaded by the counter
* ---------------------------------------------------------------------------
* tb_divider.sp    div2 and div789 on a clock at one rate
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include kit_cells.spice

.param leg_code  = 7
.param frequency = 6.350000e+09
.param tstep     = 2.0000e-12
.param tstop     = 4.0945e-09

* supplies and static controls, the codes tied to the rails
Vdd    vdd   0 {vdd}
Vhold  hold  0 0
Vm7    m7    0 0
Vm9    m9    0 0
Vleg0  leg0  0 {vdd*(floor(leg_code/1) % 2)}
Vleg1  leg1  0 {vdd*(floor(leg_code/2) % 2)}
Vleg2  leg2  0 {vdd*(floor(leg_code/4) % 2)}
Vleg3  leg3  0 {vdd*(floor(leg_code/8) % 2)}

* A full-swing sine squared up by two kit inverters, since the breakpoints
* of a pulse source stopped some long runs with a time step too small.
Vsrc   src   0 sin({vdd/2} {vdd/2} {frequency})
Xdrv1  0 vdd src  src1 INVx2_ASAP7_75t_R
Xdrv2  0 vdd src1 clk  INVx3_ASAP7_75t_R

* an INVx2 stands in for the outbuf input that shares clk
Xobuf  0 vdd clk obuf INVx2_ASAP7_75t_R

* divider. The counter's output load does not reach div2 (its edges moved
* by under 0.01 fs from 3 fF to 0.3 fF), so a lumped 3 fF stands in for
* the detectors here and tb_divider_counter carries the real ones.
Xdiv2   vdd 0 clk hold leg0 leg1 leg2 leg3 dout div2
Xdiv789 vdd 0 dout m7 m9 dclk div789
Cdclk  dclk  0 3f

.options method=trap
.tran {tstep} {tstop} uic
.control
run
write tb_divider.raw v(clk) v(dout)
.endc

.end
