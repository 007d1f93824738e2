* divide-by-7/8/9 counter alone at /8 on a clock at one rate
* ---------------------------------------------------------------------------
* tb_divider_counter.sp    div789 at /8 driven by kit inverters
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include kit_cells.spice

.param frequency = 9.905577e+09
.param tstep     = 2.0000e-12
.param tstop     = 6.0572e-09

* supplies, m7 and m9 low for /8
Vdd    vdd   0 {vdd}
Vm7    m7    0 0
Vm9    m9    0 0

* A full-swing sine squared up by two kit inverters, since the breakpoints
* of a pulse source stopped some long runs with a time step too small.
Vsrc   src   0 sin({vdd/2} {vdd/2} {frequency})
Xdrv1  0 vdd src  src1 INVx2_ASAP7_75t_R
Xdrv2  0 vdd src1 din  INVx3_ASAP7_75t_R

* counter into its next stages, the PFD and the bang-bang detector, with
* the reference held low
Xdiv789 vdd 0 din m7 m9 dclk div789
Xpfd    vdd 0 0 dclk vdd up upb dn dnb pfd
Xbbpd   vdd 0 0 dclk early bbpd

* local wiring
Cwdclk  dclk  0 {0.15f*wscale}
Cwup    up    0 {0.15f*wscale}
Cwupb   upb   0 {0.15f*wscale}
Cwdn    dn    0 {0.15f*wscale}
Cwdnb   dnb   0 {0.15f*wscale}
Cwearly early 0 {0.15f*wscale}

.options method=trap
.tran {tstep} {tstop} uic
.control
run
write tb_divider_counter.raw v(din) v(dclk)
.endc

.end
