* ---------------------------------------------------------------------------
* ring.sp    three-stage current-starved ring oscillator
* ---------------------------------------------------------------------------

.subckt ring vdd vss ctl ctlp en clk

* ---------------------------------------------------------------------------
* Control devices
* ---------------------------------------------------------------------------

* diode at ctl, 30 fins keep ctl near 0.35 to 0.5 V over 80 to 305 uA
Nctl1     ctl     ctl     ctlmid   vss  nmos_lvt   l=20n  nfin=30
Nctl2     ctlmid  ctl     vss      vss  nmos_lvt   l=20n  nfin=30

* unity mirror into the PMOS diode
Nmir1     ctlp    ctl     mirmid   vss  nmos_lvt   l=20n  nfin=30
Nmir2     mirmid  ctl     vss      vss  nmos_lvt   l=20n  nfin=30

* PMOS diode, 80 fins for headroom at the PMOS starvers
Npdio1    ctlp    ctlp    pdiomid  vdd  pmos_lvt   l=20n  nfin=80
Npdio2    pdiomid ctlp    vdd      vdd  pmos_lvt   l=20n  nfin=80

* ---------------------------------------------------------------------------
* Stage 1, gated by en
* ---------------------------------------------------------------------------

* starvers at 6 times the control current
Npsrc1a   ptail1  ctlp    vdd      vdd  pmos_lvt   l=20n  nfin=480
Npsrc1b   top1    ctlp    ptail1   vdd  pmos_lvt   l=20n  nfin=480
Nnsnk1a   ntail1  ctl     vss      vss  nmos_lvt   l=20n  nfin=180
Nnsnk1b   foot1   ctl     ntail1   vss  nmos_lvt   l=20n  nfin=180

* switches sized for the load that sets the frequency
Npsw1     osc1    osc3    top1     vdd  pmos_slvt  l=20n  nfin=536
Nnsw1     osc1    osc3    gate1    vss  nmos_slvt  l=20n  nfin=536

* en low cuts the pull-down and holds osc1 high, so the ring stops
Nnen1     gate1   enable  foot1    vss  nmos_slvt  l=20n  nfin=1120
Npen1     osc1    enable  vdd      vdd  pmos_slvt  l=20n  nfin=2

* local drive for the wide enable device keeps its gate off the en net
Npenb     enb     en      vdd      vdd  pmos_slvt  l=20n  nfin=2
Nnenb     enb     en      vss      vss  nmos_slvt  l=20n  nfin=2
Npenable  enable  enb     vdd      vdd  pmos_slvt  l=20n  nfin=16
Nnenable  enable  enb     vss      vss  nmos_slvt  l=20n  nfin=16

* ---------------------------------------------------------------------------
* Stage 2
* ---------------------------------------------------------------------------

Npsrc2a   ptail2  ctlp    vdd      vdd  pmos_lvt   l=20n  nfin=480
Npsrc2b   top2    ctlp    ptail2   vdd  pmos_lvt   l=20n  nfin=480
Nnsnk2a   ntail2  ctl     vss      vss  nmos_lvt   l=20n  nfin=180
Nnsnk2b   foot2   ctl     ntail2   vss  nmos_lvt   l=20n  nfin=180
Npsw2     osc2    osc1    top2     vdd  pmos_slvt  l=20n  nfin=536
Nnsw2     osc2    osc1    foot2    vss  nmos_slvt  l=20n  nfin=536

* ---------------------------------------------------------------------------
* Stage 3
* ---------------------------------------------------------------------------

Npsrc3a   ptail3  ctlp    vdd      vdd  pmos_lvt   l=20n  nfin=480
Npsrc3b   top3    ctlp    ptail3   vdd  pmos_lvt   l=20n  nfin=480
Nnsnk3a   ntail3  ctl     vss      vss  nmos_lvt   l=20n  nfin=180
Nnsnk3b   foot3   ctl     ntail3   vss  nmos_lvt   l=20n  nfin=180
Npsw3     osc3    osc2    top3     vdd  pmos_slvt  l=20n  nfin=536
Nnsw3     osc3    osc2    foot3    vss  nmos_slvt  l=20n  nfin=536

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------

* small first inverter so the load barely moves osc3
Nptap     tap     osc3    vdd      vdd  pmos_slvt  l=20n  nfin=8
Nntap     tap     osc3    vss      vss  nmos_slvt  l=20n  nfin=8
Npclk     clk     tap     vdd      vdd  pmos_slvt  l=20n  nfin=16
Nnclk     clk     tap     vss      vss  nmos_slvt  l=20n  nfin=16

* dummy taps balance the load on osc1 and osc2
Npdum1    dummy1  osc1    vdd      vdd  pmos_slvt  l=20n  nfin=8
Nndum1    dummy1  osc1    vss      vss  nmos_slvt  l=20n  nfin=8
Npdum2    dummy2  osc2    vdd      vdd  pmos_slvt  l=20n  nfin=8
Nndum2    dummy2  osc2    vss      vss  nmos_slvt  l=20n  nfin=8

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cwctlmid  ctlmid  vss {0.15f*wscale}
Cwmirmid  mirmid  vss {0.15f*wscale}
Cwpdiomid pdiomid vss {0.15f*wscale}
Cwptail1  ptail1  vss {0.15f*wscale}
Cwtop1    top1    vss {0.15f*wscale}
Cwntail1  ntail1  vss {0.15f*wscale}
Cwfoot1   foot1   vss {0.15f*wscale}
Cwgate1   gate1   vss {0.15f*wscale}
Cwenb     enb     vss {0.15f*wscale}
Cwenable  enable  vss {0.15f*wscale}
Cwosc1    osc1    vss {0.15f*wscale}
Cwptail2  ptail2  vss {0.15f*wscale}
Cwtop2    top2    vss {0.15f*wscale}
Cwntail2  ntail2  vss {0.15f*wscale}
Cwfoot2   foot2   vss {0.15f*wscale}
Cwosc2    osc2    vss {0.15f*wscale}
Cwptail3  ptail3  vss {0.15f*wscale}
Cwtop3    top3    vss {0.15f*wscale}
Cwntail3  ntail3  vss {0.15f*wscale}
Cwfoot3   foot3   vss {0.15f*wscale}
Cwosc3    osc3    vss {0.15f*wscale}
Cwtap     tap     vss {0.15f*wscale}
Cwdummy1  dummy1  vss {0.15f*wscale}
Cwdummy2  dummy2  vss {0.15f*wscale}

.ends ring
