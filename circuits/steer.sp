* ---------------------------------------------------------------------------
* steer.sp    proportional current steered into ctl
* ---------------------------------------------------------------------------

.subckt steer vdd vss ctl ctlp en up upb dn dnb

* ---------------------------------------------------------------------------
* Current sources
* ---------------------------------------------------------------------------

* one tenth of the ring's PMOS diode (80 fins), so Ip = 0.1 I_osc
Npsrc1    psrcmid  ctlp     vdd      vdd  pmos_lvt   l=20n  nfin=8
Npsrc2    psrc     ctlp     psrcmid  vdd  pmos_lvt   l=20n  nfin=8

* one tenth of the ring's control diode (30 fins)
Nnsnk1    nsnkmid  ctl      vss      vss  nmos_lvt   l=20n  nfin=3
Nnsnk2    nsnk     ctl      nsnkmid  vss  nmos_lvt   l=20n  nfin=3

* ---------------------------------------------------------------------------
* Switch drive
* ---------------------------------------------------------------------------

* Every switch gate is one gate delay from up/upb or dn/dnb so the short
* reset-overlap pulses keep their width.
Npenb     enb      en       vdd      vdd  pmos_slvt  l=20n  nfin=1
Nnenb     enb      en       vss      vss  nmos_slvt  l=20n  nfin=1

* upon = nand(up, en), low while up steers into ctl
Npupon1   upon     up       vdd      vdd  pmos_slvt  l=20n  nfin=2
Npupon2   upon     en       vdd      vdd  pmos_slvt  l=20n  nfin=2
Nnupon1   upon     up       uponmid  vss  nmos_slvt  l=20n  nfin=8
Nnupon2   uponmid  en       vss      vss  nmos_slvt  l=20n  nfin=8

* upoff = nor(upb, enb), high while up steers into ctl
Npupoff1  upoffmid upb      vdd      vdd  pmos_slvt  l=20n  nfin=8
Npupoff2  upoff    enb      upoffmid vdd  pmos_slvt  l=20n  nfin=8
Nnupoff1  upoff    upb      vss      vss  nmos_slvt  l=20n  nfin=2
Nnupoff2  upoff    enb      vss      vss  nmos_slvt  l=20n  nfin=2

* dnon = nor(dnb, enb), high while dn steers out of ctl
Npdnon1   dnonmid  dnb      vdd      vdd  pmos_slvt  l=20n  nfin=8
Npdnon2   dnon     enb      dnonmid  vdd  pmos_slvt  l=20n  nfin=8
Nndnon1   dnon     dnb      vss      vss  nmos_slvt  l=20n  nfin=2
Nndnon2   dnon     enb      vss      vss  nmos_slvt  l=20n  nfin=2

* dnoff = nand(dn, en), low while dn steers out of ctl
Npdnoff1  dnoff    dn       vdd      vdd  pmos_slvt  l=20n  nfin=2
Npdnoff2  dnoff    en       vdd      vdd  pmos_slvt  l=20n  nfin=2
Nndnoff1  dnoff    dn       dnoffmid vss  nmos_slvt  l=20n  nfin=8
Nndnoff2  dnoffmid en       vss      vss  nmos_slvt  l=20n  nfin=8

* ---------------------------------------------------------------------------
* Steering switches
* ---------------------------------------------------------------------------

Npsw1     ctl      upon     psrc     vdd  pmos_slvt  l=20n  nfin=8
Npsw2     ppark    upoff    psrc     vdd  pmos_slvt  l=20n  nfin=8
Nnsw1     ctl      dnon     nsnk     vss  nmos_slvt  l=20n  nfin=8
Nnsw2     npark    dnoff    nsnk     vss  nmos_slvt  l=20n  nfin=8

* ---------------------------------------------------------------------------
* Park loads
* ---------------------------------------------------------------------------

* replica of the control diode holds ppark near ctl
Nppark1   ppark    ppark    pparkmid vss  nmos_lvt   l=20n  nfin=3
Nppark2   pparkmid ppark    vss      vss  nmos_lvt   l=20n  nfin=3

* follower from vdd holds npark a little below ctl
Nnpark    vdd      vdd      npark    vss  nmos_lvt   l=20n  nfin=4

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cwpsrcmid  psrcmid  vss {0.15f*wscale}
Cwpsrc     psrc     vss {0.15f*wscale}
Cwnsnkmid  nsnkmid  vss {0.15f*wscale}
Cwnsnk     nsnk     vss {0.15f*wscale}
Cwenb      enb      vss {0.15f*wscale}
Cwupon     upon     vss {0.15f*wscale}
Cwuponmid  uponmid  vss {0.15f*wscale}
Cwupoff    upoff    vss {0.15f*wscale}
Cwupoffmid upoffmid vss {0.15f*wscale}
Cwdnon     dnon     vss {0.15f*wscale}
Cwdnonmid  dnonmid  vss {0.15f*wscale}
Cwdnoff    dnoff    vss {0.15f*wscale}
Cwdnoffmid dnoffmid vss {0.15f*wscale}
Cwppark    ppark    vss {0.15f*wscale}
Cwpparkmid pparkmid vss {0.15f*wscale}
Cwnpark    npark    vss {0.15f*wscale}

.ends steer
