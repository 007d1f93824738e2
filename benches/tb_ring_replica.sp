* ring timed on ideal control currents
* ---------------------------------------------------------------------------
* tb_ring_replica.sp    ring frequency and power by control current
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

.csparam supply={vdd}

* supplies
Vcore core 0 {vdd}
Vdd   vdd  0 {vdd}

* ring enable
Ven en_l 0 pwl(0 {vdd} 20p {vdd} 30p 0)
Nenn en en_l 0   0   nmos_slvt l=20n nfin=4
Nenp en en_l vdd vdd pmos_slvt l=20n nfin=4

* oscillator on an ideal control current, set for each run below
Iosc   core ctl 0
Xring  core 0 ctl ctlp en clk ring
Xsteer vdd  0 ctl ctlp 0 0 vdd 0 vdd steer

* clk loads
Xoutbuf vdd 0 clk clkout outbuf
Cout clkout 0 {20f*cscale}

* div2 has no DC operating point on its own in ngspice 45, so its clock
* driver input (one lvt inverter of 2 fins each, driving a second) is
* copied here as the load.
Nloadn  ca clk 0   0   nmos_lvt l=20n nfin=2
Nloadp  ca clk vdd vdd pmos_lvt l=20n nfin=2
Nloadbn cb ca  0   0   nmos_lvt l=20n nfin=2
Nloadbp cb ca  vdd vdd pmos_lvt l=20n nfin=2

* the options of the whole chain, so that the ring alone reads like it
.options method=gear noopiter rshunt=1e10
.save v(clk) i(vcore)

.control
set noaskquit

* ---------------------------------------------------------------------------
* Control currents in A
* ---------------------------------------------------------------------------

compose currents values 165e-6

* ---------------------------------------------------------------------------
* Transient at each current
* ---------------------------------------------------------------------------

* The first stop time assumes 24 GHz/mA, below f / I_osc of the top codes
* at every corner, and each later one scales the last measured f / I_osc.
* Six periods are run: two to settle, three measured and one spare.
let half = supply/2
set half = "$&half"
set fref = 0
set index = 0
while $index lt length(currents)
  * a table of one current is a scalar, which can't be indexed
  if length(currents) gt 1
    alter iosc dc = currents[$index]
  else
    alter iosc dc = currents
  end

  * control current, ring stopped
  op
  let iosc = @n.xring.nctl1[ids]
  set iosc = "$&iosc"
  set ceiling = 1e-12
  if $fref gt 0
    let next = 6.0*$iref/($fref*iosc) + 60p
  else
    let next = 6.0/(24e12*iosc) + 60p
  end
  set tstop = "$&next"
  destroy all

  * A transient whose operating point fails is repeated with source
  * stepping in place of gmin stepping, since some runs converge by one
  * path and not the other. A run that ends early has hit a NaN in a device,
  * and its last points can cross the threshold, so it is never measured
  * and is repeated at half the step ceiling. A run that was too short is
  * repeated at twice the stop time.
  set tries = 3
  set stepping = 0
  while $tries gt 0
    let next = $tries - 1
    set tries = "$&next"
    tran 0.1p $tstop 0 $ceiling
    if length(time) gt 2
      if time[length(time) - 1] lt 0.99*$tstop
        set ceiling = 5e-13
      else
        let t1 = 0
        let t2 = 0
        meas tran t1 when v(clk)=$half rise=2
        meas tran t2 when v(clk)=$half rise=5
        if t2 gt t1
          let f = 3/(t2 - t1)
          let iavg = 0
          meas tran iavg avg i(vcore) from=$&t1 to=$&t2
          let pcore = -iavg*supply
          set fref = "$&f"
          set iref = "$iosc"
          echo replica $index $&f $iosc $&pcore
          set tries = -1
        else
          let next = 2*$tstop
          set tstop = "$&next"
        end
      end
    else
      option gminsteps=0
      set stepping = 1
    end
    destroy all
  end
  if $tries eq 0
    echo replica $index failed 0 0
  end
  if $stepping gt 0
    option gminsteps=1
  end

  let next = $index + 1
  set index = "$&next"
end
.endc

.end
