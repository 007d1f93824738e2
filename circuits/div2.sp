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
Ni1n      c1      b       sn1     vss  nmos_lvt  l=20n nfin=48   $ wide, so its gate load sets the delay
Ni1p      c1      b       sp1     vdd  pmos_lvt  l=20n nfin=48
* always-on base
Nb1n0     sn1     vdd     b1n_1   vss  nmos_rvt  l=20n nfin=5   $ four in series for a weak unit
Nb1n1     b1n_1   vdd     b1n_2   vss  nmos_rvt  l=20n nfin=5
Nb1n2     b1n_2   vdd     b1n_3   vss  nmos_rvt  l=20n nfin=5
Nb1n3     b1n_3   vdd     vss     vss  nmos_rvt  l=20n nfin=5
Nb1p0     sp1     vss     b1p_1   vdd  pmos_rvt  l=20n nfin=5
Nb1p1     b1p_1   vss     b1p_2   vdd  pmos_rvt  l=20n nfin=5
Nb1p2     b1p_2   vss     b1p_3   vdd  pmos_rvt  l=20n nfin=5
Nb1p3     b1p_3   vss     vdd     vdd  pmos_rvt  l=20n nfin=5
* binary-weighted legs
Nl10n0    sn1     leg0    l10n_1  vss  nmos_rvt  l=20n nfin=1
Nl10n1    l10n_1  leg0    l10n_2  vss  nmos_rvt  l=20n nfin=1
Nl10n2    l10n_2  leg0    l10n_3  vss  nmos_rvt  l=20n nfin=1
Nl10n3    l10n_3  leg0    vss     vss  nmos_rvt  l=20n nfin=1
Nl10p0    sp1     legb0   l10p_1  vdd  pmos_rvt  l=20n nfin=1
Nl10p1    l10p_1  legb0   l10p_2  vdd  pmos_rvt  l=20n nfin=1
Nl10p2    l10p_2  legb0   l10p_3  vdd  pmos_rvt  l=20n nfin=1
Nl10p3    l10p_3  legb0   vdd     vdd  pmos_rvt  l=20n nfin=1
Nl11n0    sn1     leg1    l11n_1  vss  nmos_rvt  l=20n nfin=2
Nl11n1    l11n_1  leg1    l11n_2  vss  nmos_rvt  l=20n nfin=2
Nl11n2    l11n_2  leg1    l11n_3  vss  nmos_rvt  l=20n nfin=2
Nl11n3    l11n_3  leg1    vss     vss  nmos_rvt  l=20n nfin=2
Nl11p0    sp1     legb1   l11p_1  vdd  pmos_rvt  l=20n nfin=2
Nl11p1    l11p_1  legb1   l11p_2  vdd  pmos_rvt  l=20n nfin=2
Nl11p2    l11p_2  legb1   l11p_3  vdd  pmos_rvt  l=20n nfin=2
Nl11p3    l11p_3  legb1   vdd     vdd  pmos_rvt  l=20n nfin=2
Nl12n0    sn1     leg2    l12n_1  vss  nmos_rvt  l=20n nfin=4
Nl12n1    l12n_1  leg2    l12n_2  vss  nmos_rvt  l=20n nfin=4
Nl12n2    l12n_2  leg2    l12n_3  vss  nmos_rvt  l=20n nfin=4
Nl12n3    l12n_3  leg2    vss     vss  nmos_rvt  l=20n nfin=4
Nl12p0    sp1     legb2   l12p_1  vdd  pmos_rvt  l=20n nfin=4
Nl12p1    l12p_1  legb2   l12p_2  vdd  pmos_rvt  l=20n nfin=4
Nl12p2    l12p_2  legb2   l12p_3  vdd  pmos_rvt  l=20n nfin=4
Nl12p3    l12p_3  legb2   vdd     vdd  pmos_rvt  l=20n nfin=4
Nl13n0    sn1     leg3    l13n_1  vss  nmos_rvt  l=20n nfin=8
Nl13n1    l13n_1  leg3    l13n_2  vss  nmos_rvt  l=20n nfin=8
Nl13n2    l13n_2  leg3    l13n_3  vss  nmos_rvt  l=20n nfin=8
Nl13n3    l13n_3  leg3    vss     vss  nmos_rvt  l=20n nfin=8
Nl13p0    sp1     legb3   l13p_1  vdd  pmos_rvt  l=20n nfin=8
Nl13p1    l13p_1  legb3   l13p_2  vdd  pmos_rvt  l=20n nfin=8
Nl13p2    l13p_2  legb3   l13p_3  vdd  pmos_rvt  l=20n nfin=8
Nl13p3    l13p_3  legb3   vdd     vdd  pmos_rvt  l=20n nfin=8

* ----------------------------------------------------------------------
* Delay element 2
* ----------------------------------------------------------------------
* inverter
Ni2n      c2      c1      sn2     vss  nmos_lvt  l=20n nfin=48
Ni2p      c2      c1      sp2     vdd  pmos_lvt  l=20n nfin=48
* always-on base
Nb2n0     sn2     vdd     b2n_1   vss  nmos_rvt  l=20n nfin=5
Nb2n1     b2n_1   vdd     b2n_2   vss  nmos_rvt  l=20n nfin=5
Nb2n2     b2n_2   vdd     b2n_3   vss  nmos_rvt  l=20n nfin=5
Nb2n3     b2n_3   vdd     vss     vss  nmos_rvt  l=20n nfin=5
Nb2p0     sp2     vss     b2p_1   vdd  pmos_rvt  l=20n nfin=5
Nb2p1     b2p_1   vss     b2p_2   vdd  pmos_rvt  l=20n nfin=5
Nb2p2     b2p_2   vss     b2p_3   vdd  pmos_rvt  l=20n nfin=5
Nb2p3     b2p_3   vss     vdd     vdd  pmos_rvt  l=20n nfin=5
* binary-weighted legs
Nl20n0    sn2     leg0    l20n_1  vss  nmos_rvt  l=20n nfin=1
Nl20n1    l20n_1  leg0    l20n_2  vss  nmos_rvt  l=20n nfin=1
Nl20n2    l20n_2  leg0    l20n_3  vss  nmos_rvt  l=20n nfin=1
Nl20n3    l20n_3  leg0    vss     vss  nmos_rvt  l=20n nfin=1
Nl20p0    sp2     legb0   l20p_1  vdd  pmos_rvt  l=20n nfin=1
Nl20p1    l20p_1  legb0   l20p_2  vdd  pmos_rvt  l=20n nfin=1
Nl20p2    l20p_2  legb0   l20p_3  vdd  pmos_rvt  l=20n nfin=1
Nl20p3    l20p_3  legb0   vdd     vdd  pmos_rvt  l=20n nfin=1
Nl21n0    sn2     leg1    l21n_1  vss  nmos_rvt  l=20n nfin=2
Nl21n1    l21n_1  leg1    l21n_2  vss  nmos_rvt  l=20n nfin=2
Nl21n2    l21n_2  leg1    l21n_3  vss  nmos_rvt  l=20n nfin=2
Nl21n3    l21n_3  leg1    vss     vss  nmos_rvt  l=20n nfin=2
Nl21p0    sp2     legb1   l21p_1  vdd  pmos_rvt  l=20n nfin=2
Nl21p1    l21p_1  legb1   l21p_2  vdd  pmos_rvt  l=20n nfin=2
Nl21p2    l21p_2  legb1   l21p_3  vdd  pmos_rvt  l=20n nfin=2
Nl21p3    l21p_3  legb1   vdd     vdd  pmos_rvt  l=20n nfin=2
Nl22n0    sn2     leg2    l22n_1  vss  nmos_rvt  l=20n nfin=4
Nl22n1    l22n_1  leg2    l22n_2  vss  nmos_rvt  l=20n nfin=4
Nl22n2    l22n_2  leg2    l22n_3  vss  nmos_rvt  l=20n nfin=4
Nl22n3    l22n_3  leg2    vss     vss  nmos_rvt  l=20n nfin=4
Nl22p0    sp2     legb2   l22p_1  vdd  pmos_rvt  l=20n nfin=4
Nl22p1    l22p_1  legb2   l22p_2  vdd  pmos_rvt  l=20n nfin=4
Nl22p2    l22p_2  legb2   l22p_3  vdd  pmos_rvt  l=20n nfin=4
Nl22p3    l22p_3  legb2   vdd     vdd  pmos_rvt  l=20n nfin=4
Nl23n0    sn2     leg3    l23n_1  vss  nmos_rvt  l=20n nfin=8
Nl23n1    l23n_1  leg3    l23n_2  vss  nmos_rvt  l=20n nfin=8
Nl23n2    l23n_2  leg3    l23n_3  vss  nmos_rvt  l=20n nfin=8
Nl23n3    l23n_3  leg3    vss     vss  nmos_rvt  l=20n nfin=8
Nl23p0    sp2     legb3   l23p_1  vdd  pmos_rvt  l=20n nfin=8
Nl23p1    l23p_1  legb3   l23p_2  vdd  pmos_rvt  l=20n nfin=8
Nl23p2    l23p_2  legb3   l23p_3  vdd  pmos_rvt  l=20n nfin=8
Nl23p3    l23p_3  legb3   vdd     vdd  pmos_rvt  l=20n nfin=8

* ----------------------------------------------------------------------
* Delay element 3
* ----------------------------------------------------------------------
* inverter
Ni3n      a       c2      sn3     vss  nmos_lvt  l=20n nfin=48
Ni3p      a       c2      sp3     vdd  pmos_lvt  l=20n nfin=48
* always-on base
Nb3n0     sn3     vdd     b3n_1   vss  nmos_rvt  l=20n nfin=5
Nb3n1     b3n_1   vdd     b3n_2   vss  nmos_rvt  l=20n nfin=5
Nb3n2     b3n_2   vdd     b3n_3   vss  nmos_rvt  l=20n nfin=5
Nb3n3     b3n_3   vdd     vss     vss  nmos_rvt  l=20n nfin=5
Nb3p0     sp3     vss     b3p_1   vdd  pmos_rvt  l=20n nfin=5
Nb3p1     b3p_1   vss     b3p_2   vdd  pmos_rvt  l=20n nfin=5
Nb3p2     b3p_2   vss     b3p_3   vdd  pmos_rvt  l=20n nfin=5
Nb3p3     b3p_3   vss     vdd     vdd  pmos_rvt  l=20n nfin=5
* binary-weighted legs
Nl30n0    sn3     leg0    l30n_1  vss  nmos_rvt  l=20n nfin=1
Nl30n1    l30n_1  leg0    l30n_2  vss  nmos_rvt  l=20n nfin=1
Nl30n2    l30n_2  leg0    l30n_3  vss  nmos_rvt  l=20n nfin=1
Nl30n3    l30n_3  leg0    vss     vss  nmos_rvt  l=20n nfin=1
Nl30p0    sp3     legb0   l30p_1  vdd  pmos_rvt  l=20n nfin=1
Nl30p1    l30p_1  legb0   l30p_2  vdd  pmos_rvt  l=20n nfin=1
Nl30p2    l30p_2  legb0   l30p_3  vdd  pmos_rvt  l=20n nfin=1
Nl30p3    l30p_3  legb0   vdd     vdd  pmos_rvt  l=20n nfin=1
Nl31n0    sn3     leg1    l31n_1  vss  nmos_rvt  l=20n nfin=2
Nl31n1    l31n_1  leg1    l31n_2  vss  nmos_rvt  l=20n nfin=2
Nl31n2    l31n_2  leg1    l31n_3  vss  nmos_rvt  l=20n nfin=2
Nl31n3    l31n_3  leg1    vss     vss  nmos_rvt  l=20n nfin=2
Nl31p0    sp3     legb1   l31p_1  vdd  pmos_rvt  l=20n nfin=2
Nl31p1    l31p_1  legb1   l31p_2  vdd  pmos_rvt  l=20n nfin=2
Nl31p2    l31p_2  legb1   l31p_3  vdd  pmos_rvt  l=20n nfin=2
Nl31p3    l31p_3  legb1   vdd     vdd  pmos_rvt  l=20n nfin=2
Nl32n0    sn3     leg2    l32n_1  vss  nmos_rvt  l=20n nfin=4
Nl32n1    l32n_1  leg2    l32n_2  vss  nmos_rvt  l=20n nfin=4
Nl32n2    l32n_2  leg2    l32n_3  vss  nmos_rvt  l=20n nfin=4
Nl32n3    l32n_3  leg2    vss     vss  nmos_rvt  l=20n nfin=4
Nl32p0    sp3     legb2   l32p_1  vdd  pmos_rvt  l=20n nfin=4
Nl32p1    l32p_1  legb2   l32p_2  vdd  pmos_rvt  l=20n nfin=4
Nl32p2    l32p_2  legb2   l32p_3  vdd  pmos_rvt  l=20n nfin=4
Nl32p3    l32p_3  legb2   vdd     vdd  pmos_rvt  l=20n nfin=4
Nl33n0    sn3     leg3    l33n_1  vss  nmos_rvt  l=20n nfin=8
Nl33n1    l33n_1  leg3    l33n_2  vss  nmos_rvt  l=20n nfin=8
Nl33n2    l33n_2  leg3    l33n_3  vss  nmos_rvt  l=20n nfin=8
Nl33n3    l33n_3  leg3    vss     vss  nmos_rvt  l=20n nfin=8
Nl33p0    sp3     legb3   l33p_1  vdd  pmos_rvt  l=20n nfin=8
Nl33p1    l33p_1  legb3   l33p_2  vdd  pmos_rvt  l=20n nfin=8
Nl33p2    l33p_2  legb3   l33p_3  vdd  pmos_rvt  l=20n nfin=8
Nl33p3    l33p_3  legb3   vdd     vdd  pmos_rvt  l=20n nfin=8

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
Cwb1n_1   b1n_1   vss {0.15f*wscale}
Cwb1n_2   b1n_2   vss {0.15f*wscale}
Cwb1n_3   b1n_3   vss {0.15f*wscale}
Cwb1p_1   b1p_1   vss {0.15f*wscale}
Cwb1p_2   b1p_2   vss {0.15f*wscale}
Cwb1p_3   b1p_3   vss {0.15f*wscale}
Cwl10n_1  l10n_1  vss {0.15f*wscale}
Cwl10n_2  l10n_2  vss {0.15f*wscale}
Cwl10n_3  l10n_3  vss {0.15f*wscale}
Cwl10p_1  l10p_1  vss {0.15f*wscale}
Cwl10p_2  l10p_2  vss {0.15f*wscale}
Cwl10p_3  l10p_3  vss {0.15f*wscale}
Cwl11n_1  l11n_1  vss {0.15f*wscale}
Cwl11n_2  l11n_2  vss {0.15f*wscale}
Cwl11n_3  l11n_3  vss {0.15f*wscale}
Cwl11p_1  l11p_1  vss {0.15f*wscale}
Cwl11p_2  l11p_2  vss {0.15f*wscale}
Cwl11p_3  l11p_3  vss {0.15f*wscale}
Cwl12n_1  l12n_1  vss {0.15f*wscale}
Cwl12n_2  l12n_2  vss {0.15f*wscale}
Cwl12n_3  l12n_3  vss {0.15f*wscale}
Cwl12p_1  l12p_1  vss {0.15f*wscale}
Cwl12p_2  l12p_2  vss {0.15f*wscale}
Cwl12p_3  l12p_3  vss {0.15f*wscale}
Cwl13n_1  l13n_1  vss {0.15f*wscale}
Cwl13n_2  l13n_2  vss {0.15f*wscale}
Cwl13n_3  l13n_3  vss {0.15f*wscale}
Cwl13p_1  l13p_1  vss {0.15f*wscale}
Cwl13p_2  l13p_2  vss {0.15f*wscale}
Cwl13p_3  l13p_3  vss {0.15f*wscale}
Cwc2      c2      vss {0.15f*wscale}
Cwsn2     sn2     vss {0.15f*wscale}
Cwsp2     sp2     vss {0.15f*wscale}
Cwb2n_1   b2n_1   vss {0.15f*wscale}
Cwb2n_2   b2n_2   vss {0.15f*wscale}
Cwb2n_3   b2n_3   vss {0.15f*wscale}
Cwb2p_1   b2p_1   vss {0.15f*wscale}
Cwb2p_2   b2p_2   vss {0.15f*wscale}
Cwb2p_3   b2p_3   vss {0.15f*wscale}
Cwl20n_1  l20n_1  vss {0.15f*wscale}
Cwl20n_2  l20n_2  vss {0.15f*wscale}
Cwl20n_3  l20n_3  vss {0.15f*wscale}
Cwl20p_1  l20p_1  vss {0.15f*wscale}
Cwl20p_2  l20p_2  vss {0.15f*wscale}
Cwl20p_3  l20p_3  vss {0.15f*wscale}
Cwl21n_1  l21n_1  vss {0.15f*wscale}
Cwl21n_2  l21n_2  vss {0.15f*wscale}
Cwl21n_3  l21n_3  vss {0.15f*wscale}
Cwl21p_1  l21p_1  vss {0.15f*wscale}
Cwl21p_2  l21p_2  vss {0.15f*wscale}
Cwl21p_3  l21p_3  vss {0.15f*wscale}
Cwl22n_1  l22n_1  vss {0.15f*wscale}
Cwl22n_2  l22n_2  vss {0.15f*wscale}
Cwl22n_3  l22n_3  vss {0.15f*wscale}
Cwl22p_1  l22p_1  vss {0.15f*wscale}
Cwl22p_2  l22p_2  vss {0.15f*wscale}
Cwl22p_3  l22p_3  vss {0.15f*wscale}
Cwl23n_1  l23n_1  vss {0.15f*wscale}
Cwl23n_2  l23n_2  vss {0.15f*wscale}
Cwl23n_3  l23n_3  vss {0.15f*wscale}
Cwl23p_1  l23p_1  vss {0.15f*wscale}
Cwl23p_2  l23p_2  vss {0.15f*wscale}
Cwl23p_3  l23p_3  vss {0.15f*wscale}
Cwsn3     sn3     vss {0.15f*wscale}
Cwsp3     sp3     vss {0.15f*wscale}
Cwb3n_1   b3n_1   vss {0.15f*wscale}
Cwb3n_2   b3n_2   vss {0.15f*wscale}
Cwb3n_3   b3n_3   vss {0.15f*wscale}
Cwb3p_1   b3p_1   vss {0.15f*wscale}
Cwb3p_2   b3p_2   vss {0.15f*wscale}
Cwb3p_3   b3p_3   vss {0.15f*wscale}
Cwl30n_1  l30n_1  vss {0.15f*wscale}
Cwl30n_2  l30n_2  vss {0.15f*wscale}
Cwl30n_3  l30n_3  vss {0.15f*wscale}
Cwl30p_1  l30p_1  vss {0.15f*wscale}
Cwl30p_2  l30p_2  vss {0.15f*wscale}
Cwl30p_3  l30p_3  vss {0.15f*wscale}
Cwl31n_1  l31n_1  vss {0.15f*wscale}
Cwl31n_2  l31n_2  vss {0.15f*wscale}
Cwl31n_3  l31n_3  vss {0.15f*wscale}
Cwl31p_1  l31p_1  vss {0.15f*wscale}
Cwl31p_2  l31p_2  vss {0.15f*wscale}
Cwl31p_3  l31p_3  vss {0.15f*wscale}
Cwl32n_1  l32n_1  vss {0.15f*wscale}
Cwl32n_2  l32n_2  vss {0.15f*wscale}
Cwl32n_3  l32n_3  vss {0.15f*wscale}
Cwl32p_1  l32p_1  vss {0.15f*wscale}
Cwl32p_2  l32p_2  vss {0.15f*wscale}
Cwl32p_3  l32p_3  vss {0.15f*wscale}
Cwl33n_1  l33n_1  vss {0.15f*wscale}
Cwl33n_2  l33n_2  vss {0.15f*wscale}
Cwl33n_3  l33n_3  vss {0.15f*wscale}
Cwl33p_1  l33p_1  vss {0.15f*wscale}
Cwl33p_2  l33p_2  vss {0.15f*wscale}
Cwl33p_3  l33p_3  vss {0.15f*wscale}
Cwo1      o1      vss {0.15f*wscale}

.ends div2
