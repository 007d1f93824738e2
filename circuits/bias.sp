* ---------------------------------------------------------------------------
* bias.sp    unit current sloped against the ring's drift
* ---------------------------------------------------------------------------

.subckt bias vdd vss nbias pbias

* ---------------------------------------------------------------------------
* Beta multiplier
* ---------------------------------------------------------------------------

* core pmos, 0.45 uA/fin at gm/id 22 (2L)
Ncore_a1     core_a_mid  ptat_pgate  vdd          vdd  pmos_lvt  l=20n nfin=2
Ncore_a2     ptat_ngate  ptat_pgate  core_a_mid   vdd  pmos_lvt  l=20n nfin=2
Ncore_b1     core_b_mid  ptat_pgate  vdd          vdd  pmos_lvt  l=20n nfin=2
Ncore_b2     ptat_pgate  ptat_pgate  core_b_mid   vdd  pmos_lvt  l=20n nfin=2

* weak-inversion pair, K = 8, gm/id 31 and 37 (2L)
Npair_a1     ptat_ngate  ptat_ngate  pair_a_mid   vss  nmos_lvt  l=20n nfin=4
Npair_a2     pair_a_mid  ptat_ngate  vss          vss  nmos_lvt  l=20n nfin=4
Npair_b1     ptat_pgate  ptat_ngate  pair_b_mid   vss  nmos_lvt  l=20n nfin=32
Npair_b2     pair_b_mid  ptat_ngate  ptat_source  vss  nmos_lvt  l=20n nfin=32

* 64 mV across it at 25 C, 0.91 uA
Rptat        ptat_source vss         {70k*rscale}

* start-up
* Nsense runs at the pair's own current density and holds startup_sense at
* a few mV against the 0.35 uA of Rstart, so Nkick is off once the core runs.
Rstart       vdd         startup_sense {2meg*rscale}
Nsense       startup_sense ptat_ngate vss         vss  nmos_lvt  l=20n nfin=8
Nkick        ptat_pgate  startup_sense ptat_ngate vss  nmos_lvt  l=20n nfin=1

* ---------------------------------------------------------------------------
* V_GS/R loop
* ---------------------------------------------------------------------------

* sense bias, one copy of the core current
Nload1       load_mid    ptat_pgate  vdd          vdd  pmos_lvt  l=20n nfin=2
Nload2       ctat_drain  ptat_pgate  load_mid     vdd  pmos_lvt  l=20n nfin=2

* sense device, V_GS 0.23 V at gm/id 31
Nctat_sense  ctat_drain  ctat_gate   vss          vss  nmos_lvt  l=20n nfin=2

* slvt follower, V_GS 0.17 V, keeps 95 mV across it at ss 0.665 V -40 C
Nfollower    ctat_pgate  ctat_drain  ctat_gate    vss  nmos_slvt l=20n nfin=4

* 2.0 uA at 25 C
* Rptat and Rctat together set the slope of the summed current, so scale
* them as a pair when the unit current is moved.
Rctat        ctat_gate   vss         {114k*rscale}

* ctat diode, 4L for the summing mirror's output resistance, 8 fins so
* that the summing copy sets the share in whole fins
Nctat_p1     ctat_mid1   ctat_pgate  vdd          vdd  pmos_slvt l=20n nfin=8
Nctat_p2     ctat_mid2   ctat_pgate  ctat_mid1    vdd  pmos_slvt l=20n nfin=8
Nctat_p3     ctat_mid3   ctat_pgate  ctat_mid2    vdd  pmos_slvt l=20n nfin=8
Nctat_p4     ctat_pgate  ctat_pgate  ctat_mid3    vdd  pmos_slvt l=20n nfin=8

* ---------------------------------------------------------------------------
* Summing and unit replicas
* ---------------------------------------------------------------------------

* ptat share, 1:1
Nsum_ptat1   sum_ptat_mid ptat_pgate vdd          vdd  pmos_lvt  l=20n nfin=2
Nsum_ptat2   nbias_diode ptat_pgate  sum_ptat_mid vdd  pmos_lvt  l=20n nfin=2

* ctat share, 8:13, which with the replica below gives the slope
Nsum_ctat1   sum_ctat_mid1 ctat_pgate vdd           vdd pmos_slvt l=20n nfin=13
Nsum_ctat2   sum_ctat_mid2 ctat_pgate sum_ctat_mid1 vdd pmos_slvt l=20n nfin=13
Nsum_ctat3   sum_ctat_mid3 ctat_pgate sum_ctat_mid2 vdd pmos_slvt l=20n nfin=13
Nsum_ctat4   nbias_diode   ctat_pgate sum_ctat_mid3 vdd pmos_slvt l=20n nfin=13

* unit sink replica, 4.2 uA at gm/id 15 (2L)
Nnbias1      nbias_diode nbias_diode nbias_mid    vss  nmos_lvt  l=20n nfin=2
Nnbias2      nbias_mid   nbias_diode vss          vss  nmos_lvt  l=20n nfin=2

* copy into the source replica
Ncopy1       pbias_diode nbias_diode copy_mid     vss  nmos_lvt  l=20n nfin=2
Ncopy2       copy_mid    nbias_diode vss          vss  nmos_lvt  l=20n nfin=2

* unit source replica, 4.2 uA at gm/id 11 (2L)
Npbias1      pbias_mid   pbias_diode vdd          vdd  pmos_lvt  l=20n nfin=2
Npbias2      pbias_drain pbias_diode pbias_mid    vdd  pmos_lvt  l=20n nfin=2

* The replica's drain is held above ctl, one cascode V_SG plus 50 mV on Rx,
* so it runs nearer triode than the band DAC legs. The legs share its V_SG
* and carry more current, and the excess grows when hot and at ss, where the
* ring drifts most. Rx scales with R, so its drop does not.
Rx           pbias_drain pbias_rx    {12k*rscale}
Ncasc1       casc_mid    vss         pbias_rx     vdd  pmos_lvt  l=20n nfin=1
Ncasc2       pbias_diode vss         casc_mid     vdd  pmos_lvt  l=20n nfin=1

* ---------------------------------------------------------------------------
* Gate filters
* ---------------------------------------------------------------------------

* 480 kHz at tt, 750 kHz with both scales at 0.8; 330 kOhm rather than
* 400 keeps the start-up within 4 us with both scales at 1.2
Rfilter_n    nbias_diode nbias       {330k*rscale}
Cfilter_n    nbias       vss         {1p*cscale}
Rfilter_p    pbias_diode pbias       {330k*rscale}
Cfilter_p    pbias       vdd         {1p*cscale}

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------

Cwptat_pgate    ptat_pgate    vss {0.15f*wscale}
Cwptat_ngate    ptat_ngate    vss {0.15f*wscale}
Cwptat_source   ptat_source   vss {0.15f*wscale}
Cwcore_a_mid    core_a_mid    vss {0.15f*wscale}
Cwcore_b_mid    core_b_mid    vss {0.15f*wscale}
Cwpair_a_mid    pair_a_mid    vss {0.15f*wscale}
Cwpair_b_mid    pair_b_mid    vss {0.15f*wscale}
Cwstartup_sense startup_sense vss {0.15f*wscale}
Cwload_mid      load_mid      vss {0.15f*wscale}
Cwctat_drain    ctat_drain    vss {0.15f*wscale}
Cwctat_gate     ctat_gate     vss {0.15f*wscale}
Cwctat_pgate    ctat_pgate    vss {0.15f*wscale}
Cwctat_mid1     ctat_mid1     vss {0.15f*wscale}
Cwctat_mid2     ctat_mid2     vss {0.15f*wscale}
Cwctat_mid3     ctat_mid3     vss {0.15f*wscale}
Cwsum_ptat_mid  sum_ptat_mid  vss {0.15f*wscale}
Cwsum_ctat_mid1 sum_ctat_mid1 vss {0.15f*wscale}
Cwsum_ctat_mid2 sum_ctat_mid2 vss {0.15f*wscale}
Cwsum_ctat_mid3 sum_ctat_mid3 vss {0.15f*wscale}
Cwnbias_diode   nbias_diode   vss {0.15f*wscale}
Cwnbias_mid     nbias_mid     vss {0.15f*wscale}
Cwcopy_mid      copy_mid      vss {0.15f*wscale}
Cwpbias_diode   pbias_diode   vss {0.15f*wscale}
Cwpbias_mid     pbias_mid     vss {0.15f*wscale}
Cwpbias_drain   pbias_drain   vss {0.15f*wscale}
Cwpbias_rx      pbias_rx      vss {0.15f*wscale}
Cwcasc_mid      casc_mid      vss {0.15f*wscale}

.ends bias
