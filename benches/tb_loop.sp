* loop: the whole loop on transistors, its logic through d_cosim
* ---------------------------------------------------------------------------
* tb_loop.sp    whole loop from a preset code and a held state
* ---------------------------------------------------------------------------

* The bench writes state.spice (.ic of every node), edges.spice (breakpoints
* around the reference edges, or nothing) and the logic's model card.
.include header.spice
.include cells.spice
.include watchlock.sp
.include kit_cells.spice
.include logic.sp
.include logic_card.spice

.param ref_delay = 1n
.param release   = 1m
.param tstep     = 2.0e-12
.param tstop     = 5n

* ---------------------------------------------------------------------------
* Sources and the loop
* ---------------------------------------------------------------------------

* supplies: the IP on vdd, the reference driver on its own rail
Vdd      vdd    0 {vdd}
Vbench   vbench 0 {vdd}

* reference: a sine squared up by two kit inverters, since pulse
* breakpoints can stop a long run with a time step too small. The sine
* starts at its minimum and is held there until ref_delay, so the reference
* is low at the operating point and has no breakpoint.
Vref     ref_sine 0 sin({vdd/2} {vdd/2} 4.000000e+08 {ref_delay} 0 -90)
Xrefinv1 0 vbench ref_sine ref_bar INVx2_ASAP7_75t_R
Xrefinv2 0 vbench ref_bar ref INVx2_ASAP7_75t_R

Xtop vdd 0 ref div_clk early clk_out band0_n band1_n band2_n band3_n band4_n bin0_n bin1_n bin2_n bin3_n bin4_n unit0_n unit1_n unit2_n unit3_n unit4_n unit5_n unit6_n unit7_n unit8_n unit9_n unit10_n unit11_n unit12_n unit13_n unit14_n leg0_n leg1_n leg2_n leg3_n m7_n m9_n osc_en_n hold_n prop_en_n watchlock
Cload    clk_out 0 20f

.include state.spice
.include edges.spice

* logic: rst_n starts high so that the power-on pulse loads the straps,
* then holds the logic in reset until tracking must start
Vrst     rst_n 0 pwl(0 {vdd} 40p {vdd} 50p 0 {release} 0 {release + 10p} {vdd})
Xlogic   vdd 0 ref rst_n div_clk early band0_n band1_n band2_n band3_n band4_n bin0_n bin1_n bin2_n bin3_n bin4_n unit0_n unit1_n unit2_n unit3_n unit4_n unit5_n unit6_n unit7_n unit8_n unit9_n unit10_n unit11_n unit12_n unit13_n unit14_n leg0_n leg1_n leg2_n leg3_n m7_n m9_n osc_en_n hold_n prop_en_n logic_cosim high=0 low={vdd}

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

* The default chgtol (10 fC) is above the charge of any local net, so the
* truncation error never shortens the step and an edge is crossed in one
* step at the ceiling. A Newton solve that fails there leaves NaN in the
* solution, which every retry of the OSDI devices starts from, so the bench
* runs again at a finer tstep.
.options method=trap
.tran {tstep} {tstop} 0 {tstep}
.save v(ref) v(div_clk) v(clk_out) v(early) v(xtop.ctl) v(xtop.prop_en) v(xtop.up) v(xtop.dn) i(vdd)
.control
set filetype=binary
run
write tb_loop.raw
.endc
.end
