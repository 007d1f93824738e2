* loop: oscillator and its tuning at one band and fine code, open loop
* ---------------------------------------------------------------------------
* tb_loop_open.sp    ring frequency and control current at fixed codes
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include kit_cells.spice

.param band  = 22
.param fine  = 274
.param tstep = 2.0e-12

* The divide-by-2 loads the ring's clock through its clock driver alone,
* copied from div2.sp, so the ring runs as in the whole loop at a third of
* the devices.
.subckt div2_clock vdd vss clk hold
Ncan      ca      clk     vss     vss  nmos_lvt  l=20n nfin=2   $ light load on the ring
Ncap      ca      clk     vdd     vdd  pmos_lvt  l=20n nfin=2
Ncbn      cb      ca      vss     vss  nmos_lvt  l=20n nfin=2
Ncbp      cb      ca      vdd     vdd  pmos_lvt  l=20n nfin=2
Nhbn      holdb   hold    vss     vss  nmos_lvt  l=20n nfin=1   $ static
Nhbp      holdb   hold    vdd     vdd  pmos_lvt  l=20n nfin=1
Ngn1p     gn      ca      vdd     vdd  pmos_lvt  l=20n nfin=2   $ parallel pull-up gives the fast turn-on edge
Ngn2p     gn      holdb   vdd     vdd  pmos_lvt  l=20n nfin=2
Ngn1n     gn      ca      gnx     vss  nmos_lvt  l=20n nfin=4   $ series pair doubled
Ngn2n     gnx     holdb   vss     vss  nmos_lvt  l=20n nfin=4
Ngp1n     gp      cb      vss     vss  nmos_lvt  l=20n nfin=2   $ parallel pull-down gives the fast turn-on edge
Ngp2n     gp      hold    vss     vss  nmos_lvt  l=20n nfin=2
Ngp1p     gp      cb      gpx     vdd  pmos_lvt  l=20n nfin=4   $ series pair doubled
Ngp2p     gpx     hold    vdd     vdd  pmos_lvt  l=20n nfin=4
Cw_ca ca vss {0.15f*wscale}
Cw_cb cb vss {0.15f*wscale}
Cw_gn gn vss {0.15f*wscale}
Cw_gnx gnx vss {0.15f*wscale}
Cw_gp gp vss {0.15f*wscale}
Cw_gpx gpx vss {0.15f*wscale}
Cw_holdb holdb vss {0.15f*wscale}
.ends div2_clock

* ---------------------------------------------------------------------------
* Supply, codes and start
* ---------------------------------------------------------------------------

Vdd      vdd    0 {vdd}

* code lines, decoded as the logic does: unit line k is on from a fine code
* of 32 (k + 1)
Vband0   band0  0 {vdd*(band - 2*floor(band/2))}
Vband1   band1  0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vband2   band2  0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vband3   band3  0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vband4   band4  0 {vdd*(floor(band/16) - 2*floor(band/32))}
Vbin0    bin0   0 {vdd*(fine - 2*floor(fine/2))}
Vbin1    bin1   0 {vdd*(floor(fine/2) - 2*floor(fine/4))}
Vbin2    bin2   0 {vdd*(floor(fine/4) - 2*floor(fine/8))}
Vbin3    bin3   0 {vdd*(floor(fine/8) - 2*floor(fine/16))}
Vbin4    bin4   0 {vdd*(floor(fine/16) - 2*floor(fine/32))}
Vunit0   unit0  0 {vdd*(fine >= 32)}
Vunit1   unit1  0 {vdd*(fine >= 64)}
Vunit2   unit2  0 {vdd*(fine >= 96)}
Vunit3   unit3  0 {vdd*(fine >= 128)}
Vunit4   unit4  0 {vdd*(fine >= 160)}
Vunit5   unit5  0 {vdd*(fine >= 192)}
Vunit6   unit6  0 {vdd*(fine >= 224)}
Vunit7   unit7  0 {vdd*(fine >= 256)}
Vunit8   unit8  0 {vdd*(fine >= 288)}
Vunit9   unit9  0 {vdd*(fine >= 320)}
Vunit10  unit10 0 {vdd*(fine >= 352)}
Vunit11  unit11 0 {vdd*(fine >= 384)}
Vunit12  unit12 0 {vdd*(fine >= 416)}
Vunit13  unit13 0 {vdd*(fine >= 448)}
Vunit14  unit14 0 {vdd*(fine >= 480)}

* osc_en rises after the operating point to start the ring
Vosc_en  osc_en_n 0 pwl(0 {vdd} 20p {vdd} 35p 0)
Xinv_osc 0 vdd osc_en_n osc_en INVx1_ASAP7_75t_R

* ---------------------------------------------------------------------------
* Oscillator, its tuning and loads
* ---------------------------------------------------------------------------

* The steering source is parked, prop_en low with up and dn idle.
Xbias    vdd 0 nbias pbias bias
Xband    vdd 0 pbias band0 band1 band2 band3 band4 ctl_dac bandref band_dac
Xfine    vdd 0 bandref bin0 bin1 bin2 bin3 bin4 unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14 ctl_dac fine_dac
Vsense   ctl_dac ctl 0
Xsteer   vdd 0 ctl ctlp 0 0 vdd 0 vdd steer
Xring    vdd 0 ctl ctlp osc_en clk ring
Xoutbuf  vdd 0 clk clk_out outbuf
Xclock   vdd 0 clk 0 div2_clock
Cload    clk_out 0 20f
Cw_nbias nbias 0 {0.15f*wscale}
Cw_pbias pbias 0 {0.15f*wscale}
Cw_bandref bandref 0 {0.15f*wscale}
Cw_ctl ctl 0 {0.15f*wscale}
Cw_ctlp ctlp 0 {0.15f*wscale}
Cw_clk clk 0 {0.15f*wscale}

.options method=trap
.tran {tstep} 6.000000e-09 0 {tstep}
.save v(clk_out) i(vsense)
.control
set filetype=binary
run
write open.raw
.endc
.end
