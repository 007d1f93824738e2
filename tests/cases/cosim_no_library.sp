d_cosim whose shared library is missing
* ---------------------------------------------------------------------------
* cosim_no_library.sp    d_cosim with no shared library
* ---------------------------------------------------------------------------
* d_cosim cannot load the library, holds its output low and ngspice exits 0.

Vin in 0 pulse(0 0.7 1n 10p 10p 2n 4n)
Ain [in] [d_in] bridge_in
Alogic [d_in] [d_out] logic_missing
Aout [d_out] [out] bridge_out

.model bridge_in  adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
.model logic_missing d_cosim simulation="./no_such_logic.so" delay=20p

.control
set noaskquit
tran 1p 4n
.endc
.end
