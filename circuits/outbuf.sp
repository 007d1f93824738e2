* ---------------------------------------------------------------------------
* outbuf.sp    tapered clock buffer into 20 fF
* ---------------------------------------------------------------------------

.subckt outbuf vdd vss in out

* Four lvt stages at a taper of three, so the output is in phase with in.
* The device tables give an lvt FO4 delay of 8.2 ps at tt, and a fanout of
* three takes about 6 ps a stage. The first stage is two fins (about 0.25 fF
* on the ring's clock) and the last sees 20 fF against 6 fF of its own gate.
Nb1p    stage1    in        vdd       vdd  pmos_lvt l=20n nfin=2
Nb1n    stage1    in        vss       vss  nmos_lvt l=20n nfin=2
Nb2p    stage2    stage1    vdd       vdd  pmos_lvt l=20n nfin=6
Nb2n    stage2    stage1    vss       vss  nmos_lvt l=20n nfin=6
Nb3p    stage3    stage2    vdd       vdd  pmos_lvt l=20n nfin=18
Nb3n    stage3    stage2    vss       vss  nmos_lvt l=20n nfin=18
Nb4p    out       stage3    vdd       vdd  pmos_lvt l=20n nfin=54
Nb4n    out       stage3    vss       vss  nmos_lvt l=20n nfin=54

* wire loads
Cwstage1    stage1    vss {0.15f*wscale}
Cwstage2    stage2    vss {0.15f*wscale}
Cwstage3    stage3    vss {0.15f*wscale}

.ends outbuf
