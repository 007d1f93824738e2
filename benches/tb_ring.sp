* ring chain timed at each band and fine code
* ---------------------------------------------------------------------------
* tb_ring.sp    oscillator chain frequency and power by code
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

.csparam supply={vdd}

* supplies
Vcore core 0 {vdd}
Vdd   vdd  0 {vdd}

* Code bits sit on rail levels and the enable edge comes through a plain
* inverter. The extracted kit cells, with their sub-ohm resistors, stall
* the operating point or the transient at some temperatures in ngspice 45.

* code levels, set for each code below
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 0
Vband4 band4 0 0
Vbin0 bin0 0 0
Vbin1 bin1 0 0
Vbin2 bin2 0 0
Vbin3 bin3 0 0
Vbin4 bin4 0 0
Vunit0 unit0 0 0
Vunit1 unit1 0 0
Vunit2 unit2 0 0
Vunit3 unit3 0 0
Vunit4 unit4 0 0
Vunit5 unit5 0 0
Vunit6 unit6 0 0
Vunit7 unit7 0 0
Vunit8 unit8 0 0
Vunit9 unit9 0 0
Vunit10 unit10 0 0
Vunit11 unit11 0 0
Vunit12 unit12 0 0
Vunit13 unit13 0 0
Vunit14 unit14 0 0

* ring enable
Ven en_l 0 pwl(0 {vdd} 20p {vdd} 30p 0)
Nenn en en_l 0   0   nmos_slvt l=20n nfin=4
Nenp en en_l vdd vdd pmos_slvt l=20n nfin=4

* oscillator and its tuning
Xbias  core 0 nbias pbias bias
Xband  core 0 pbias band0 band1 band2 band3 band4 ctl bandref band_dac
Xfine  core 0 bandref bin0 bin1 bin2 bin3 bin4 unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14 ctl fine_dac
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

* Gear rather than trap, no plain Newton start and a 10 Gohm shunt on every
* node: without them the whole chain stalls at femtosecond steps or finds
* no operating point at -40 C. Gear at 1 ps reads 0.06 % below trap at
* 0.5 ps. The shunts load the bias core and raise I_osc by about 0.04 %
* (0.3 % at 1 Gohm), and at 1 Tohm some codes still give NaN.
.options method=gear noopiter rshunt=1e10
.save v(clk) i(vcore)

.control
set noaskquit

* ---------------------------------------------------------------------------
* Codes, one column a code
* ---------------------------------------------------------------------------

compose bands values 16
compose fines values 256

* ---------------------------------------------------------------------------
* Transient at each code
* ---------------------------------------------------------------------------

* The first stop time assumes 24 GHz/mA, below f / I_osc of the top codes
* at every corner, and each later one scales the last measured f / I_osc.
* Six periods are run: two to settle, three measured and one spare.
let half = supply/2
set half = "$&half"
set fref = 0
set index = 0
while $index lt length(bands)
  * a table of one code is a scalar, which can't be indexed
  if length(bands) gt 1
    let band = bands[$index]
    let fine = fines[$index]
  else
    let band = bands
    let fine = fines
  end
  set band = "$&band"
  set fine = "$&fine"

  * band bits, then the fine DAC's 5 binary bits and its 15 unit lines, on
  * from a fine code of 32 (k + 1)
  alter vband0 dc = supply*(floor(band/1) % 2)
  alter vband1 dc = supply*(floor(band/2) % 2)
  alter vband2 dc = supply*(floor(band/4) % 2)
  alter vband3 dc = supply*(floor(band/8) % 2)
  alter vband4 dc = supply*(floor(band/16) % 2)
  alter vbin0 dc = supply*(floor(fine/1) % 2)
  alter vbin1 dc = supply*(floor(fine/2) % 2)
  alter vbin2 dc = supply*(floor(fine/4) % 2)
  alter vbin3 dc = supply*(floor(fine/8) % 2)
  alter vbin4 dc = supply*(floor(fine/16) % 2)
  alter vunit0 dc = supply*(fine ge 32)
  alter vunit1 dc = supply*(fine ge 64)
  alter vunit2 dc = supply*(fine ge 96)
  alter vunit3 dc = supply*(fine ge 128)
  alter vunit4 dc = supply*(fine ge 160)
  alter vunit5 dc = supply*(fine ge 192)
  alter vunit6 dc = supply*(fine ge 224)
  alter vunit7 dc = supply*(fine ge 256)
  alter vunit8 dc = supply*(fine ge 288)
  alter vunit9 dc = supply*(fine ge 320)
  alter vunit10 dc = supply*(fine ge 352)
  alter vunit11 dc = supply*(fine ge 384)
  alter vunit12 dc = supply*(fine ge 416)
  alter vunit13 dc = supply*(fine ge 448)
  alter vunit14 dc = supply*(fine ge 480)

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
          echo point $band $fine $&f $iosc $&pcore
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
    echo point $band $fine failed 0 0
  end
  if $stepping gt 0
    option gminsteps=1
  end

  let next = $index + 1
  set index = "$&next"
end
.endc

.end
