* ---------------------------------------------------------------------------
* bbpd.sp    StrongARM bang-bang phase detector
* ---------------------------------------------------------------------------

.subckt bbpd vdd vss ref div early

* ---------------------------------------------------------------------------
* Clock and input buffers
* ---------------------------------------------------------------------------

* clock, two inverters
Nck1    clock_n   ref       vdd       vdd  pmos_lvt l=20n nfin=1   $ same load on ref as Ndl1/Ndl2 on div
Nck2    clock_n   ref       vss       vss  nmos_lvt l=20n nfin=1
Nck3    clock     clock_n   vdd       vdd  pmos_lvt l=20n nfin=4   $ tail and four precharge gates
Nck4    clock     clock_n   vss       vss  nmos_lvt l=20n nfin=4

* The latch compares div with its own complement, not with a fixed threshold.
* The div path is two stages longer than the clock path to cancel the latch
* aperture, which puts the decision within 1 ps of the PFD zero at tt.
Ndl1    div_d1    div       vdd       vdd  pmos_lvt l=20n nfin=1
Ndl2    div_d1    div       vss       vss  nmos_lvt l=20n nfin=1
Ndl3    div_d2    div_d1    vdd       vdd  pmos_lvt l=20n nfin=2
Ndl4    div_d2    div_d1    vss       vss  nmos_lvt l=20n nfin=2
Nin1    div_n     div_d2    vdd       vdd  pmos_lvt l=20n nfin=2
Nin2    div_n     div_d2    vss       vss  nmos_lvt l=20n nfin=2
Nin3    sample_p  div_n     vdd       vdd  pmos_lvt l=20n nfin=2
Nin4    sample_p  div_n     vss       vss  nmos_lvt l=20n nfin=2
Nin5    div_pass  vdd       div_d2    vss  nmos_lvt l=20n nfin=1   $ one fin matches one inverter delay
Nin6    div_pass  vss       div_d2    vdd  pmos_lvt l=20n nfin=1
Nin7    sample_n  div_pass  vdd       vdd  pmos_lvt l=20n nfin=2
Nin8    sample_n  div_pass  vss       vss  nmos_lvt l=20n nfin=2

* ---------------------------------------------------------------------------
* StrongARM latch
* ---------------------------------------------------------------------------

Nsa1    tail      clock     vss       vss  nmos_lvt l=20n nfin=4   $ as wide as one input device
Nsa2    node_p    sample_p  tail      vss  nmos_lvt l=20n nfin=4   $ input pair, 10 mV sigma each
Nsa3    node_n    sample_n  tail      vss  nmos_lvt l=20n nfin=4
Nsa4    latch_p   latch_n   node_p    vss  nmos_lvt l=20n nfin=2   $ regeneration, about 3 ps at tt
Nsa5    latch_n   latch_p   node_n    vss  nmos_lvt l=20n nfin=2
Nsa6    latch_p   latch_n   vdd       vdd  pmos_lvt l=20n nfin=2
Nsa7    latch_n   latch_p   vdd       vdd  pmos_lvt l=20n nfin=2

* An always-on device bridges the input-pair drains, so the latch regenerates
* even when div swings fully and switches one input device off.
Nsa8    node_p    vdd       node_n    vss  nmos_lvt l=20n nfin=1   $ weak, leaves the input gain

* precharge
Nsa9    latch_p   clock     vdd       vdd  pmos_lvt l=20n nfin=1   $ 1.25 ns to precharge, minimum size
Nsa10   latch_n   clock     vdd       vdd  pmos_lvt l=20n nfin=1
Nsa11   node_p    clock     vdd       vdd  pmos_lvt l=20n nfin=1
Nsa12   node_n    clock     vdd       vdd  pmos_lvt l=20n nfin=1

* ---------------------------------------------------------------------------
* SR latch, set by latch_p falling (div high)
* ---------------------------------------------------------------------------

Nsr1    hold_p    latch_p   vdd       vdd  pmos_lvt l=20n nfin=1
Nsr2    hold_p    hold_n    vdd       vdd  pmos_lvt l=20n nfin=1
Nsr3    hold_p    latch_p   sr_mid_p  vss  nmos_lvt l=20n nfin=2   $ stacked, twice the pull-up
Nsr4    sr_mid_p  hold_n    vss       vss  nmos_lvt l=20n nfin=2
Nsr5    hold_n    latch_n   vdd       vdd  pmos_lvt l=20n nfin=1
Nsr6    hold_n    hold_p    vdd       vdd  pmos_lvt l=20n nfin=1
Nsr7    hold_n    latch_n   sr_mid_n  vss  nmos_lvt l=20n nfin=2
Nsr8    sr_mid_n  hold_p    vss       vss  nmos_lvt l=20n nfin=2

* output, buffered from hold_n
Nout1   early     hold_n    vdd       vdd  pmos_lvt l=20n nfin=2   $ one kit gate and wiring
Nout2   early     hold_n    vss       vss  nmos_lvt l=20n nfin=2

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cwclock_n   clock_n   vss {0.15f*wscale}
Cwclock     clock     vss {0.15f*wscale}
Cwdiv_d1    div_d1    vss {0.15f*wscale}
Cwdiv_d2    div_d2    vss {0.15f*wscale}
Cwdiv_n     div_n     vss {0.15f*wscale}
Cwdiv_pass  div_pass  vss {0.15f*wscale}
Cwsample_p  sample_p  vss {0.15f*wscale}
Cwsample_n  sample_n  vss {0.15f*wscale}
Cwtail      tail      vss {0.15f*wscale}
Cwnode_p    node_p    vss {0.15f*wscale}
Cwnode_n    node_n    vss {0.15f*wscale}
Cwlatch_p   latch_p   vss {0.15f*wscale}
Cwlatch_n   latch_n   vss {0.15f*wscale}
Cwhold_p    hold_p    vss {0.15f*wscale}
Cwhold_n    hold_n    vss {0.15f*wscale}
Cwsr_mid_p  sr_mid_p  vss {0.15f*wscale}
Cwsr_mid_n  sr_mid_n  vss {0.15f*wscale}

.ends bbpd
