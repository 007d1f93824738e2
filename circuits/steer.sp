* ---------------------------------------------------------------------------
* steer.sp    proportional current steered into ctl
* ---------------------------------------------------------------------------

* ctlp is not used inside. The up source has its own PMOS diode, so the port
* stays only for the top level's wiring.
.subckt steer vdd vss ctl ctlp en up upb dn dnb

* ---------------------------------------------------------------------------
* Current sources
* ---------------------------------------------------------------------------

* up reference, a copy of the control diode into a wide PMOS diode
Nnref1    nrefmid  ctl      vss      vss  nmos_lvt   l=20n  nfin=4    $ 4 over 3 against 30 over 30; 5 over 3 put the model at 12.8 MHz at ff
Nnref2    pgate    ctl      nrefmid  vss  nmos_lvt   l=20n  nfin=3    $ top of the same stack as the dn sink
Nprefd1   prefmid  pgate    vdd      vdd  pmos_lvt   l=20n  nfin=40   $ 0.3 to 0.8 uA a fin, V_SG 0.24 to 0.31 V, near vdd - ctl
Nprefd2   pgate    pgate    prefmid  vdd  pmos_lvt   l=20n  nfin=40   $ stacked for output resistance

* up source, an equal copy of that diode
Npsrc1    psrcmid  pgate    vdd      vdd  pmos_lvt   l=20n  nfin=40   $ 1:1, gm/id 14.6 at ss and 7.2 GHz, needs 0.14 V
Npsrc2    psrc     pgate    psrcmid  vdd  pmos_lvt   l=20n  nfin=40   $ 1:1

* dn sink, the same stack as the up reference
Nnsnk1    nsnkmid  ctl      vss      vss  nmos_lvt   l=20n  nfin=4    $ as Nnref1
Nnsnk2    nsnk     ctl      nsnkmid  vss  nmos_lvt   l=20n  nfin=3    $ as Nnref2

* ---------------------------------------------------------------------------
* Switch drive
* ---------------------------------------------------------------------------

* Every switch gate is one gate delay from up/upb or dn/dnb so the short
* reset-overlap pulses keep their width.
Npenb     enb      en       vdd      vdd  pmos_slvt  l=20n  nfin=1    $ static
Nnenb     enb      en       vss      vss  nmos_slvt  l=20n  nfin=1    $ static

* upon = nand(up, en), low while up steers into ctl
Npupon1   upon     up       vdd      vdd  pmos_slvt  l=20n  nfin=2    $ slow rise, late turn-off is harmless
Npupon2   upon     en       vdd      vdd  pmos_slvt  l=20n  nfin=2    $ as Npupon1
Nnupon1   upon     up       uponmid  vss  nmos_slvt  l=20n  nfin=8    $ fast fall turns the switch on
Nnupon2   uponmid  en       vss      vss  nmos_slvt  l=20n  nfin=8    $ stacked with Nnupon1

* upoff = nor(upb, enb), high while up steers into ctl
Npupoff1  upoffmid upb      vdd      vdd  pmos_slvt  l=20n  nfin=8    $ fast rise turns the park switch off
Npupoff2  upoff    enb      upoffmid vdd  pmos_slvt  l=20n  nfin=8    $ stacked with Npupoff1
Nnupoff1  upoff    upb      vss      vss  nmos_slvt  l=20n  nfin=2    $ slow fall
Nnupoff2  upoff    enb      vss      vss  nmos_slvt  l=20n  nfin=2    $ as Nnupoff1

* dnon = nor(dnb, enb), high while dn steers out of ctl
Npdnon1   dnonmid  dnb      vdd      vdd  pmos_slvt  l=20n  nfin=8    $ fast rise turns the switch on
Npdnon2   dnon     enb      dnonmid  vdd  pmos_slvt  l=20n  nfin=8    $ stacked with Npdnon1
Nndnon1   dnon     dnb      vss      vss  nmos_slvt  l=20n  nfin=2    $ slow fall
Nndnon2   dnon     enb      vss      vss  nmos_slvt  l=20n  nfin=2    $ as Nndnon1

* dnoff = nand(dn, en), low while dn steers out of ctl
Npdnoff1  dnoff    dn       vdd      vdd  pmos_slvt  l=20n  nfin=2    $ slow rise
Npdnoff2  dnoff    en       vdd      vdd  pmos_slvt  l=20n  nfin=2    $ as Npdnoff1
Nndnoff1  dnoff    dn       dnoffmid vss  nmos_slvt  l=20n  nfin=8    $ fast fall turns the park switch off
Nndnoff2  dnoffmid en       vss      vss  nmos_slvt  l=20n  nfin=8    $ stacked with Nndnoff1

* ---------------------------------------------------------------------------
* Steering switches
* ---------------------------------------------------------------------------

* A wider up switch took 7.4 ps of Ip a cycle more at ss from its channel
* charge, so it stays at 8 fins.
Npsw1     ctl      upon     psrc     vdd  pmos_slvt  l=20n  nfin=8    $ 20 to 40 mV drop at the up current
Npsw2     ppark    upoff    psrc     vdd  pmos_slvt  l=20n  nfin=8    $ as Npsw1, psrc keeps its level
Nnsw1     ctl      dnon     nsnk     vss  nmos_slvt  l=20n  nfin=16   $ V_GS only vdd - ctl, wide for its drop
Nnsw2     npark    dnoff    nsnk     vss  nmos_slvt  l=20n  nfin=16   $ as Nnsw1, nsnk keeps its level

* ---------------------------------------------------------------------------
* Park loads
* ---------------------------------------------------------------------------

* replica of the control diode holds ppark near ctl
Nppark1   ppark    ppark    pparkmid vss  nmos_lvt   l=20n  nfin=3    $ the up reference's stack, V_GS = ctl at Ip
Nppark2   pparkmid ppark    vss      vss  nmos_lvt   l=20n  nfin=4    $ as Nnref1

* follower from vdd holds npark a little below ctl
Nnpark    vdd      vdd      npark    vss  nmos_lvt   l=20n  nfin=5    $ V_GS about vdd - ctl at Ip

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cwnrefmid  nrefmid  vss {0.15f*wscale}
Cwpgate    pgate    vss {0.15f*wscale}
Cwprefmid  prefmid  vss {0.15f*wscale}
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
