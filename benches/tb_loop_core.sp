* loop: operating point of the loop without its dividers and detectors
* ---------------------------------------------------------------------------
* tb_loop_core.sp    operating point with the ring stopped
* ---------------------------------------------------------------------------

* The bench writes watchlock_core.spice, the top level with its dividers
* and detectors left out and their outputs held at the levels of
* tb_loop_dynamic.sp.
.include header.spice
.include cells.spice
.include watchlock_core.spice
.include kit_cells.spice

.param band = 22
.param fine = 274
.param leg  = 5

* supplies: the IP on vdd, the reference driver on its own rail
Vdd      vdd    0 {vdd}
Vbench   vbench 0 {vdd}

* reference at the minimum of its sine
Vref     ref_sine 0 sin({vdd/2} {vdd/2} 4.000000e+08 0.000000e+00 0 -90)
Xrefinv1 0 vbench ref_sine ref_bar INVx2_ASAP7_75t_R
Xrefinv2 0 vbench ref_bar ref INVx2_ASAP7_75t_R

* active-low codes, m9 set and m7, hold and prop_en low
Xtop vdd 0 ref div_clk early clk_out band0_n band1_n band2_n band3_n band4_n bin0_n bin1_n bin2_n bin3_n bin4_n unit0_n unit1_n unit2_n unit3_n unit4_n unit5_n unit6_n unit7_n unit8_n unit9_n unit10_n unit11_n unit12_n unit13_n unit14_n leg0_n leg1_n leg2_n leg3_n vdd 0 osc_en_n vdd vdd watchlock
Cload    clk_out 0 20f

* osc_en falls after the operating point to start the ring
Vosc_en  osc_en_n 0 pwl(0 {vdd} 20p {vdd} 35p 0)

* code lines, low where the code bit is set
Vband0_n  band0_n  0 {vdd*(1 - (band - 2*floor(band/2)))}
Vband1_n  band1_n  0 {vdd*(1 - (floor(band/2) - 2*floor(band/4)))}
Vband2_n  band2_n  0 {vdd*(1 - (floor(band/4) - 2*floor(band/8)))}
Vband3_n  band3_n  0 {vdd*(1 - (floor(band/8) - 2*floor(band/16)))}
Vband4_n  band4_n  0 {vdd*(1 - (floor(band/16) - 2*floor(band/32)))}
Vbin0_n   bin0_n   0 {vdd*(1 - (fine - 2*floor(fine/2)))}
Vbin1_n   bin1_n   0 {vdd*(1 - (floor(fine/2) - 2*floor(fine/4)))}
Vbin2_n   bin2_n   0 {vdd*(1 - (floor(fine/4) - 2*floor(fine/8)))}
Vbin3_n   bin3_n   0 {vdd*(1 - (floor(fine/8) - 2*floor(fine/16)))}
Vbin4_n   bin4_n   0 {vdd*(1 - (floor(fine/16) - 2*floor(fine/32)))}
Vunit0_n  unit0_n  0 {vdd*(1 - (fine >= 32))}
Vunit1_n  unit1_n  0 {vdd*(1 - (fine >= 64))}
Vunit2_n  unit2_n  0 {vdd*(1 - (fine >= 96))}
Vunit3_n  unit3_n  0 {vdd*(1 - (fine >= 128))}
Vunit4_n  unit4_n  0 {vdd*(1 - (fine >= 160))}
Vunit5_n  unit5_n  0 {vdd*(1 - (fine >= 192))}
Vunit6_n  unit6_n  0 {vdd*(1 - (fine >= 224))}
Vunit7_n  unit7_n  0 {vdd*(1 - (fine >= 256))}
Vunit8_n  unit8_n  0 {vdd*(1 - (fine >= 288))}
Vunit9_n  unit9_n  0 {vdd*(1 - (fine >= 320))}
Vunit10_n unit10_n 0 {vdd*(1 - (fine >= 352))}
Vunit11_n unit11_n 0 {vdd*(1 - (fine >= 384))}
Vunit12_n unit12_n 0 {vdd*(1 - (fine >= 416))}
Vunit13_n unit13_n 0 {vdd*(1 - (fine >= 448))}
Vunit14_n unit14_n 0 {vdd*(1 - (fine >= 480))}
Vleg0_n   leg0_n   0 {vdd*(1 - (leg - 2*floor(leg/2)))}
Vleg1_n   leg1_n   0 {vdd*(1 - (floor(leg/2) - 2*floor(leg/4)))}
Vleg2_n   leg2_n   0 {vdd*(1 - (floor(leg/4) - 2*floor(leg/8)))}
Vleg3_n   leg3_n   0 {vdd*(1 - (floor(leg/8) - 2*floor(leg/16)))}

* Where the plain point fails, the bench adds .options rshunt=1e10 noopiter
* here. ngspice applies an .options line inside .if whatever the condition.
.control
set filetype=binary
op
write tb_loop_core.raw
.endc
.end
