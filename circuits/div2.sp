* ---------------------------------------------------------------------------
* div2.sp    process-compensated dynamic divide-by-2
* ---------------------------------------------------------------------------

.subckt div2 vdd vss clk hold leg0 leg1 leg2 leg3 out

* ----------------------------------------------------------------------
* Clock driver and hold
* ----------------------------------------------------------------------
* clk high or hold high turns the gate on
Ncan      ca      clk     vss     vss  nmos_lvt  l=20n nfin=2   $ light load on the ring
Ncap      ca      clk     vdd     vdd  pmos_lvt  l=20n nfin=2
Ncbn      cb      ca      vss     vss  nmos_lvt  l=20n nfin=2
Ncbp      cb      ca      vdd     vdd  pmos_lvt  l=20n nfin=2
Nhbn      holdb   hold    vss     vss  nmos_lvt  l=20n nfin=1   $ static
Nhbp      holdb   hold    vdd     vdd  pmos_lvt  l=20n nfin=1
* gn = clk | hold
Ngn1p     gn      ca      vdd     vdd  pmos_lvt  l=20n nfin=2   $ parallel pull-up gives the fast turn-on edge
Ngn2p     gn      holdb   vdd     vdd  pmos_lvt  l=20n nfin=2
Ngn1n     gn      ca      gnx     vss  nmos_lvt  l=20n nfin=4   $ series pair doubled
Ngn2n     gnx     holdb   vss     vss  nmos_lvt  l=20n nfin=4
* gp = !(clk | hold), same stage count as gn
Ngp1n     gp      cb      vss     vss  nmos_lvt  l=20n nfin=2   $ parallel pull-down gives the fast turn-on edge
Ngp2n     gp      hold    vss     vss  nmos_lvt  l=20n nfin=2
Ngp1p     gp      cb      gpx     vdd  pmos_lvt  l=20n nfin=4   $ series pair doubled
Ngp2p     gpx     hold    vdd     vdd  pmos_lvt  l=20n nfin=4

* ----------------------------------------------------------------------
* Transmission gate closing the ring
* ----------------------------------------------------------------------
Ntgn      a       gn      b       vss  nmos_lvt  l=20n nfin=2   $ small, so b is a light dynamic node
Ntgp      a       gp      b       vdd  pmos_lvt  l=20n nfin=2

* ----------------------------------------------------------------------
* Leg decode
* ----------------------------------------------------------------------
Nlb0n     legb0   leg0    vss     vss  nmos_lvt  l=20n nfin=1
Nlb0p     legb0   leg0    vdd     vdd  pmos_lvt  l=20n nfin=1
Nlb1n     legb1   leg1    vss     vss  nmos_lvt  l=20n nfin=1
Nlb1p     legb1   leg1    vdd     vdd  pmos_lvt  l=20n nfin=1
Nlb2n     legb2   leg2    vss     vss  nmos_lvt  l=20n nfin=1
Nlb2p     legb2   leg2    vdd     vdd  pmos_lvt  l=20n nfin=1
Nlb3n     legb3   leg3    vss     vss  nmos_lvt  l=20n nfin=1
Nlb3p     legb3   leg3    vdd     vdd  pmos_lvt  l=20n nfin=1

* ----------------------------------------------------------------------
* Delay element 1
* ----------------------------------------------------------------------
* inverter
Ni1n      c1      b       sn1     vss  nmos_lvt  l=20n nfin=96  $ gate load that puts the trim target mid-code
Ni1p      c1      b       sp1     vdd  pmos_lvt  l=20n nfin=96
* always-on base
Nb1n0     sn1     vdd     b1n     vss  nmos_sram l=20n nfin=6   $ 6 units put code 0 under the target at ff and code 15 over it at ss
Nb1n1     b1n     vdd     vss     vss  nmos_sram l=20n nfin=6
Nb1p0     sp1     vss     b1p     vdd  pmos_sram l=20n nfin=6   $ matches the NMOS side fin for fin
Nb1p1     b1p     vss     vdd     vdd  pmos_sram l=20n nfin=6
* binary-weighted legs
Nl10n0    sn1     leg0    l10n    vss  nmos_sram l=20n nfin=1   $ sram pair, the weakest unit of two in series
Nl10n1    l10n    leg0    vss     vss  nmos_sram l=20n nfin=1
Nl10p0    sp1     legb0   l10p    vdd  pmos_sram l=20n nfin=1
Nl10p1    l10p    legb0   vdd     vdd  pmos_sram l=20n nfin=1
Nl11n0    sn1     leg1    l11n    vss  nmos_sram l=20n nfin=2
Nl11n1    l11n    leg1    vss     vss  nmos_sram l=20n nfin=2
Nl11p0    sp1     legb1   l11p    vdd  pmos_sram l=20n nfin=2
Nl11p1    l11p    legb1   vdd     vdd  pmos_sram l=20n nfin=2
Nl12n0    sn1     leg2    l12n    vss  nmos_sram l=20n nfin=4
Nl12n1    l12n    leg2    vss     vss  nmos_sram l=20n nfin=4
Nl12p0    sp1     legb2   l12p    vdd  pmos_sram l=20n nfin=4
Nl12p1    l12p    legb2   vdd     vdd  pmos_sram l=20n nfin=4
Nl13n0    sn1     leg3    l13n    vss  nmos_sram l=20n nfin=8
Nl13n1    l13n    leg3    vss     vss  nmos_sram l=20n nfin=8
Nl13p0    sp1     legb3   l13p    vdd  pmos_sram l=20n nfin=8
Nl13p1    l13p    legb3   vdd     vdd  pmos_sram l=20n nfin=8

* ----------------------------------------------------------------------
* Delay element 2
* ----------------------------------------------------------------------
* inverter
Ni2n      c2      c1      sn2     vss  nmos_lvt  l=20n nfin=96
Ni2p      c2      c1      sp2     vdd  pmos_lvt  l=20n nfin=96
* always-on base
Nb2n0     sn2     vdd     b2n     vss  nmos_sram l=20n nfin=6
Nb2n1     b2n     vdd     vss     vss  nmos_sram l=20n nfin=6
Nb2p0     sp2     vss     b2p     vdd  pmos_sram l=20n nfin=6
Nb2p1     b2p     vss     vdd     vdd  pmos_sram l=20n nfin=6
* binary-weighted legs
Nl20n0    sn2     leg0    l20n    vss  nmos_sram l=20n nfin=1
Nl20n1    l20n    leg0    vss     vss  nmos_sram l=20n nfin=1
Nl20p0    sp2     legb0   l20p    vdd  pmos_sram l=20n nfin=1
Nl20p1    l20p    legb0   vdd     vdd  pmos_sram l=20n nfin=1
Nl21n0    sn2     leg1    l21n    vss  nmos_sram l=20n nfin=2
Nl21n1    l21n    leg1    vss     vss  nmos_sram l=20n nfin=2
Nl21p0    sp2     legb1   l21p    vdd  pmos_sram l=20n nfin=2
Nl21p1    l21p    legb1   vdd     vdd  pmos_sram l=20n nfin=2
Nl22n0    sn2     leg2    l22n    vss  nmos_sram l=20n nfin=4
Nl22n1    l22n    leg2    vss     vss  nmos_sram l=20n nfin=4
Nl22p0    sp2     legb2   l22p    vdd  pmos_sram l=20n nfin=4
Nl22p1    l22p    legb2   vdd     vdd  pmos_sram l=20n nfin=4
Nl23n0    sn2     leg3    l23n    vss  nmos_sram l=20n nfin=8
Nl23n1    l23n    leg3    vss     vss  nmos_sram l=20n nfin=8
Nl23p0    sp2     legb3   l23p    vdd  pmos_sram l=20n nfin=8
Nl23p1    l23p    legb3   vdd     vdd  pmos_sram l=20n nfin=8

* ----------------------------------------------------------------------
* Delay element 3
* ----------------------------------------------------------------------
* inverter
Ni3n      a       c2      sn3     vss  nmos_lvt  l=20n nfin=96
Ni3p      a       c2      sp3     vdd  pmos_lvt  l=20n nfin=96
* always-on base
Nb3n0     sn3     vdd     b3n     vss  nmos_sram l=20n nfin=6
Nb3n1     b3n     vdd     vss     vss  nmos_sram l=20n nfin=6
Nb3p0     sp3     vss     b3p     vdd  pmos_sram l=20n nfin=6
Nb3p1     b3p     vss     vdd     vdd  pmos_sram l=20n nfin=6
* binary-weighted legs
Nl30n0    sn3     leg0    l30n    vss  nmos_sram l=20n nfin=1
Nl30n1    l30n    leg0    vss     vss  nmos_sram l=20n nfin=1
Nl30p0    sp3     legb0   l30p    vdd  pmos_sram l=20n nfin=1
Nl30p1    l30p    legb0   vdd     vdd  pmos_sram l=20n nfin=1
Nl31n0    sn3     leg1    l31n    vss  nmos_sram l=20n nfin=2
Nl31n1    l31n    leg1    vss     vss  nmos_sram l=20n nfin=2
Nl31p0    sp3     legb1   l31p    vdd  pmos_sram l=20n nfin=2
Nl31p1    l31p    legb1   vdd     vdd  pmos_sram l=20n nfin=2
Nl32n0    sn3     leg2    l32n    vss  nmos_sram l=20n nfin=4
Nl32n1    l32n    leg2    vss     vss  nmos_sram l=20n nfin=4
Nl32p0    sp3     legb2   l32p    vdd  pmos_sram l=20n nfin=4
Nl32p1    l32p    legb2   vdd     vdd  pmos_sram l=20n nfin=4
Nl33n0    sn3     leg3    l33n    vss  nmos_sram l=20n nfin=8
Nl33n1    l33n    leg3    vss     vss  nmos_sram l=20n nfin=8
Nl33p0    sp3     legb3   l33p    vdd  pmos_sram l=20n nfin=8
Nl33p1    l33p    legb3   vdd     vdd  pmos_sram l=20n nfin=8

* ----------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------
No1n      o1      c1      vss     vss  nmos_lvt  l=20n nfin=1   $ minimum tap on c1
No1p      o1      c1      vdd     vdd  pmos_lvt  l=20n nfin=1
No2n      out     o1      vss     vss  nmos_lvt  l=20n nfin=4   $ drives div789
No2p      out     o1      vdd     vdd  pmos_lvt  l=20n nfin=4

* ----------------------------------------------------------------------
* Local wiring
* ----------------------------------------------------------------------
Cwca      ca      vss {0.15f*wscale}
Cwcb      cb      vss {0.15f*wscale}
Cwholdb   holdb   vss {0.15f*wscale}
Cwgn      gn      vss {0.15f*wscale}
Cwgnx     gnx     vss {0.15f*wscale}
Cwgp      gp      vss {0.15f*wscale}
Cwgpx     gpx     vss {0.15f*wscale}
Cwa       a       vss {0.15f*wscale}
Cwb       b       vss {0.15f*wscale}
Cwlegb0   legb0   vss {0.15f*wscale}
Cwlegb1   legb1   vss {0.15f*wscale}
Cwlegb2   legb2   vss {0.15f*wscale}
Cwlegb3   legb3   vss {0.15f*wscale}
Cwc1      c1      vss {0.15f*wscale}
Cwsn1     sn1     vss {0.15f*wscale}
Cwsp1     sp1     vss {0.15f*wscale}
Cwb1n     b1n     vss {0.15f*wscale}
Cwb1p     b1p     vss {0.15f*wscale}
Cwl10n    l10n    vss {0.15f*wscale}
Cwl10p    l10p    vss {0.15f*wscale}
Cwl11n    l11n    vss {0.15f*wscale}
Cwl11p    l11p    vss {0.15f*wscale}
Cwl12n    l12n    vss {0.15f*wscale}
Cwl12p    l12p    vss {0.15f*wscale}
Cwl13n    l13n    vss {0.15f*wscale}
Cwl13p    l13p    vss {0.15f*wscale}
Cwc2      c2      vss {0.15f*wscale}
Cwsn2     sn2     vss {0.15f*wscale}
Cwsp2     sp2     vss {0.15f*wscale}
Cwb2n     b2n     vss {0.15f*wscale}
Cwb2p     b2p     vss {0.15f*wscale}
Cwl20n    l20n    vss {0.15f*wscale}
Cwl20p    l20p    vss {0.15f*wscale}
Cwl21n    l21n    vss {0.15f*wscale}
Cwl21p    l21p    vss {0.15f*wscale}
Cwl22n    l22n    vss {0.15f*wscale}
Cwl22p    l22p    vss {0.15f*wscale}
Cwl23n    l23n    vss {0.15f*wscale}
Cwl23p    l23p    vss {0.15f*wscale}
Cwsn3     sn3     vss {0.15f*wscale}
Cwsp3     sp3     vss {0.15f*wscale}
Cwb3n     b3n     vss {0.15f*wscale}
Cwb3p     b3p     vss {0.15f*wscale}
Cwl30n    l30n    vss {0.15f*wscale}
Cwl30p    l30p    vss {0.15f*wscale}
Cwl31n    l31n    vss {0.15f*wscale}
Cwl31p    l31p    vss {0.15f*wscale}
Cwl32n    l32n    vss {0.15f*wscale}
Cwl32p    l32p    vss {0.15f*wscale}
Cwl33n    l33n    vss {0.15f*wscale}
Cwl33p    l33p    vss {0.15f*wscale}
Cwo1      o1      vss {0.15f*wscale}

.ends div2
