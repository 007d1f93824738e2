* divide-by-2 core free-running, hold high and no clock
* ---------------------------------------------------------------------------
* tb_divider_free.sp    free-running div2 core at one leg code
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include kit_cells.spice

.param leg_code  = 7
.param tstep     = 2.0000e-12
.param tstop     = 5.0000e-09

* supplies and static controls, the codes tied to the rails
Vdd    vdd   0 {vdd}
Vhold  hold  0 {vdd}
Vm7    m7    0 0
Vm9    m9    0 0
Vleg0  leg0  0 {vdd*(floor(leg_code/1) % 2)}
Vleg1  leg1  0 {vdd*(floor(leg_code/2) % 2)}
Vleg2  leg2  0 {vdd*(floor(leg_code/4) % 2)}
Vleg3  leg3  0 {vdd*(floor(leg_code/8) % 2)}
Vclk   clk   0 0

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
write tb_divider_free.raw v(dout)
.endc

.end
