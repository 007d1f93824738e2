* outbuf: output buffer driven by a ring clock stand-in into its load
* ---------------------------------------------------------------------------
* tb_outbuf.sp    output buffer edges, delay and supply current
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include kit_cells.spice

.param freq   = 7.2g
.param period = {1/freq}
.param start  = {4.25*period}
.param stop   = {start + 10*period}

Vdd       vdd      0  {vdd}
Vbuf      vdd_buf  0  {vdd}
Vsrc      src      0  pulse({vdd} 0 {period/4} 15p 15p {period/2 - 15p} {period})

* ring clock stand-in, a kit inverter
Xdrv      0 vdd src in INVx2_ASAP7_75t_R
Xoutbuf   vdd_buf 0 in out outbuf
Cload     out 0 20f

.options method=trap
.tran 0.2p {stop + 0.05n} 0 1p

* four cycles dropped, then ten measured
.meas tran rise  trig v(out) val={0.2*vdd} rise=1 td={start} targ v(out) val={0.8*vdd} rise=1 td={start}
.meas tran fall  trig v(out) val={0.8*vdd} fall=1 td={start} targ v(out) val={0.2*vdd} fall=1 td={start}
.meas tran delay trig v(in)  val={vdd/2}   rise=1 td={start} targ v(out) val={vdd/2}   rise=1 td={start}
.meas tran supply avg i(Vbuf) from={start} to={stop}

.end
