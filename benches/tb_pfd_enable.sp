* detectors: pfd and steer from free-running ref and div, the steering enabled mid-run
* ---------------------------------------------------------------------------
* tb_pfd_enable.sp    first steered pulse after the enable rises
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include kit_cells.spice

* div after ref by skew, and the rise of the active-low enable source
.param skew     = 100p
.param enable   = 2.8n

* div high for 4 of 9 periods, the counter's duty at N = 18
.param period   = 2.5n
.param edge     = 20p
.param first    = 2.75n
.param ref_high = {period/2}
.param div_high = {period*4/9}
.param stop     = {enable + 1.5*period}

* ---------------------------------------------------------------------------
* Clocks
* ---------------------------------------------------------------------------

* Inverted sources behind kit inverters. div starts one period ahead of ref,
* so the PFD holds dn from an unpaired divided edge when ref begins, as in
* the loop, where the counter runs before the reference arrives.
.param ref_start = {first - edge/2}
.param div_start = {first - period + skew - edge/2}
Vref_src  ref_src  0  pulse({vdd} 0 {ref_start} {edge} {edge} {ref_high - edge} {period})
Vdiv_src  div_src  0  pulse({vdd} 0 {div_start} {edge} {edge} {div_high - edge} {period})

Vdd       vdd      0  {vdd}
Xref_drv  0 vdd ref_src ref INVx2_ASAP7_75t_R
Xdiv_drv  0 vdd div_src div INVx2_ASAP7_75t_R
Cw_ref    ref  0 {0.15f*wscale}
Cw_div    div  0 {0.15f*wscale}

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------

* active low from the logic, through the top level's kit inverter
Ven_src   en_n     0  pwl(0 {vdd} {enable - edge/2} {vdd} {enable + edge/2} 0)
Xen_drv   0 vdd en_n en INVx1_ASAP7_75t_R
Cw_en     en   0 {0.15f*wscale}

* ---------------------------------------------------------------------------
* Detectors and their loads
* ---------------------------------------------------------------------------

Xpfd      vdd 0 ref div en up upb dn dnb pfd
Xbbpd     vdd 0 ref div early bbpd

* control nodes near the ring's bias, as in tb_detectors.sp
Vctl      ctl_src  0  0.4
Vctlp     ctlp_src 0  {vdd - 0.4}
Rctl      ctl_src  ctl  1k
Rctlp     ctlp_src ctlp 1k
Cctl      ctl      0  50f
Cctlp     ctlp     0  50f
Xsteer    vdd 0 ctl ctlp en up upb dn dnb steer

* routes from pfd to steer, and the logic input on early
Croute_up  up  0 {0.5f*wscale}
Croute_upb upb 0 {0.5f*wscale}
Croute_dn  dn  0 {0.5f*wscale}
Croute_dnb dnb 0 {0.5f*wscale}
Xearly    0 vdd early early_in INVx1_ASAP7_75t_R
Croute_early early 0 {0.5f*wscale}

* A 2 ps ceiling read the widths within 0.2 ps of a 1 ps run at tt, in 0.7 of
* its CPU time.
.options method=trap
.tran 0.5p {stop} 0 2p
.save v(ref) v(div) v(en) v(up) v(dn) v(xsteer.upon) v(xsteer.dnon)

.control
run
write tb_pfd_enable.raw v(ref) v(div) v(en) v(up) v(dn) v(xsteer.upon) v(xsteer.dnon)
.endc

.end
