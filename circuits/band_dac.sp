* ---------------------------------------------------------------------------
* band_dac.sp    5-bit coarse band current DAC with replica
* ---------------------------------------------------------------------------

.subckt band_dac vdd vss pbias band0 band1 band2 band3 band4 ctl bandref

* ---------------------------------------------------------------------------
* Switch drive
* ---------------------------------------------------------------------------

Ndp0     gate0    band0    vdd      vdd  pmos_lvt  l=20n nfin=1
Ndn0     gate0    band0    vss      vss  nmos_lvt  l=20n nfin=1
Ndp1     gate1    band1    vdd      vdd  pmos_lvt  l=20n nfin=1
Ndn1     gate1    band1    vss      vss  nmos_lvt  l=20n nfin=1
Ndp2     gate2    band2    vdd      vdd  pmos_lvt  l=20n nfin=1
Ndn2     gate2    band2    vss      vss  nmos_lvt  l=20n nfin=1
Ndp3     gate3    band3    vdd      vdd  pmos_lvt  l=20n nfin=1
Ndn3     gate3    band3    vss      vss  nmos_lvt  l=20n nfin=1
Ndp4     gate4    band4    vdd      vdd  pmos_lvt  l=20n nfin=1
Ndn4     gate4    band4    vss      vss  nmos_lvt  l=20n nfin=1

* ---------------------------------------------------------------------------
* Output legs into ctl
* ---------------------------------------------------------------------------

* Series switches are used rather than steering because the band code only
* moves during band search, and an idle leg then draws no current.
Nupfix   upfix    pbias    vdd      vdd  pmos_lvt  l=20n nfin=32        $ 16 units
Nlofix   lofix    pbias    upfix    vdd  pmos_lvt  l=20n nfin=32
Nswfix   ctl      vss      lofix    vdd  pmos_lvt  l=20n nfin=32        $ always on, matches the switch drop

Nupb0    upb0     pbias    vdd      vdd  pmos_lvt  l=20n nfin=2         $ 1 unit
Nlob0    lob0     pbias    upb0     vdd  pmos_lvt  l=20n nfin=2
Nswb0    ctl      gate0    lob0     vdd  pmos_lvt  l=20n nfin=2

Nupb1    upb1     pbias    vdd      vdd  pmos_lvt  l=20n nfin=4         $ 2 units
Nlob1    lob1     pbias    upb1     vdd  pmos_lvt  l=20n nfin=4
Nswb1    ctl      gate1    lob1     vdd  pmos_lvt  l=20n nfin=4

Nupb2    upb2     pbias    vdd      vdd  pmos_lvt  l=20n nfin=8         $ 4 units
Nlob2    lob2     pbias    upb2     vdd  pmos_lvt  l=20n nfin=8
Nswb2    ctl      gate2    lob2     vdd  pmos_lvt  l=20n nfin=8

Nupb3    upb3     pbias    vdd      vdd  pmos_lvt  l=20n nfin=16        $ 8 units
Nlob3    lob3     pbias    upb3     vdd  pmos_lvt  l=20n nfin=16
Nswb3    ctl      gate3    lob3     vdd  pmos_lvt  l=20n nfin=16

Nupb4    upb4     pbias    vdd      vdd  pmos_lvt  l=20n nfin=32        $ 16 units
Nlob4    lob4     pbias    upb4     vdd  pmos_lvt  l=20n nfin=32
Nswb4    ctl      gate4    lob4     vdd  pmos_lvt  l=20n nfin=32

* ---------------------------------------------------------------------------
* Half-scale replica into bandref
* ---------------------------------------------------------------------------

Nrupfix  rupfix   pbias    vdd      vdd  pmos_lvt  l=20n nfin=16
Nrlofix  rlofix   pbias    rupfix   vdd  pmos_lvt  l=20n nfin=16
Nrswfix  bandref  vss      rlofix   vdd  pmos_lvt  l=20n nfin=16

Nrupb0   rupb0    pbias    vdd      vdd  pmos_lvt  l=20n nfin=1
Nrlob0   rlob0    pbias    rupb0    vdd  pmos_lvt  l=20n nfin=1
Nrswb0   bandref  gate0    rlob0    vdd  pmos_lvt  l=20n nfin=1

Nrupb1   rupb1    pbias    vdd      vdd  pmos_lvt  l=20n nfin=2
Nrlob1   rlob1    pbias    rupb1    vdd  pmos_lvt  l=20n nfin=2
Nrswb1   bandref  gate1    rlob1    vdd  pmos_lvt  l=20n nfin=2

Nrupb2   rupb2    pbias    vdd      vdd  pmos_lvt  l=20n nfin=4
Nrlob2   rlob2    pbias    rupb2    vdd  pmos_lvt  l=20n nfin=4
Nrswb2   bandref  gate2    rlob2    vdd  pmos_lvt  l=20n nfin=4

Nrupb3   rupb3    pbias    vdd      vdd  pmos_lvt  l=20n nfin=8
Nrlob3   rlob3    pbias    rupb3    vdd  pmos_lvt  l=20n nfin=8
Nrswb3   bandref  gate3    rlob3    vdd  pmos_lvt  l=20n nfin=8

Nrupb4   rupb4    pbias    vdd      vdd  pmos_lvt  l=20n nfin=16
Nrlob4   rlob4    pbias    rupb4    vdd  pmos_lvt  l=20n nfin=16
Nrswb4   bandref  gate4    rlob4    vdd  pmos_lvt  l=20n nfin=16

* The diode runs at the current density of the fine DAC legs, which copy it
* with the same resistor-times-fins product, so I_fine tracks I_band.
Nref     bandref  bandref  refmid   vss  nmos_lvt  l=20n nfin=40960     $ 853.33 fine LSB legs
Nrefk    refmid   bandref  refsrc   vss  nmos_lvt  l=20n nfin=40960
Rref     refsrc   vss      {1.8k*rscale}                             $ about 0.2 V at band 31

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cwgate0      gate0    vss {0.15f*wscale}
Cwgate1      gate1    vss {0.15f*wscale}
Cwgate2      gate2    vss {0.15f*wscale}
Cwgate3      gate3    vss {0.15f*wscale}
Cwgate4      gate4    vss {0.15f*wscale}
Cwupfix      upfix    vss {0.15f*wscale}
Cwlofix      lofix    vss {0.15f*wscale}
Cwupb0       upb0     vss {0.15f*wscale}
Cwlob0       lob0     vss {0.15f*wscale}
Cwupb1       upb1     vss {0.15f*wscale}
Cwlob1       lob1     vss {0.15f*wscale}
Cwupb2       upb2     vss {0.15f*wscale}
Cwlob2       lob2     vss {0.15f*wscale}
Cwupb3       upb3     vss {0.15f*wscale}
Cwlob3       lob3     vss {0.15f*wscale}
Cwupb4       upb4     vss {0.15f*wscale}
Cwlob4       lob4     vss {0.15f*wscale}
Cwrupfix     rupfix   vss {0.15f*wscale}
Cwrlofix     rlofix   vss {0.15f*wscale}
Cwrupb0      rupb0    vss {0.15f*wscale}
Cwrlob0      rlob0    vss {0.15f*wscale}
Cwrupb1      rupb1    vss {0.15f*wscale}
Cwrlob1      rlob1    vss {0.15f*wscale}
Cwrupb2      rupb2    vss {0.15f*wscale}
Cwrlob2      rlob2    vss {0.15f*wscale}
Cwrupb3      rupb3    vss {0.15f*wscale}
Cwrlob3      rlob3    vss {0.15f*wscale}
Cwrupb4      rupb4    vss {0.15f*wscale}
Cwrlob4      rlob4    vss {0.15f*wscale}
Cwrefmid     refmid   vss {0.15f*wscale}
Cwrefsrc     refsrc   vss {0.15f*wscale}

.ends band_dac
