* divide-by-2 on a swept clock, driven and loaded as in the loop
* ---------------------------------------------------------------------------
* tb_divider_chirp.sp    div2 window edge from a swept input
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include kit_cells.spice

* The input is held at start for hold seconds and then swept, its rate
* changing by the share step every cycle. slope is step times start, and
* the bench writes both so that each keeps its former digits.
.param leg_code  = 5
.param start     = 5.300000e+09
.param step      = -0.04
.param slope     = -2.120000e+08
.param hold      = 1.132075e-09
.param tstep     = 2.0000e-12
.param tstop     = 6.0305e-09

* supplies and static controls, the codes tied to the rails
Vdd    vdd   0 {vdd}
Vhold  hold  0 0
Vm7    m7    0 0
Vm9    m9    0 0
Vleg0  leg0  0 {vdd*(floor(leg_code/1) % 2)}
Vleg1  leg1  0 {vdd*(floor(leg_code/2) % 2)}
Vleg2  leg2  0 {vdd*(floor(leg_code/4) % 2)}
Vleg3  leg3  0 {vdd*(floor(leg_code/8) % 2)}

* A full-swing sine squared up by two kit inverters. Its phase over the
* sweep is -ln(1 - slope t) / step, and a sine sets no breakpoints.
Bsrc   src   0 V = {vdd/2} + {vdd/2}*sin(2*pi*({start}*min(time,{hold}) - ln(1 - {slope}*max(time-{hold},0))/{step}))
Xdrv1  0 vdd src  src1 INVx2_ASAP7_75t_R
Xdrv2  0 vdd src1 clk  INVx3_ASAP7_75t_R

* an INVx2 stands in for the outbuf input that shares clk
Xobuf  0 vdd clk obuf INVx2_ASAP7_75t_R

* divider, and the pfd.div and bbpd.div inputs with their wiring
Xdiv2   vdd 0 clk hold leg0 leg1 leg2 leg3 dout div2
Xdiv789 vdd 0 dout m7 m9 dclk div789
Cdclk  dclk  0 3f

.options method=trap
.tran {tstep} {tstop} uic
.control
run
write tb_divider_chirp.raw v(clk) v(dout)
.endc

.end
