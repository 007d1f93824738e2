* ring control current at each band and fine code
* ---------------------------------------------------------------------------
* tb_ring_levels.sp    control current by code, ring stopped
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

.csparam supply={vdd}

* supplies
Vcore core 0 {vdd}
Vdd   vdd  0 {vdd}

* Code bits sit on rail levels. The extracted kit cells, with their sub-ohm
* resistors, stall the operating point at some temperatures in ngspice 45.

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

* oscillator and its tuning
Xbias  core 0 nbias pbias bias
Xband  core 0 pbias band0 band1 band2 band3 band4 ctl bandref band_dac
Xfine  core 0 bandref bin0 bin1 bin2 bin3 bin4 unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14 ctl fine_dac
Xring  core 0 ctl ring_dc

* The stages, the mirror into ctlp and the steering source draw no DC
* current from ctl, so the control current is solved on the ring's diode
* stack at ctl alone, which takes a third of the whole ring's time. ring.py
* checks these devices against those of the ring subcircuit.
.subckt ring_dc vdd vss ctl
Nctl1  ctl  ctl  ctlmid  vss  nmos_lvt  l=20n  nfin=30
Nctl2  ctlmid  ctl  vss  vss  nmos_lvt  l=20n  nfin=30
.ends ring_dc

* Gear rather than trap, no plain Newton start and a 10 Gohm shunt on every
* node: without them the whole chain stalls at femtosecond steps or finds
* no operating point at -40 C. Gear at 1 ps reads 0.06 % below trap at
* 0.5 ps. The shunts load the bias core and raise I_osc by about 0.04 %
* (0.3 % at 1 Gohm), and at 1 Tohm some codes still give NaN.
.options method=gear noopiter rshunt=1e10

.control
set noaskquit

* ---------------------------------------------------------------------------
* Codes, one column a code
* ---------------------------------------------------------------------------

compose bands values 16 16 16
compose fines values 0 256 511

* ---------------------------------------------------------------------------
* Operating point at each code
* ---------------------------------------------------------------------------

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

  op
  let iosc = @n.xring.nctl1[ids]
  echo level $band $fine $&iosc
  destroy all

  let next = $index + 1
  set index = "$&next"
end
.endc

.end
