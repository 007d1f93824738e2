* loop: dividers and detectors with the ring stopped and the reference low
* ---------------------------------------------------------------------------
* tb_loop_dynamic.sp    settled state of the dynamic blocks
* ---------------------------------------------------------------------------

* The dividers hold their state on floating nodes, so the loop has no
* operating point that ngspice finds. Their state, and the detectors', is
* taken from this run with the clock held high, as the stopped ring holds
* it. With dividers at 0 the divided clock is held low in their place.
.include header.spice
.include cells.spice

.param leg      = 5
.param dividers = 1

Vdd vdd 0 {vdd}

.if (dividers == 1)
Vleg0   leg0 0 {vdd*(leg - 2*floor(leg/2))}
Vleg1   leg1 0 {vdd*(floor(leg/2) - 2*floor(leg/4))}
Vleg2   leg2 0 {vdd*(floor(leg/4) - 2*floor(leg/8))}
Vleg3   leg3 0 {vdd*(floor(leg/8) - 2*floor(leg/16))}
Xdiv2   vdd 0 vdd 0 leg0 leg1 leg2 leg3 half div2
Xdiv789 vdd 0 half 0 vdd div_clk div789
.endif
Xpfd    vdd 0 0 div_clk 0 up upb dn dnb pfd
Xbbpd   vdd 0 0 div_clk early bbpd
.if (dividers == 0)
Vdiv_clk div_clk 0 0
.endif

Cload_up    up    0 1f
Cload_upb   upb   0 1f
Cload_dn    dn    0 1f
Cload_dnb   dnb   0 1f
Cload_early early 0 1f

.options method=trap
.tran 1p 1n uic
.control
set filetype=binary
run
write tb_loop_dynamic.raw
.endc
.end
