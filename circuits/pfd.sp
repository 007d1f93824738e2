* ---------------------------------------------------------------------------
* pfd.sp    tri-state TSPC phase-frequency detector
* ---------------------------------------------------------------------------

.subckt pfd vdd vss ref div en up upb dn dnb

* ---------------------------------------------------------------------------
* Reference half
* ---------------------------------------------------------------------------

* precharge node, held low after reset until ref falls
Nup0    up_top    hold      vdd       vdd  pmos_lvt l=20n nfin=4   $ cuts the precharge while held, wide for its drop
Nup1    up_stack  reset     up_top    vdd  pmos_lvt l=20n nfin=2   $ off in reset, so Nup3 does not fight
Nup2    up_charge ref       up_stack  vdd  pmos_lvt l=20n nfin=2
Nup3    up_charge reset     vss       vss  nmos_lvt l=20n nfin=3   $ discharges within the reset ramp
Nup13   up_charge hold      vss       vss  nmos_lvt l=20n nfin=1   $ static, keeps up low while held

* evaluate node, low while up is asserted
Nup4    up_low    up_charge vdd       vdd  pmos_lvt l=20n nfin=4   $ overrides the keeper in reset
Nup5    up_low    up_charge up_foot   vss  nmos_lvt l=20n nfin=2
Nup6    up_foot   ref       vss       vss  nmos_lvt l=20n nfin=2

* internal up
Nup7    up_int    up_low    vdd       vdd  pmos_lvt l=20n nfin=3   $ drives keeper, driver and pass gate
Nup8    up_int    up_low    vss       vss  nmos_lvt l=20n nfin=3

* Keep up_low static with a weak stacked feedback inverter. A floating up_low
* stops the operating point from converging and leaks at 125 C.
Nup9    up_keep_p up_int    vdd       vdd  pmos_lvt l=20n nfin=1   $ weak, two in series
Nup10   up_low    up_int    up_keep_p vdd  pmos_lvt l=20n nfin=1
Nup11   up_low    up_int    up_keep_n vss  nmos_lvt l=20n nfin=1
Nup12   up_keep_n up_int    vss       vss  nmos_lvt l=20n nfin=1

* ---------------------------------------------------------------------------
* Divider half, a copy of the reference half
* ---------------------------------------------------------------------------

Ndn0    dn_top    hold      vdd       vdd  pmos_lvt l=20n nfin=4
Ndn1    dn_stack  reset     dn_top    vdd  pmos_lvt l=20n nfin=2
Ndn2    dn_charge div       dn_stack  vdd  pmos_lvt l=20n nfin=2
Ndn3    dn_charge reset     vss       vss  nmos_lvt l=20n nfin=3
Ndn13   dn_charge hold      vss       vss  nmos_lvt l=20n nfin=1

Ndn4    dn_low    dn_charge vdd       vdd  pmos_lvt l=20n nfin=4
Ndn5    dn_low    dn_charge dn_foot   vss  nmos_lvt l=20n nfin=2
Ndn6    dn_foot   div       vss       vss  nmos_lvt l=20n nfin=2

Ndn7    dn_int    dn_low    vdd       vdd  pmos_lvt l=20n nfin=3
Ndn8    dn_int    dn_low    vss       vss  nmos_lvt l=20n nfin=3

Ndn9    dn_keep_p dn_int    vdd       vdd  pmos_lvt l=20n nfin=1
Ndn10   dn_low    dn_int    dn_keep_p vdd  pmos_lvt l=20n nfin=1
Ndn11   dn_low    dn_int    dn_keep_n vss  nmos_lvt l=20n nfin=1
Ndn12   dn_keep_n dn_int    vss       vss  nmos_lvt l=20n nfin=1

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------

* The NOR of the two active-low nodes is up AND dn, and it drives the reset
* gates through Rrs. A large part of the overlap is Rrs into those ten gate
* fins, whose capacitance falls at ss and rises at ff, so the overlap spreads
* less over the corners than a chain of inverters would. The pull-up is two
* stacks in opposite order, so the reset comes as fast whichever clock is
* first. With one stack a long dn pulse exceeded its error by 1.4 to 1.9 ps
* more than a long up pulse did.
Nrs1    reset_ma  up_low    vdd       vdd  pmos_lvt l=20n nfin=2   $ half of the former 4-fin stack, Rrs sets the edge
Nrs2    reset_nor dn_low    reset_ma  vdd  pmos_lvt l=20n nfin=2   $ as Nrs1
Nrs5    reset_mb  dn_low    vdd       vdd  pmos_lvt l=20n nfin=2   $ mirror of Nrs1, same load on each input
Nrs6    reset_nor up_low    reset_mb  vdd  pmos_lvt l=20n nfin=2   $ as Nrs5
Nrs3    reset_nor up_low    vss       vss  nmos_lvt l=20n nfin=2   $ release, also slowed by Rrs
Nrs4    reset_nor dn_low    vss       vss  nmos_lvt l=20n nfin=2
Rrs     reset_nor reset     {15k*rscale}                            $ 10 fins of 0.040 fF and the wire, RC 8 ps at tt

* ---------------------------------------------------------------------------
* Start hold
* ---------------------------------------------------------------------------

* While en is low both halves are held as in reset, so up and dn stay low.
* The hold ends only at a moment when ref and div are both low, never at en's
* own edge. The first pair is then the next reference edge and the divided
* edge nearer to it, for any error shorter than the leading clock's high
* phase (1.07 ns at least, div at N = 14), so the proportional path starts
* the short way.
Nen1    enb       en        vdd       vdd  pmos_lvt l=20n nfin=1
Nen2    enb       en        vss       vss  nmos_lvt l=20n nfin=1

* released is set by en with ref and div low, and cleared by en low
Nset1   set_a     enb       vdd       vdd  pmos_lvt l=20n nfin=2
Nset2   set_b     ref       set_a     vdd  pmos_lvt l=20n nfin=2   $ one gate on ref, as Nset3 on div
Nset3   released  div       set_b     vdd  pmos_lvt l=20n nfin=2   $ the stack overrides the 3-high keeper pull-down
Nclr    released  enb       vss       vss  nmos_lvt l=20n nfin=2   $ clears at once when en falls

* hold, and a weak keeper on released between the set and clear
Nhd1    hold      released  vdd       vdd  pmos_lvt l=20n nfin=2   $ static load, the hold gates and keeper
Nhd2    hold      released  vss       vss  nmos_lvt l=20n nfin=2
Nkp1    keep_p    hold      vdd       vdd  pmos_lvt l=20n nfin=1
Nkp2    released  hold      keep_p    vdd  pmos_lvt l=20n nfin=1
Nkn1    released  hold      keep_n1   vss  nmos_lvt l=20n nfin=1   $ weak, three in series
Nkn2    keep_n1   hold      keep_n2   vss  nmos_lvt l=20n nfin=1
Nkn3    keep_n2   hold      vss       vss  nmos_lvt l=20n nfin=1

* ---------------------------------------------------------------------------
* Output drivers
* ---------------------------------------------------------------------------

* The true output goes through two inverters and the complement through a
* pass gate and one inverter, so the pair crosses within 1 ps.
Nuo1    up_mid    up_int    vdd       vdd  pmos_lvt l=20n nfin=2
Nuo2    up_mid    up_int    vss       vss  nmos_lvt l=20n nfin=2
Nuo3    up        up_mid    vdd       vdd  pmos_lvt l=20n nfin=4   $ two 4-fin switch gates and 0.5 fF
Nuo4    up        up_mid    vss       vss  nmos_lvt l=20n nfin=4
Nuo5    up_pass   vdd       up_int    vss  nmos_lvt l=20n nfin=1   $ one fin matches one inverter delay
Nuo6    up_pass   vss       up_int    vdd  pmos_lvt l=20n nfin=1
Nuo7    upb       up_pass   vdd       vdd  pmos_lvt l=20n nfin=4
Nuo8    upb       up_pass   vss       vss  nmos_lvt l=20n nfin=4

Ndo1    dn_mid    dn_int    vdd       vdd  pmos_lvt l=20n nfin=2
Ndo2    dn_mid    dn_int    vss       vss  nmos_lvt l=20n nfin=2
Ndo3    dn        dn_mid    vdd       vdd  pmos_lvt l=20n nfin=4
Ndo4    dn        dn_mid    vss       vss  nmos_lvt l=20n nfin=4
Ndo5    dn_pass   vdd       dn_int    vss  nmos_lvt l=20n nfin=1
Ndo6    dn_pass   vss       dn_int    vdd  pmos_lvt l=20n nfin=1
Ndo7    dnb       dn_pass   vdd       vdd  pmos_lvt l=20n nfin=4
Ndo8    dnb       dn_pass   vss       vss  nmos_lvt l=20n nfin=4

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cwup_top    up_top    vss {0.15f*wscale}
Cwup_stack  up_stack  vss {0.15f*wscale}
Cwup_charge up_charge vss {0.15f*wscale}
Cwup_low    up_low    vss {0.15f*wscale}
Cwup_foot   up_foot   vss {0.15f*wscale}
Cwup_int    up_int    vss {0.15f*wscale}
Cwup_keep_p up_keep_p vss {0.15f*wscale}
Cwup_keep_n up_keep_n vss {0.15f*wscale}
Cwup_mid    up_mid    vss {0.15f*wscale}
Cwup_pass   up_pass   vss {0.15f*wscale}
Cwdn_top    dn_top    vss {0.15f*wscale}
Cwdn_stack  dn_stack  vss {0.15f*wscale}
Cwdn_charge dn_charge vss {0.15f*wscale}
Cwdn_low    dn_low    vss {0.15f*wscale}
Cwdn_foot   dn_foot   vss {0.15f*wscale}
Cwdn_int    dn_int    vss {0.15f*wscale}
Cwdn_keep_p dn_keep_p vss {0.15f*wscale}
Cwdn_keep_n dn_keep_n vss {0.15f*wscale}
Cwdn_mid    dn_mid    vss {0.15f*wscale}
Cwdn_pass   dn_pass   vss {0.15f*wscale}
Cwreset_ma  reset_ma  vss {0.15f*wscale}
Cwreset_mb  reset_mb  vss {0.15f*wscale}
Cwreset_nor reset_nor vss {0.15f*wscale}
Cwreset     reset     vss {0.15f*wscale}
Cwenb       enb       vss {0.15f*wscale}
Cwset_a     set_a     vss {0.15f*wscale}
Cwset_b     set_b     vss {0.15f*wscale}
Cwreleased  released  vss {0.15f*wscale}
Cwhold      hold      vss {0.15f*wscale}
Cwkeep_p    keep_p    vss {0.15f*wscale}
Cwkeep_n1   keep_n1   vss {0.15f*wscale}
Cwkeep_n2   keep_n2   vss {0.15f*wscale}

.ends pfd
