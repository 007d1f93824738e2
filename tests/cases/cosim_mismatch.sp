inverter through d_cosim with one input too many
* ---------------------------------------------------------------------------
* cosim_mismatch.sp    d_cosim with a port count mismatch
* ---------------------------------------------------------------------------
* The logic has one input and the instance gives it two.

Vin in 0 pulse(0 0.7 1n 10p 10p 2n 4n)
Ain [in in] [d_in d_spare] bridge_in
Alogic [d_in d_spare] [d_out] logic_vvp
Aout [d_out] [out] bridge_out

.model bridge_in  adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
.include logic_card.sp

.control
set noaskquit
tran 1p 4n
.endc
.end
