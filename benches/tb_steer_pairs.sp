* steering transient of the ring fed by its DACs, pulse pairs on up and dn
* ---------------------------------------------------------------------------
* tb_steer_pairs.sp    edge shift of PFD-like steering pulse pairs
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

* code of the ring's mid code, band 16 and fine 256
.param band = 16
.param fine = 256

* Pulse pairs as the PFD makes them near lock. Both inputs are on for the
* PFD's overlap at 50 ps of skew (16.77 ps at tt), one of them rising 2, 6 or
* 10 ps earlier in later pairs, and both fall together. up_onK and dn_onK are
* the rises of pair K and offK its fall, with edges of 5 ps.
.param edge    = 5e-12
.param up_on0  = 1e-09
.param dn_on0  = 1e-09
.param off0    = 1.01677e-09
.param up_on1  = 2.25e-09
.param dn_on1  = 2.252e-09
.param off1    = 2.26877e-09
.param up_on2  = 3.502e-09
.param dn_on2  = 3.5e-09
.param off2    = 3.51877e-09
.param up_on3  = 4.75e-09
.param dn_on3  = 4.756e-09
.param off3    = 4.77277e-09
.param up_on4  = 6.006e-09
.param dn_on4  = 6e-09
.param off4    = 6.02277e-09
.param up_on5  = 7.25e-09
.param dn_on5  = 7.26e-09
.param off5    = 7.27677e-09
.param up_on6  = 8.51e-09
.param dn_on6  = 8.5e-09
.param off6    = 8.52677e-09
.param stop    = 9.75e-09
.param ceiling = 1e-12
.csparam stop    = {stop}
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
* Steering source and its drivers
* ---------------------------------------------------------------------------

* Each input comes from a source behind two slvt inverters, which also give
* its complement.
Vprop   prop 0 {vdd}
Vup_l   up_l 0 pwl(0 0
+ {up_on0} 0 {up_on0 + edge} {vdd} {off0} {vdd} {off0 + edge} 0
+ {up_on1} 0 {up_on1 + edge} {vdd} {off1} {vdd} {off1 + edge} 0
+ {up_on2} 0 {up_on2 + edge} {vdd} {off2} {vdd} {off2 + edge} 0
+ {up_on3} 0 {up_on3 + edge} {vdd} {off3} {vdd} {off3 + edge} 0
+ {up_on4} 0 {up_on4 + edge} {vdd} {off4} {vdd} {off4 + edge} 0
+ {up_on5} 0 {up_on5 + edge} {vdd} {off5} {vdd} {off5 + edge} 0
+ {up_on6} 0 {up_on6 + edge} {vdd} {off6} {vdd} {off6 + edge} 0)
Nupbn   upb  up_l 0   0   nmos_slvt l=20n nfin=4
Nupbp   upb  up_l vdd vdd pmos_slvt l=20n nfin=4
Nupn    up   upb  0   0   nmos_slvt l=20n nfin=4
Nupp    up   upb  vdd vdd pmos_slvt l=20n nfin=4
Vdn_l   dn_l 0 pwl(0 0
+ {dn_on0} 0 {dn_on0 + edge} {vdd} {off0} {vdd} {off0 + edge} 0
+ {dn_on1} 0 {dn_on1 + edge} {vdd} {off1} {vdd} {off1 + edge} 0
+ {dn_on2} 0 {dn_on2 + edge} {vdd} {off2} {vdd} {off2 + edge} 0
+ {dn_on3} 0 {dn_on3 + edge} {vdd} {off3} {vdd} {off3 + edge} 0
+ {dn_on4} 0 {dn_on4 + edge} {vdd} {off4} {vdd} {off4 + edge} 0
+ {dn_on5} 0 {dn_on5 + edge} {vdd} {off5} {vdd} {off5 + edge} 0
+ {dn_on6} 0 {dn_on6 + edge} {vdd} {off6} {vdd} {off6 + edge} 0)
Ndnbn   dnb  dn_l 0   0   nmos_slvt l=20n nfin=4
Ndnbp   dnb  dn_l vdd vdd pmos_slvt l=20n nfin=4
Ndnn    dn   dnb  0   0   nmos_slvt l=20n nfin=4
Ndnp    dn   dnb  vdd vdd pmos_slvt l=20n nfin=4
Xsteer  vdd 0 ctl ctlp prop up upb dn dnb steer

* local wiring of the pulse nets, as in the top level
Cwup    up   0 {0.15f*wscale}
Cwupb   upb  0 {0.15f*wscale}
Cwdn    dn   0 {0.15f*wscale}
Cwdnb   dnb  0 {0.15f*wscale}

.save v(clk) v(up) v(dn)

.control
set noaskquit
tran 0.1p $&stop 0 $&ceiling
write steer_pairs.raw v(clk) v(up) v(dn)
.endc
.end
