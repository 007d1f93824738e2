* detectors: pfd and bbpd from ref and div, a set-up cycle then a measured cycle
* ---------------------------------------------------------------------------
* tb_detectors.sp    PFD and BBPD response to one edge skew
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include kit_cells.spice

* div after ref in the measured cycle, and in the set-up cycle, which drives
* early to a known level
.param skew    = 0
.param preset  = 60p
.param resolve = 0

.param period  = 2.5n
.param edge    = 20p
.param first   = 0.5n
.param second  = 3n
.param stop    = {second + 0.35n}

* ---------------------------------------------------------------------------
* Clocks
* ---------------------------------------------------------------------------

* inverted sources, each edge held low for half a period, behind kit inverters
.param ref_first  = {first - edge/2}
.param ref_second = {second - edge/2}
.param div_first  = {first + preset - edge/2}
.param div_second = {second + skew - edge/2}
Vref_src  ref_src  0  pwl(0 {vdd}
+ {ref_first} {vdd} {ref_first + edge} 0 {ref_first + period/2} 0 {ref_first + period/2 + edge} {vdd}
+ {ref_second} {vdd} {ref_second + edge} 0 {ref_second + period/2} 0 {ref_second + period/2 + edge} {vdd})
Vdiv_src  div_src  0  pwl(0 {vdd}
+ {div_first} {vdd} {div_first + edge} 0 {div_first + period/2} 0 {div_first + period/2 + edge} {vdd}
+ {div_second} {vdd} {div_second + edge} 0 {div_second + period/2} 0 {div_second + period/2 + edge} {vdd})

Vdd       vdd      0  {vdd}
Xref_drv  0 vdd ref_src ref INVx2_ASAP7_75t_R
Xdiv_drv  0 vdd div_src div INVx2_ASAP7_75t_R
Cw_ref    ref  0 {0.15f*wscale}
Cw_div    div  0 {0.15f*wscale}

* ---------------------------------------------------------------------------
* Detectors and their loads
* ---------------------------------------------------------------------------

Xpfd      vdd 0 ref div vdd up upb dn dnb pfd
Xbbpd     vdd 0 ref div early bbpd

* The steering source's control nodes sit near the ring's bias behind 1 kOhm
* and 50 fF, about the ring's diode, because an ideal source right on ctlp
* stopped a run with a time step too small.
Vctl      ctl_src  0  0.4
Vctlp     ctlp_src 0  {vdd - 0.4}
Rctl      ctl_src  ctl  1k
Rctlp     ctlp_src ctlp 1k
Cctl      ctl      0  50f
Cctlp     ctlp     0  50f
Xsteer    vdd 0 ctl ctlp vdd up upb dn dnb steer

* routes from pfd to steer, and the logic input on early
Croute_up  up  0 {0.5f*wscale}
Croute_upb upb 0 {0.5f*wscale}
Croute_dn  dn  0 {0.5f*wscale}
Croute_dnb dnb 0 {0.5f*wscale}
Xearly    0 vdd early early_in INVx1_ASAP7_75t_R
Croute_early early 0 {0.5f*wscale}

* The PFD starts idle. Its evaluate nodes are held by keepers, so with both
* clocks low the operating point has more than one solution, and at ff the
* solver found none.
.ic v(xpfd.up_low)={vdd} v(xpfd.dn_low)={vdd} v(xpfd.up_charge)={vdd} v(xpfd.dn_charge)={vdd}
+ v(xpfd.reset)=0 v(xpfd.released)={vdd} v(xpfd.hold)=0

.options method=trap
.tran 0.2p {stop} 0 1p

* ---------------------------------------------------------------------------
* Measurements in the measured cycle
* ---------------------------------------------------------------------------

.param window = {second - 0.45n}
.meas tran t_ref   when v(ref)={vdd/2} rise=1 td={window}
.meas tran t_div   when v(div)={vdd/2} rise=1 td={window}
.meas tran up_on   when v(up)={vdd/2}  rise=1 td={window}
.meas tran up_off  when v(up)={vdd/2}  fall=1 td={window}
.meas tran dn_on   when v(dn)={vdd/2}  rise=1 td={window}
.meas tran dn_off  when v(dn)={vdd/2}  fall=1 td={window}
.meas tran upb_off when v(upb)={vdd/2} fall=1 td={window}
.meas tran upb_on  when v(upb)={vdd/2} rise=1 td={window}
.meas tran dnb_off when v(dnb)={vdd/2} fall=1 td={window}
.meas tran dnb_on  when v(dnb)={vdd/2} rise=1 td={window}
.meas tran early_end find v(early) at={stop - 0.02n}

* BBPD resolution time, for a skew that changes early in the measured cycle
.if (resolve == 1)
.meas tran t_early when v(early)={vdd/2} cross=1 td={second - 0.1n}
.endif

.end
