watchlock behavioural loop around the logic
* ---------------------------------------------------------------------------
* loop_behavioural.sp    behavioural loop around the logic
* ---------------------------------------------------------------------------
* logic.sp is found beside this deck, logic_vvp.sp in the run folder.

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vdd       = 0.7
.param f_target  = 7.2        $ GHz
.param f_center  = 7.05       $ GHz at band 16, fine 256
.param band_step = 0.2        $ GHz a band
.param fine_step = 0.0038     $ GHz a fine code
.param beta      = 0.105
.param counter   = 9
.param ref_delay = 135p       $ ring starts with osc_en at about 35 ps
.param t_stop    = 250n
.param t_step    = 1p

.include logic_vvp.sp
.include logic.sp

* ---------------------------------------------------------------------------
* Behavioural blocks
* ---------------------------------------------------------------------------

* ring: frequency linear in the codes, steered by beta while up or dn is high
.subckt ring_behavioural vdd vss band0 band1 band2 band3 band4
+ bin0 bin1 bin2 bin3 bin4 unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+ unit8 unit9 unit10 unit11 unit12 unit13 unit14 osc_en prop_en up dn theta clk
Bband band vss V = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4)) / vdd
Bfine fine vss V = (v(bin0) + 2*v(bin1) + 4*v(bin2) + 8*v(bin3) + 16*v(bin4)
+                 + 32*(v(unit0) + v(unit1) + v(unit2) + v(unit3) + v(unit4)
+                      + v(unit5) + v(unit6) + v(unit7) + v(unit8) + v(unit9)
+                      + v(unit10) + v(unit11) + v(unit12) + v(unit13) + v(unit14))) / vdd
Bfreq freq vss V = u(v(osc_en) - vdd/2)
+                * (f_center + band_step*(v(band) - 16) + fine_step*(v(fine) - 256))
+                * (1 + beta*u(v(prop_en) - vdd/2)*(v(up) - v(dn))/vdd)
Boffset offset vss V = v(freq) - f_target
* The integrator holds the phase deviation from f_target, so its value stays
* small and the simulator tolerances keep their meaning.
Aphase offset deviation phase_integrator
.model phase_integrator int(gain=1e9 out_ic=0 out_lower_limit=-1e6 out_upper_limit=1e6
+                        limit_range=1e-6)
Btheta theta vss V = f_target*1e9*time + v(deviation)
Bclk clk vss V = vdd/2*(1 + sin(2*pi*v(theta)))
.ends ring_behavioural

* divider: output phase is the input phase over n
.subckt divider_behavioural vdd vss theta_in theta_out clk n=2
Btheta theta_out vss V = v(theta_in)/n
Bclk clk vss V = vdd/2*(1 + tanh(60*sin(2*pi*v(theta_out))))
.ends divider_behavioural

* tri-state PFD with a 20 ps reset path
.subckt pfd_behavioural vdd vss ref div up dn
Ain [ref div] [d_ref d_div] pfd_in
Ahigh d_high pfd_high
Aup d_high d_ref NULL d_reset d_up NULL pfd_flop
Adn d_high d_div NULL d_reset d_dn NULL pfd_flop
Areset [d_up d_dn] d_reset pfd_and
Aout [d_up d_dn] [up dn] pfd_out
.model pfd_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model pfd_high d_pullup
.model pfd_flop d_dff clk_delay=10p reset_delay=5p rise_delay=1p fall_delay=1p
.model pfd_and  d_and rise_delay=5p fall_delay=5p
.model pfd_out  dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
.ends pfd_behavioural

* bang-bang detector: early when div is already high at the ref edge
.subckt bbpd_behavioural vdd vss ref div early
Ain [ref div] [d_ref d_div] bbpd_in
Aflop d_div d_ref NULL NULL d_early NULL bbpd_flop
Aout [d_early] [early] bbpd_out
.model bbpd_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bbpd_flop d_dff clk_delay=30p rise_delay=1p fall_delay=1p
.model bbpd_out  dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
.ends bbpd_behavioural

* ---------------------------------------------------------------------------
* Loop
* ---------------------------------------------------------------------------
Vdd  vdd     0 {vdd}
Vss  vss     0 0
Vrst rst_n   0 {vdd}
Vref ref_clk 0 pulse(0 {vdd} {ref_delay - 10p} 20p 20p 1230p 2500p)

Xlogic vdd vss ref_clk rst_n div_clk early
+ band0 band1 band2 band3 band4
+ bin0 bin1 bin2 bin3 bin4 unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+ unit8 unit9 unit10 unit11 unit12 unit13 unit14
+ leg0 leg1 leg2 leg3 m7 m9 osc_en hold prop_en logic_cosim

Xring vdd vss band0 band1 band2 band3 band4
+ bin0 bin1 bin2 bin3 bin4 unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+ unit8 unit9 unit10 unit11 unit12 unit13 unit14 osc_en prop_en up dn theta osc
+ ring_behavioural

Xdiv2 vdd vss theta theta2 clk2 divider_behavioural n=2
Xdiv9 vdd vss theta2 theta18 div_clk divider_behavioural n={counter}

Xpfd  vdd vss ref_clk div_clk up dn pfd_behavioural
Xbbpd vdd vss ref_clk div_clk early bbpd_behavioural

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.options method=trap
.tran {t_step} {t_stop} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.txt v(ref_clk) v(div_clk) v(xring.fine) v(up) v(dn) v(early)
.endc

.end
