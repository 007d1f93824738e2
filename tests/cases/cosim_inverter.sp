inverter through d_cosim and Icarus
* ---------------------------------------------------------------------------
* cosim_inverter.sp    inverter logic through d_cosim
* ---------------------------------------------------------------------------
* The card logic_card.sp is written into the run folder. The input rises at
* 1 ns and falls at 3 ns, and the output follows inverted after the bridge
* delays, 20 ps of logic delay and half its 10 ps edge. d_cosim starts the
* output low, and the logic raises it at about 25 ps, so the rise at 3 ns is
* the second.

Vin in 0 pulse(0 0.7 1n 10p 10p 2n 4n)
Ain [in] [d_in] bridge_in
Alogic [d_in] [d_out] logic_vvp
Aout [d_out] [out] bridge_out

.model bridge_in  adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
.include logic_card.sp

.control
set noaskquit
tran 1p 4n
meas tran out_fall when v(out)=0.35 fall=1
meas tran out_rise when v(out)=0.35 rise=2
.endc
.end
