* bias: unit current over temperature, one unit leg into the ring's ctl
* ---------------------------------------------------------------------------
* tb_bias.sp    bias unit current from -40 to 125 C
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

.param supply = {vdd}

* supplies
Vbias     vdd          0   {supply}
Vload     vload        0   {supply}
Vmid      mid          0   {supply/2}

Xbias vdd 0 nbias pbias bias

* measured unit source, a band DAC leg into the stopped ring's ctl
* Fctl adds 35 more units, so ctl sits where band 16 at the mid fine code
* holds it.
Nsrc1     source_stack pbias vload        vload pmos_lvt l=20n nfin=2
Nsrc2     source_lo    pbias source_stack vload pmos_lvt l=20n nfin=2
Nsrcsw    source_drain 0     source_lo    vload pmos_lvt l=20n nfin=2
Vsense_p  source_drain ctl   0
Fctl      vload        ctl   Vsense_p 35
Xring     vload 0 ctl ctlp 0 clk ring
Eload     load_drain   0     ctl 0 1

* measured unit sink
Vsense_n  mid          sink_drain 0
Nsnk1     sink_drain   nbias sink_stack   0     nmos_lvt l=20n nfin=2
Nsnk2     sink_stack   nbias 0            0     nmos_lvt l=20n nfin=2

* band DAC gate load, 47 more stacks
Nload0a  load_stack0 pbias vload             vload pmos_lvt l=20n nfin=2
Nload0b  load_drain   pbias load_stack0 vload pmos_lvt l=20n nfin=2
Nload1a  load_stack1 pbias vload             vload pmos_lvt l=20n nfin=2
Nload1b  load_drain   pbias load_stack1 vload pmos_lvt l=20n nfin=2
Nload2a  load_stack2 pbias vload             vload pmos_lvt l=20n nfin=2
Nload2b  load_drain   pbias load_stack2 vload pmos_lvt l=20n nfin=2
Nload3a  load_stack3 pbias vload             vload pmos_lvt l=20n nfin=2
Nload3b  load_drain   pbias load_stack3 vload pmos_lvt l=20n nfin=2
Nload4a  load_stack4 pbias vload             vload pmos_lvt l=20n nfin=2
Nload4b  load_drain   pbias load_stack4 vload pmos_lvt l=20n nfin=2
Nload5a  load_stack5 pbias vload             vload pmos_lvt l=20n nfin=2
Nload5b  load_drain   pbias load_stack5 vload pmos_lvt l=20n nfin=2
Nload6a  load_stack6 pbias vload             vload pmos_lvt l=20n nfin=2
Nload6b  load_drain   pbias load_stack6 vload pmos_lvt l=20n nfin=2
Nload7a  load_stack7 pbias vload             vload pmos_lvt l=20n nfin=2
Nload7b  load_drain   pbias load_stack7 vload pmos_lvt l=20n nfin=2
Nload8a  load_stack8 pbias vload             vload pmos_lvt l=20n nfin=2
Nload8b  load_drain   pbias load_stack8 vload pmos_lvt l=20n nfin=2
Nload9a  load_stack9 pbias vload             vload pmos_lvt l=20n nfin=2
Nload9b  load_drain   pbias load_stack9 vload pmos_lvt l=20n nfin=2
Nload10a  load_stack10 pbias vload             vload pmos_lvt l=20n nfin=2
Nload10b  load_drain   pbias load_stack10 vload pmos_lvt l=20n nfin=2
Nload11a  load_stack11 pbias vload             vload pmos_lvt l=20n nfin=2
Nload11b  load_drain   pbias load_stack11 vload pmos_lvt l=20n nfin=2
Nload12a  load_stack12 pbias vload             vload pmos_lvt l=20n nfin=2
Nload12b  load_drain   pbias load_stack12 vload pmos_lvt l=20n nfin=2
Nload13a  load_stack13 pbias vload             vload pmos_lvt l=20n nfin=2
Nload13b  load_drain   pbias load_stack13 vload pmos_lvt l=20n nfin=2
Nload14a  load_stack14 pbias vload             vload pmos_lvt l=20n nfin=2
Nload14b  load_drain   pbias load_stack14 vload pmos_lvt l=20n nfin=2
Nload15a  load_stack15 pbias vload             vload pmos_lvt l=20n nfin=2
Nload15b  load_drain   pbias load_stack15 vload pmos_lvt l=20n nfin=2
Nload16a  load_stack16 pbias vload             vload pmos_lvt l=20n nfin=2
Nload16b  load_drain   pbias load_stack16 vload pmos_lvt l=20n nfin=2
Nload17a  load_stack17 pbias vload             vload pmos_lvt l=20n nfin=2
Nload17b  load_drain   pbias load_stack17 vload pmos_lvt l=20n nfin=2
Nload18a  load_stack18 pbias vload             vload pmos_lvt l=20n nfin=2
Nload18b  load_drain   pbias load_stack18 vload pmos_lvt l=20n nfin=2
Nload19a  load_stack19 pbias vload             vload pmos_lvt l=20n nfin=2
Nload19b  load_drain   pbias load_stack19 vload pmos_lvt l=20n nfin=2
Nload20a  load_stack20 pbias vload             vload pmos_lvt l=20n nfin=2
Nload20b  load_drain   pbias load_stack20 vload pmos_lvt l=20n nfin=2
Nload21a  load_stack21 pbias vload             vload pmos_lvt l=20n nfin=2
Nload21b  load_drain   pbias load_stack21 vload pmos_lvt l=20n nfin=2
Nload22a  load_stack22 pbias vload             vload pmos_lvt l=20n nfin=2
Nload22b  load_drain   pbias load_stack22 vload pmos_lvt l=20n nfin=2
Nload23a  load_stack23 pbias vload             vload pmos_lvt l=20n nfin=2
Nload23b  load_drain   pbias load_stack23 vload pmos_lvt l=20n nfin=2
Nload24a  load_stack24 pbias vload             vload pmos_lvt l=20n nfin=2
Nload24b  load_drain   pbias load_stack24 vload pmos_lvt l=20n nfin=2
Nload25a  load_stack25 pbias vload             vload pmos_lvt l=20n nfin=2
Nload25b  load_drain   pbias load_stack25 vload pmos_lvt l=20n nfin=2
Nload26a  load_stack26 pbias vload             vload pmos_lvt l=20n nfin=2
Nload26b  load_drain   pbias load_stack26 vload pmos_lvt l=20n nfin=2
Nload27a  load_stack27 pbias vload             vload pmos_lvt l=20n nfin=2
Nload27b  load_drain   pbias load_stack27 vload pmos_lvt l=20n nfin=2
Nload28a  load_stack28 pbias vload             vload pmos_lvt l=20n nfin=2
Nload28b  load_drain   pbias load_stack28 vload pmos_lvt l=20n nfin=2
Nload29a  load_stack29 pbias vload             vload pmos_lvt l=20n nfin=2
Nload29b  load_drain   pbias load_stack29 vload pmos_lvt l=20n nfin=2
Nload30a  load_stack30 pbias vload             vload pmos_lvt l=20n nfin=2
Nload30b  load_drain   pbias load_stack30 vload pmos_lvt l=20n nfin=2
Nload31a  load_stack31 pbias vload             vload pmos_lvt l=20n nfin=2
Nload31b  load_drain   pbias load_stack31 vload pmos_lvt l=20n nfin=2
Nload32a  load_stack32 pbias vload             vload pmos_lvt l=20n nfin=2
Nload32b  load_drain   pbias load_stack32 vload pmos_lvt l=20n nfin=2
Nload33a  load_stack33 pbias vload             vload pmos_lvt l=20n nfin=2
Nload33b  load_drain   pbias load_stack33 vload pmos_lvt l=20n nfin=2
Nload34a  load_stack34 pbias vload             vload pmos_lvt l=20n nfin=2
Nload34b  load_drain   pbias load_stack34 vload pmos_lvt l=20n nfin=2
Nload35a  load_stack35 pbias vload             vload pmos_lvt l=20n nfin=2
Nload35b  load_drain   pbias load_stack35 vload pmos_lvt l=20n nfin=2
Nload36a  load_stack36 pbias vload             vload pmos_lvt l=20n nfin=2
Nload36b  load_drain   pbias load_stack36 vload pmos_lvt l=20n nfin=2
Nload37a  load_stack37 pbias vload             vload pmos_lvt l=20n nfin=2
Nload37b  load_drain   pbias load_stack37 vload pmos_lvt l=20n nfin=2
Nload38a  load_stack38 pbias vload             vload pmos_lvt l=20n nfin=2
Nload38b  load_drain   pbias load_stack38 vload pmos_lvt l=20n nfin=2
Nload39a  load_stack39 pbias vload             vload pmos_lvt l=20n nfin=2
Nload39b  load_drain   pbias load_stack39 vload pmos_lvt l=20n nfin=2
Nload40a  load_stack40 pbias vload             vload pmos_lvt l=20n nfin=2
Nload40b  load_drain   pbias load_stack40 vload pmos_lvt l=20n nfin=2
Nload41a  load_stack41 pbias vload             vload pmos_lvt l=20n nfin=2
Nload41b  load_drain   pbias load_stack41 vload pmos_lvt l=20n nfin=2
Nload42a  load_stack42 pbias vload             vload pmos_lvt l=20n nfin=2
Nload42b  load_drain   pbias load_stack42 vload pmos_lvt l=20n nfin=2
Nload43a  load_stack43 pbias vload             vload pmos_lvt l=20n nfin=2
Nload43b  load_drain   pbias load_stack43 vload pmos_lvt l=20n nfin=2
Nload44a  load_stack44 pbias vload             vload pmos_lvt l=20n nfin=2
Nload44b  load_drain   pbias load_stack44 vload pmos_lvt l=20n nfin=2
Nload45a  load_stack45 pbias vload             vload pmos_lvt l=20n nfin=2
Nload45b  load_drain   pbias load_stack45 vload pmos_lvt l=20n nfin=2
Nload46a  load_stack46 pbias vload             vload pmos_lvt l=20n nfin=2
Nload46b  load_drain   pbias load_stack46 vload pmos_lvt l=20n nfin=2

.options reltol=1e-5

.control
dc temp -40 125 5
let source = i(Vsense_p)
let sink = i(Vsense_n)
let supply_current = -i(Vbias)
let ctat_load = v(vdd) - v(xbias.ctat_drain)
let follower = v(xbias.ctat_pgate) - v(xbias.ctat_gate)
let ptat_pair = v(xbias.ptat_pgate) - v(xbias.ptat_source)
let summing = v(vdd) - v(xbias.nbias_diode)
let cascode = v(xbias.pbias_drain) - v(xbias.pbias_diode)
let copies = (summing + cascode - abs(summing - cascode))/2
wrdata sweep.txt source sink supply_current ctat_load follower ptat_pair copies
.endc
.end
