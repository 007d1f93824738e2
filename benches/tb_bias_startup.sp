* bias: start-up from a supply ramp, unit legs into vdd/2
* ---------------------------------------------------------------------------
* tb_bias_startup.sp    bias start-up and settled unit current
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

.param supply = {vdd}
.param ramp   = 1u
.param step   = 2n
.param stop   = 8u
.csparam step = {step}
.csparam stop = {stop}

* supplies, at their DC level for the operating point and ramped from 0 in
* the transient
Vbias     vdd          0   dc {supply}   pwl(0 0 {ramp} {supply})
Vload     vload        0   dc {supply}   pwl(0 0 {ramp} {supply})
Vmid      mid          0   dc {supply/2} pwl(0 0 {ramp} {supply/2})

Xbias vdd 0 nbias pbias bias

* measured unit source, a band DAC leg into vdd/2
Nsrc1     source_stack pbias vload        vload pmos_lvt l=20n nfin=2
Nsrc2     source_lo    pbias source_stack vload pmos_lvt l=20n nfin=2
Nsrcsw    source_drain 0     source_lo    vload pmos_lvt l=20n nfin=2
Vsense_p  source_drain mid   0

* measured unit sink
Vsense_n  mid          sink_drain 0
Nsnk1     sink_drain   nbias sink_stack   0     nmos_lvt l=20n nfin=2
Nsnk2     sink_stack   nbias 0            0     nmos_lvt l=20n nfin=2

* band DAC gate load, 47 more stacks
Nload0a  load_stack0 pbias vload             vload pmos_lvt l=20n nfin=2
Nload0b  mid          pbias load_stack0 vload pmos_lvt l=20n nfin=2
Nload1a  load_stack1 pbias vload             vload pmos_lvt l=20n nfin=2
Nload1b  mid          pbias load_stack1 vload pmos_lvt l=20n nfin=2
Nload2a  load_stack2 pbias vload             vload pmos_lvt l=20n nfin=2
Nload2b  mid          pbias load_stack2 vload pmos_lvt l=20n nfin=2
Nload3a  load_stack3 pbias vload             vload pmos_lvt l=20n nfin=2
Nload3b  mid          pbias load_stack3 vload pmos_lvt l=20n nfin=2
Nload4a  load_stack4 pbias vload             vload pmos_lvt l=20n nfin=2
Nload4b  mid          pbias load_stack4 vload pmos_lvt l=20n nfin=2
Nload5a  load_stack5 pbias vload             vload pmos_lvt l=20n nfin=2
Nload5b  mid          pbias load_stack5 vload pmos_lvt l=20n nfin=2
Nload6a  load_stack6 pbias vload             vload pmos_lvt l=20n nfin=2
Nload6b  mid          pbias load_stack6 vload pmos_lvt l=20n nfin=2
Nload7a  load_stack7 pbias vload             vload pmos_lvt l=20n nfin=2
Nload7b  mid          pbias load_stack7 vload pmos_lvt l=20n nfin=2
Nload8a  load_stack8 pbias vload             vload pmos_lvt l=20n nfin=2
Nload8b  mid          pbias load_stack8 vload pmos_lvt l=20n nfin=2
Nload9a  load_stack9 pbias vload             vload pmos_lvt l=20n nfin=2
Nload9b  mid          pbias load_stack9 vload pmos_lvt l=20n nfin=2
Nload10a  load_stack10 pbias vload             vload pmos_lvt l=20n nfin=2
Nload10b  mid          pbias load_stack10 vload pmos_lvt l=20n nfin=2
Nload11a  load_stack11 pbias vload             vload pmos_lvt l=20n nfin=2
Nload11b  mid          pbias load_stack11 vload pmos_lvt l=20n nfin=2
Nload12a  load_stack12 pbias vload             vload pmos_lvt l=20n nfin=2
Nload12b  mid          pbias load_stack12 vload pmos_lvt l=20n nfin=2
Nload13a  load_stack13 pbias vload             vload pmos_lvt l=20n nfin=2
Nload13b  mid          pbias load_stack13 vload pmos_lvt l=20n nfin=2
Nload14a  load_stack14 pbias vload             vload pmos_lvt l=20n nfin=2
Nload14b  mid          pbias load_stack14 vload pmos_lvt l=20n nfin=2
Nload15a  load_stack15 pbias vload             vload pmos_lvt l=20n nfin=2
Nload15b  mid          pbias load_stack15 vload pmos_lvt l=20n nfin=2
Nload16a  load_stack16 pbias vload             vload pmos_lvt l=20n nfin=2
Nload16b  mid          pbias load_stack16 vload pmos_lvt l=20n nfin=2
Nload17a  load_stack17 pbias vload             vload pmos_lvt l=20n nfin=2
Nload17b  mid          pbias load_stack17 vload pmos_lvt l=20n nfin=2
Nload18a  load_stack18 pbias vload             vload pmos_lvt l=20n nfin=2
Nload18b  mid          pbias load_stack18 vload pmos_lvt l=20n nfin=2
Nload19a  load_stack19 pbias vload             vload pmos_lvt l=20n nfin=2
Nload19b  mid          pbias load_stack19 vload pmos_lvt l=20n nfin=2
Nload20a  load_stack20 pbias vload             vload pmos_lvt l=20n nfin=2
Nload20b  mid          pbias load_stack20 vload pmos_lvt l=20n nfin=2
Nload21a  load_stack21 pbias vload             vload pmos_lvt l=20n nfin=2
Nload21b  mid          pbias load_stack21 vload pmos_lvt l=20n nfin=2
Nload22a  load_stack22 pbias vload             vload pmos_lvt l=20n nfin=2
Nload22b  mid          pbias load_stack22 vload pmos_lvt l=20n nfin=2
Nload23a  load_stack23 pbias vload             vload pmos_lvt l=20n nfin=2
Nload23b  mid          pbias load_stack23 vload pmos_lvt l=20n nfin=2
Nload24a  load_stack24 pbias vload             vload pmos_lvt l=20n nfin=2
Nload24b  mid          pbias load_stack24 vload pmos_lvt l=20n nfin=2
Nload25a  load_stack25 pbias vload             vload pmos_lvt l=20n nfin=2
Nload25b  mid          pbias load_stack25 vload pmos_lvt l=20n nfin=2
Nload26a  load_stack26 pbias vload             vload pmos_lvt l=20n nfin=2
Nload26b  mid          pbias load_stack26 vload pmos_lvt l=20n nfin=2
Nload27a  load_stack27 pbias vload             vload pmos_lvt l=20n nfin=2
Nload27b  mid          pbias load_stack27 vload pmos_lvt l=20n nfin=2
Nload28a  load_stack28 pbias vload             vload pmos_lvt l=20n nfin=2
Nload28b  mid          pbias load_stack28 vload pmos_lvt l=20n nfin=2
Nload29a  load_stack29 pbias vload             vload pmos_lvt l=20n nfin=2
Nload29b  mid          pbias load_stack29 vload pmos_lvt l=20n nfin=2
Nload30a  load_stack30 pbias vload             vload pmos_lvt l=20n nfin=2
Nload30b  mid          pbias load_stack30 vload pmos_lvt l=20n nfin=2
Nload31a  load_stack31 pbias vload             vload pmos_lvt l=20n nfin=2
Nload31b  mid          pbias load_stack31 vload pmos_lvt l=20n nfin=2
Nload32a  load_stack32 pbias vload             vload pmos_lvt l=20n nfin=2
Nload32b  mid          pbias load_stack32 vload pmos_lvt l=20n nfin=2
Nload33a  load_stack33 pbias vload             vload pmos_lvt l=20n nfin=2
Nload33b  mid          pbias load_stack33 vload pmos_lvt l=20n nfin=2
Nload34a  load_stack34 pbias vload             vload pmos_lvt l=20n nfin=2
Nload34b  mid          pbias load_stack34 vload pmos_lvt l=20n nfin=2
Nload35a  load_stack35 pbias vload             vload pmos_lvt l=20n nfin=2
Nload35b  mid          pbias load_stack35 vload pmos_lvt l=20n nfin=2
Nload36a  load_stack36 pbias vload             vload pmos_lvt l=20n nfin=2
Nload36b  mid          pbias load_stack36 vload pmos_lvt l=20n nfin=2
Nload37a  load_stack37 pbias vload             vload pmos_lvt l=20n nfin=2
Nload37b  mid          pbias load_stack37 vload pmos_lvt l=20n nfin=2
Nload38a  load_stack38 pbias vload             vload pmos_lvt l=20n nfin=2
Nload38b  mid          pbias load_stack38 vload pmos_lvt l=20n nfin=2
Nload39a  load_stack39 pbias vload             vload pmos_lvt l=20n nfin=2
Nload39b  mid          pbias load_stack39 vload pmos_lvt l=20n nfin=2
Nload40a  load_stack40 pbias vload             vload pmos_lvt l=20n nfin=2
Nload40b  mid          pbias load_stack40 vload pmos_lvt l=20n nfin=2
Nload41a  load_stack41 pbias vload             vload pmos_lvt l=20n nfin=2
Nload41b  mid          pbias load_stack41 vload pmos_lvt l=20n nfin=2
Nload42a  load_stack42 pbias vload             vload pmos_lvt l=20n nfin=2
Nload42b  mid          pbias load_stack42 vload pmos_lvt l=20n nfin=2
Nload43a  load_stack43 pbias vload             vload pmos_lvt l=20n nfin=2
Nload43b  mid          pbias load_stack43 vload pmos_lvt l=20n nfin=2
Nload44a  load_stack44 pbias vload             vload pmos_lvt l=20n nfin=2
Nload44b  mid          pbias load_stack44 vload pmos_lvt l=20n nfin=2
Nload45a  load_stack45 pbias vload             vload pmos_lvt l=20n nfin=2
Nload45b  mid          pbias load_stack45 vload pmos_lvt l=20n nfin=2
Nload46a  load_stack46 pbias vload             vload pmos_lvt l=20n nfin=2
Nload46b  mid          pbias load_stack46 vload pmos_lvt l=20n nfin=2

.options method=trap

.control
op
let settled = i(Vsense_p)
echo settled $&settled
reset
tran $&step $&stop 0 $&step uic
let source = i(Vsense_p)
wrdata startup.txt source
.endc
.end
