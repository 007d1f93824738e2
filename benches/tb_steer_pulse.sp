* steer: PFD fed by ref and div driving the steering source into the ring's ctl
* ---------------------------------------------------------------------------
* tb_steer_pulse.sp    charge and edge shift of one steered cycle
* ---------------------------------------------------------------------------

.include kit_cells.spice
.include header.spice
.include cells.spice

* code of the 7.2 GHz end at tt, and the measured cycle: its reference edge,
* div after ref by error, or no edge at all with quiet = 1
.param band     = 22
.param fine     = 274
.param measured = 1.4n
.param error    = 20p
.param quiet    = 0
.param ceiling  = 1p
.csparam ceiling = {ceiling}

* ---------------------------------------------------------------------------
* Oscillator chain
* ---------------------------------------------------------------------------

Vcore   core 0 {vdd}
Vdd     vdd  0 {vdd}

* code lines, decoded as the logic does: unit line k is on from a fine code
* of 32 (k + 1)
Vband0  band0  0 {vdd*(band - 2*floor(band/2))}
Vband1  band1  0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vband2  band2  0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vband3  band3  0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vband4  band4  0 {vdd*(floor(band/16) - 2*floor(band/32))}
Vbin0   bin0   0 {vdd*(fine - 2*floor(fine/2))}
Vbin1   bin1   0 {vdd*(floor(fine/2) - 2*floor(fine/4))}
Vbin2   bin2   0 {vdd*(floor(fine/4) - 2*floor(fine/8))}
Vbin3   bin3   0 {vdd*(floor(fine/8) - 2*floor(fine/16))}
Vbin4   bin4   0 {vdd*(floor(fine/16) - 2*floor(fine/32))}
Vunit0  unit0  0 {vdd*(fine >= 32)}
Vunit1  unit1  0 {vdd*(fine >= 64)}
Vunit2  unit2  0 {vdd*(fine >= 96)}
Vunit3  unit3  0 {vdd*(fine >= 128)}
Vunit4  unit4  0 {vdd*(fine >= 160)}
Vunit5  unit5  0 {vdd*(fine >= 192)}
Vunit6  unit6  0 {vdd*(fine >= 224)}
Vunit7  unit7  0 {vdd*(fine >= 256)}
Vunit8  unit8  0 {vdd*(fine >= 288)}
Vunit9  unit9  0 {vdd*(fine >= 320)}
Vunit10 unit10 0 {vdd*(fine >= 352)}
Vunit11 unit11 0 {vdd*(fine >= 384)}
Vunit12 unit12 0 {vdd*(fine >= 416)}
Vunit13 unit13 0 {vdd*(fine >= 448)}
Vunit14 unit14 0 {vdd*(fine >= 480)}

* ring enable through a plain inverter
Ven     en_l 0 pwl(0 {vdd} 20p {vdd} 30p 0)
Nenn    en en_l 0   0   nmos_slvt l=20n nfin=4
Nenp    en en_l vdd vdd pmos_slvt l=20n nfin=4

* oscillator and its tuning
Xbias   core 0 nbias pbias bias
Xband   core 0 pbias band0 band1 band2 band3 band4 ctl bandref band_dac
Xfine   core 0 bandref bin0 bin1 bin2 bin3 bin4 unit0 unit1 unit2 unit3 unit4
+ unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14 ctl fine_dac
Xring   core 0 ctl ctlp en clk ring

* clk loads, outbuf and the input of div2's clock driver
Xoutbuf vdd 0 clk clkout outbuf
Cout    clkout 0 {20f*cscale}
Nloadn  ca clk 0   0   nmos_lvt l=20n nfin=2
Nloadp  ca clk vdd vdd pmos_lvt l=20n nfin=2
Nloadbn cb ca  0   0   nmos_lvt l=20n nfin=2
Nloadbp cb ca  vdd vdd pmos_lvt l=20n nfin=2

* Gear, no plain Newton start and a 10 GOhm shunt on every node: without them
* the chain stalls at femtosecond steps or finds no operating point at -40 C.
.options method=gear noopiter rshunt=1e10

* ---------------------------------------------------------------------------
* Reference and divided clock
* ---------------------------------------------------------------------------

* A zero-error set-up cycle puts the PFD in a known state. The inverted
* sources are held low for 0.4 ns after each edge, behind kit inverters.
.param edge         = 20p
.param high         = 0.4n
.param setup        = {0.4n - edge/2}
.param ref_measured = {measured - edge/2}
.param div_measured = {measured + error - edge/2}
.if (quiet == 1)
Vref_src ref_src 0 pwl(0 {vdd}
+ {setup} {vdd} {setup + edge} 0 {setup + high} 0 {setup + high + edge} {vdd})
Vdiv_src div_src 0 pwl(0 {vdd}
+ {setup} {vdd} {setup + edge} 0 {setup + high} 0 {setup + high + edge} {vdd})
.else
Vref_src ref_src 0 pwl(0 {vdd}
+ {setup} {vdd} {setup + edge} 0 {setup + high} 0 {setup + high + edge} {vdd}
+ {ref_measured} {vdd} {ref_measured + edge} 0 {ref_measured + high} 0 {ref_measured + high + edge} {vdd})
Vdiv_src div_src 0 pwl(0 {vdd}
+ {setup} {vdd} {setup + edge} 0 {setup + high} 0 {setup + high + edge} {vdd}
+ {div_measured} {vdd} {div_measured + edge} 0 {div_measured + high} 0 {div_measured + high + edge} {vdd})
.endif
Xref_drv 0 vdd ref_src ref INVx2_ASAP7_75t_R
Xdiv_drv 0 vdd div_src div INVx2_ASAP7_75t_R
Cw_ref   ref 0 {0.15f*wscale}
Cw_div   div 0 {0.15f*wscale}
Xpfd     vdd 0 ref div vdd up upb dn dnb pfd

* routes from pfd to steer
Croute_up  up  0 {0.5f*wscale}
Croute_upb upb 0 {0.5f*wscale}
Croute_dn  dn  0 {0.5f*wscale}
Croute_dnb dnb 0 {0.5f*wscale}

* steering source, its current into ctl through an ammeter
Vsteer_i ctl_steer ctl 0
Xsteer   vdd 0 ctl_steer ctlp vdd up upb dn dnb steer
.save v(clk) v(ref) v(div) v(up) v(dn) i(vsteer_i)

.control
set noaskquit
tran 0.1p 4.9n 0 $&ceiling
write pulse.raw v(clk) v(ref) v(div) v(up) v(dn) i(vsteer_i)
.endc
.end
