* ---------------------------------------------------------------------------
* fine_dac.sp    9-bit segmented fine current DAC
* ---------------------------------------------------------------------------

.subckt fine_dac vdd vss bandref fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 ctl

* ---------------------------------------------------------------------------
* Binary switch drive
* ---------------------------------------------------------------------------

Nbb0p    offb0    fine0    vdd      vdd  pmos_lvt  l=20n nfin=1
Nbb0n    offb0    fine0    vss      vss  nmos_lvt  l=20n nfin=1
Nbt0p    onb0     offb0    vdd      vdd  pmos_lvt  l=20n nfin=1
Nbt0n    onb0     offb0    vss      vss  nmos_lvt  l=20n nfin=1
Nbb1p    offb1    fine1    vdd      vdd  pmos_lvt  l=20n nfin=1
Nbb1n    offb1    fine1    vss      vss  nmos_lvt  l=20n nfin=1
Nbt1p    onb1     offb1    vdd      vdd  pmos_lvt  l=20n nfin=1
Nbt1n    onb1     offb1    vss      vss  nmos_lvt  l=20n nfin=1
Nbb2p    offb2    fine2    vdd      vdd  pmos_lvt  l=20n nfin=1
Nbb2n    offb2    fine2    vss      vss  nmos_lvt  l=20n nfin=1
Nbt2p    onb2     offb2    vdd      vdd  pmos_lvt  l=20n nfin=1
Nbt2n    onb2     offb2    vss      vss  nmos_lvt  l=20n nfin=1
Nbb3p    offb3    fine3    vdd      vdd  pmos_lvt  l=20n nfin=1
Nbb3n    offb3    fine3    vss      vss  nmos_lvt  l=20n nfin=1
Nbt3p    onb3     offb3    vdd      vdd  pmos_lvt  l=20n nfin=1
Nbt3n    onb3     offb3    vss      vss  nmos_lvt  l=20n nfin=1
Nbb4p    offb4    fine4    vdd      vdd  pmos_lvt  l=20n nfin=1
Nbb4n    offb4    fine4    vss      vss  nmos_lvt  l=20n nfin=1
Nbt4p    onb4     offb4    vdd      vdd  pmos_lvt  l=20n nfin=1
Nbt4n    onb4     offb4    vss      vss  nmos_lvt  l=20n nfin=1

* ---------------------------------------------------------------------------
* Thermometer decoder for fine8..fine5
* ---------------------------------------------------------------------------

* bit buffers
Nb3ip    b3n      fine8    vdd      vdd  pmos_lvt  l=20n nfin=1
Nb3in    b3n      fine8    vss      vss  nmos_lvt  l=20n nfin=1
Nb3tp    b3       b3n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nb3tn    b3       b3n      vss      vss  nmos_lvt  l=20n nfin=1
Nb2ip    b2n      fine7    vdd      vdd  pmos_lvt  l=20n nfin=1
Nb2in    b2n      fine7    vss      vss  nmos_lvt  l=20n nfin=1
Nb2tp    b2       b2n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nb2tn    b2       b2n      vss      vss  nmos_lvt  l=20n nfin=1
Nb1ip    b1n      fine6    vdd      vdd  pmos_lvt  l=20n nfin=1
Nb1in    b1n      fine6    vss      vss  nmos_lvt  l=20n nfin=1
Nb1tp    b1       b1n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nb1tn    b1       b1n      vss      vss  nmos_lvt  l=20n nfin=1
Nb0ip    b0n      fine5    vdd      vdd  pmos_lvt  l=20n nfin=1
Nb0in    b0n      fine5    vss      vss  nmos_lvt  l=20n nfin=1
Nb0tp    b0       b0n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nb0tn    b0       b0n      vss      vss  nmos_lvt  l=20n nfin=1

* lower two bits
Nv0pa    v0m      b1       vdd      vdd  pmos_lvt  l=20n nfin=1
Nv0pb    v0n      b0       v0m      vdd  pmos_lvt  l=20n nfin=1
Nv0na    v0n      b1       vss      vss  nmos_lvt  l=20n nfin=1
Nv0nb    v0n      b0       vss      vss  nmos_lvt  l=20n nfin=1
Nv0ip    v0       v0n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nv0in    v0       v0n      vss      vss  nmos_lvt  l=20n nfin=1
Nv2pa    v2n      b1       vdd      vdd  pmos_lvt  l=20n nfin=1
Nv2pb    v2n      b0       vdd      vdd  pmos_lvt  l=20n nfin=1
Nv2na    v2n      b1       v2m      vss  nmos_lvt  l=20n nfin=1
Nv2nb    v2m      b0       vss      vss  nmos_lvt  l=20n nfin=1
Nv2ip    v2       v2n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nv2in    v2       v2n      vss      vss  nmos_lvt  l=20n nfin=1

* lower three bits
Nu0pa    u0m      b2       vdd      vdd  pmos_lvt  l=20n nfin=1
Nu0pb    u0n      v0       u0m      vdd  pmos_lvt  l=20n nfin=1
Nu0na    u0n      b2       vss      vss  nmos_lvt  l=20n nfin=1
Nu0nb    u0n      v0       vss      vss  nmos_lvt  l=20n nfin=1
Nu0ip    u0       u0n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nu0in    u0       u0n      vss      vss  nmos_lvt  l=20n nfin=1
Nu1pa    u1m      b2       vdd      vdd  pmos_lvt  l=20n nfin=1
Nu1pb    u1n      b1       u1m      vdd  pmos_lvt  l=20n nfin=1
Nu1na    u1n      b2       vss      vss  nmos_lvt  l=20n nfin=1
Nu1nb    u1n      b1       vss      vss  nmos_lvt  l=20n nfin=1
Nu1ip    u1       u1n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nu1in    u1       u1n      vss      vss  nmos_lvt  l=20n nfin=1
Nu2pa    u2m      b2       vdd      vdd  pmos_lvt  l=20n nfin=1
Nu2pb    u2n      v2       u2m      vdd  pmos_lvt  l=20n nfin=1
Nu2na    u2n      b2       vss      vss  nmos_lvt  l=20n nfin=1
Nu2nb    u2n      v2       vss      vss  nmos_lvt  l=20n nfin=1
Nu2ip    u2       u2n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nu2in    u2       u2n      vss      vss  nmos_lvt  l=20n nfin=1
Nu4pa    u4n      b2       vdd      vdd  pmos_lvt  l=20n nfin=1
Nu4pb    u4n      v0       vdd      vdd  pmos_lvt  l=20n nfin=1
Nu4na    u4n      b2       u4m      vss  nmos_lvt  l=20n nfin=1
Nu4nb    u4m      v0       vss      vss  nmos_lvt  l=20n nfin=1
Nu4ip    u4       u4n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nu4in    u4       u4n      vss      vss  nmos_lvt  l=20n nfin=1
Nu5pa    u5n      b2       vdd      vdd  pmos_lvt  l=20n nfin=1
Nu5pb    u5n      b1       vdd      vdd  pmos_lvt  l=20n nfin=1
Nu5na    u5n      b2       u5m      vss  nmos_lvt  l=20n nfin=1
Nu5nb    u5m      b1       vss      vss  nmos_lvt  l=20n nfin=1
Nu5ip    u5       u5n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nu5in    u5       u5n      vss      vss  nmos_lvt  l=20n nfin=1
Nu6pa    u6n      b2       vdd      vdd  pmos_lvt  l=20n nfin=1
Nu6pb    u6n      v2       vdd      vdd  pmos_lvt  l=20n nfin=1
Nu6na    u6n      b2       u6m      vss  nmos_lvt  l=20n nfin=1
Nu6nb    u6m      v2       vss      vss  nmos_lvt  l=20n nfin=1
Nu6ip    u6       u6n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nu6in    u6       u6n      vss      vss  nmos_lvt  l=20n nfin=1

* unit selects, unit j is on for a code of 32 j or more
Nt1pa    t1m      b3       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt1pb    t1n      u0       t1m      vdd  pmos_lvt  l=20n nfin=1
Nt1na    t1n      b3       vss      vss  nmos_lvt  l=20n nfin=1
Nt1nb    t1n      u0       vss      vss  nmos_lvt  l=20n nfin=1
Nt1ip    t1       t1n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nt1in    t1       t1n      vss      vss  nmos_lvt  l=20n nfin=1
Nt2pa    t2m      b3       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt2pb    t2n      u1       t2m      vdd  pmos_lvt  l=20n nfin=1
Nt2na    t2n      b3       vss      vss  nmos_lvt  l=20n nfin=1
Nt2nb    t2n      u1       vss      vss  nmos_lvt  l=20n nfin=1
Nt2ip    t2       t2n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nt2in    t2       t2n      vss      vss  nmos_lvt  l=20n nfin=1
Nt3pa    t3m      b3       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt3pb    t3n      u2       t3m      vdd  pmos_lvt  l=20n nfin=1
Nt3na    t3n      b3       vss      vss  nmos_lvt  l=20n nfin=1
Nt3nb    t3n      u2       vss      vss  nmos_lvt  l=20n nfin=1
Nt3ip    t3       t3n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nt3in    t3       t3n      vss      vss  nmos_lvt  l=20n nfin=1
Nt4pa    t4m      b3       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt4pb    t4n      b2       t4m      vdd  pmos_lvt  l=20n nfin=1
Nt4na    t4n      b3       vss      vss  nmos_lvt  l=20n nfin=1
Nt4nb    t4n      b2       vss      vss  nmos_lvt  l=20n nfin=1
Nt4ip    t4       t4n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nt4in    t4       t4n      vss      vss  nmos_lvt  l=20n nfin=1
Nt5pa    t5m      b3       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt5pb    t5n      u4       t5m      vdd  pmos_lvt  l=20n nfin=1
Nt5na    t5n      b3       vss      vss  nmos_lvt  l=20n nfin=1
Nt5nb    t5n      u4       vss      vss  nmos_lvt  l=20n nfin=1
Nt5ip    t5       t5n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nt5in    t5       t5n      vss      vss  nmos_lvt  l=20n nfin=1
Nt6pa    t6m      b3       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt6pb    t6n      u5       t6m      vdd  pmos_lvt  l=20n nfin=1
Nt6na    t6n      b3       vss      vss  nmos_lvt  l=20n nfin=1
Nt6nb    t6n      u5       vss      vss  nmos_lvt  l=20n nfin=1
Nt6ip    t6       t6n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nt6in    t6       t6n      vss      vss  nmos_lvt  l=20n nfin=1
Nt7pa    t7m      b3       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt7pb    t7n      u6       t7m      vdd  pmos_lvt  l=20n nfin=1
Nt7na    t7n      b3       vss      vss  nmos_lvt  l=20n nfin=1
Nt7nb    t7n      u6       vss      vss  nmos_lvt  l=20n nfin=1
Nt7ip    t7       t7n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nt7in    t7       t7n      vss      vss  nmos_lvt  l=20n nfin=1
Nt9pa    t9n      b3       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt9pb    t9n      u0       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt9na    t9n      b3       t9m      vss  nmos_lvt  l=20n nfin=1
Nt9nb    t9m      u0       vss      vss  nmos_lvt  l=20n nfin=1
Nt9ip    t9       t9n      vdd      vdd  pmos_lvt  l=20n nfin=1
Nt9in    t9       t9n      vss      vss  nmos_lvt  l=20n nfin=1
Nt10pa   t10n     b3       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt10pb   t10n     u1       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt10na   t10n     b3       t10m     vss  nmos_lvt  l=20n nfin=1
Nt10nb   t10m     u1       vss      vss  nmos_lvt  l=20n nfin=1
Nt10ip   t10      t10n     vdd      vdd  pmos_lvt  l=20n nfin=1
Nt10in   t10      t10n     vss      vss  nmos_lvt  l=20n nfin=1
Nt11pa   t11n     b3       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt11pb   t11n     u2       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt11na   t11n     b3       t11m     vss  nmos_lvt  l=20n nfin=1
Nt11nb   t11m     u2       vss      vss  nmos_lvt  l=20n nfin=1
Nt11ip   t11      t11n     vdd      vdd  pmos_lvt  l=20n nfin=1
Nt11in   t11      t11n     vss      vss  nmos_lvt  l=20n nfin=1
Nt12pa   t12n     b3       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt12pb   t12n     b2       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt12na   t12n     b3       t12m     vss  nmos_lvt  l=20n nfin=1
Nt12nb   t12m     b2       vss      vss  nmos_lvt  l=20n nfin=1
Nt12ip   t12      t12n     vdd      vdd  pmos_lvt  l=20n nfin=1
Nt12in   t12      t12n     vss      vss  nmos_lvt  l=20n nfin=1
Nt13pa   t13n     b3       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt13pb   t13n     u4       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt13na   t13n     b3       t13m     vss  nmos_lvt  l=20n nfin=1
Nt13nb   t13m     u4       vss      vss  nmos_lvt  l=20n nfin=1
Nt13ip   t13      t13n     vdd      vdd  pmos_lvt  l=20n nfin=1
Nt13in   t13      t13n     vss      vss  nmos_lvt  l=20n nfin=1
Nt14pa   t14n     b3       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt14pb   t14n     u5       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt14na   t14n     b3       t14m     vss  nmos_lvt  l=20n nfin=1
Nt14nb   t14m     u5       vss      vss  nmos_lvt  l=20n nfin=1
Nt14ip   t14      t14n     vdd      vdd  pmos_lvt  l=20n nfin=1
Nt14in   t14      t14n     vss      vss  nmos_lvt  l=20n nfin=1
Nt15pa   t15n     b3       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt15pb   t15n     u6       vdd      vdd  pmos_lvt  l=20n nfin=1
Nt15na   t15n     b3       t15m     vss  nmos_lvt  l=20n nfin=1
Nt15nb   t15m     u6       vss      vss  nmos_lvt  l=20n nfin=1
Nt15ip   t15      t15n     vdd      vdd  pmos_lvt  l=20n nfin=1
Nt15in   t15      t15n     vss      vss  nmos_lvt  l=20n nfin=1

* ---------------------------------------------------------------------------
* Current legs
* ---------------------------------------------------------------------------

* Each leg is a degenerated two-device sink on bandref, steered to the output
* mirror (x) or dumped to vdd. The resistor sets the current and holds the
* threshold mismatch down, which keeps the segment carries monotonic. The
* second device keeps drain-induced lowering from pulling the ratio to bandref.

* Keep-alive leg, always on. It holds the output mirror out of cutoff at
* code 0 and adds a fixed 1 LSB to I_fine.
Nlk      dk       bandref  ck       vss  nmos_lvt  l=20n nfin=48
Nkk      ck       bandref  sk       vss  nmos_lvt  l=20n nfin=48
Rlk      sk       vss      {1536k*rscale}
Nonk     x        vdd      dk       vss  nmos_lvt  l=20n nfin=1

* binary segment
Nlb0     db0      bandref  cb0      vss  nmos_lvt  l=20n nfin=48        $ 1 LSB, 48 fins for matching
Nkb0     cb0      bandref  sb0      vss  nmos_lvt  l=20n nfin=48
Rlb0     sb0      vss      {1536k*rscale}
Nonb0    x        onb0     db0      vss  nmos_lvt  l=20n nfin=1
Nofb0    vdd      offb0    db0      vss  nmos_lvt  l=20n nfin=1

Nlb1     db1      bandref  cb1      vss  nmos_lvt  l=20n nfin=96        $ 2 LSB
Nkb1     cb1      bandref  sb1      vss  nmos_lvt  l=20n nfin=96
Rlb1     sb1      vss      {768k*rscale}
Nonb1    x        onb1     db1      vss  nmos_lvt  l=20n nfin=1
Nofb1    vdd      offb1    db1      vss  nmos_lvt  l=20n nfin=1

Nlb2     db2      bandref  cb2      vss  nmos_lvt  l=20n nfin=192       $ 4 LSB
Nkb2     cb2      bandref  sb2      vss  nmos_lvt  l=20n nfin=192
Rlb2     sb2      vss      {384k*rscale}
Nonb2    x        onb2     db2      vss  nmos_lvt  l=20n nfin=1
Nofb2    vdd      offb2    db2      vss  nmos_lvt  l=20n nfin=1

Nlb3     db3      bandref  cb3      vss  nmos_lvt  l=20n nfin=384       $ 8 LSB
Nkb3     cb3      bandref  sb3      vss  nmos_lvt  l=20n nfin=384
Rlb3     sb3      vss      {192k*rscale}
Nonb3    x        onb3     db3      vss  nmos_lvt  l=20n nfin=1
Nofb3    vdd      offb3    db3      vss  nmos_lvt  l=20n nfin=1

Nlb4     db4      bandref  cb4      vss  nmos_lvt  l=20n nfin=768       $ 16 LSB
Nkb4     cb4      bandref  sb4      vss  nmos_lvt  l=20n nfin=768
Rlb4     sb4      vss      {96k*rscale}
Nonb4    x        onb4     db4      vss  nmos_lvt  l=20n nfin=2
Nofb4    vdd      offb4    db4      vss  nmos_lvt  l=20n nfin=2

* unit segment
Nlu1     du1      bandref  cu1      vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku1     cu1      bandref  su1      vss  nmos_lvt  l=20n nfin=1536
Rlu1     su1      vss      {48k*rscale}
Nonu1    x        t1       du1      vss  nmos_lvt  l=20n nfin=2
Nofu1    vdd      t1n      du1      vss  nmos_lvt  l=20n nfin=2

Nlu2     du2      bandref  cu2      vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku2     cu2      bandref  su2      vss  nmos_lvt  l=20n nfin=1536
Rlu2     su2      vss      {48k*rscale}
Nonu2    x        t2       du2      vss  nmos_lvt  l=20n nfin=2
Nofu2    vdd      t2n      du2      vss  nmos_lvt  l=20n nfin=2

Nlu3     du3      bandref  cu3      vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku3     cu3      bandref  su3      vss  nmos_lvt  l=20n nfin=1536
Rlu3     su3      vss      {48k*rscale}
Nonu3    x        t3       du3      vss  nmos_lvt  l=20n nfin=2
Nofu3    vdd      t3n      du3      vss  nmos_lvt  l=20n nfin=2

Nlu4     du4      bandref  cu4      vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku4     cu4      bandref  su4      vss  nmos_lvt  l=20n nfin=1536
Rlu4     su4      vss      {48k*rscale}
Nonu4    x        t4       du4      vss  nmos_lvt  l=20n nfin=2
Nofu4    vdd      t4n      du4      vss  nmos_lvt  l=20n nfin=2

Nlu5     du5      bandref  cu5      vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku5     cu5      bandref  su5      vss  nmos_lvt  l=20n nfin=1536
Rlu5     su5      vss      {48k*rscale}
Nonu5    x        t5       du5      vss  nmos_lvt  l=20n nfin=2
Nofu5    vdd      t5n      du5      vss  nmos_lvt  l=20n nfin=2

Nlu6     du6      bandref  cu6      vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku6     cu6      bandref  su6      vss  nmos_lvt  l=20n nfin=1536
Rlu6     su6      vss      {48k*rscale}
Nonu6    x        t6       du6      vss  nmos_lvt  l=20n nfin=2
Nofu6    vdd      t6n      du6      vss  nmos_lvt  l=20n nfin=2

Nlu7     du7      bandref  cu7      vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku7     cu7      bandref  su7      vss  nmos_lvt  l=20n nfin=1536
Rlu7     su7      vss      {48k*rscale}
Nonu7    x        t7       du7      vss  nmos_lvt  l=20n nfin=2
Nofu7    vdd      t7n      du7      vss  nmos_lvt  l=20n nfin=2

Nlu8     du8      bandref  cu8      vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku8     cu8      bandref  su8      vss  nmos_lvt  l=20n nfin=1536
Rlu8     su8      vss      {48k*rscale}
Nonu8    x        b3       du8      vss  nmos_lvt  l=20n nfin=2
Nofu8    vdd      b3n      du8      vss  nmos_lvt  l=20n nfin=2

Nlu9     du9      bandref  cu9      vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku9     cu9      bandref  su9      vss  nmos_lvt  l=20n nfin=1536
Rlu9     su9      vss      {48k*rscale}
Nonu9    x        t9       du9      vss  nmos_lvt  l=20n nfin=2
Nofu9    vdd      t9n      du9      vss  nmos_lvt  l=20n nfin=2

Nlu10    du10     bandref  cu10     vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku10    cu10     bandref  su10     vss  nmos_lvt  l=20n nfin=1536
Rlu10    su10     vss      {48k*rscale}
Nonu10   x        t10      du10     vss  nmos_lvt  l=20n nfin=2
Nofu10   vdd      t10n     du10     vss  nmos_lvt  l=20n nfin=2

Nlu11    du11     bandref  cu11     vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku11    cu11     bandref  su11     vss  nmos_lvt  l=20n nfin=1536
Rlu11    su11     vss      {48k*rscale}
Nonu11   x        t11      du11     vss  nmos_lvt  l=20n nfin=2
Nofu11   vdd      t11n     du11     vss  nmos_lvt  l=20n nfin=2

Nlu12    du12     bandref  cu12     vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku12    cu12     bandref  su12     vss  nmos_lvt  l=20n nfin=1536
Rlu12    su12     vss      {48k*rscale}
Nonu12   x        t12      du12     vss  nmos_lvt  l=20n nfin=2
Nofu12   vdd      t12n     du12     vss  nmos_lvt  l=20n nfin=2

Nlu13    du13     bandref  cu13     vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku13    cu13     bandref  su13     vss  nmos_lvt  l=20n nfin=1536
Rlu13    su13     vss      {48k*rscale}
Nonu13   x        t13      du13     vss  nmos_lvt  l=20n nfin=2
Nofu13   vdd      t13n     du13     vss  nmos_lvt  l=20n nfin=2

Nlu14    du14     bandref  cu14     vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku14    cu14     bandref  su14     vss  nmos_lvt  l=20n nfin=1536
Rlu14    su14     vss      {48k*rscale}
Nonu14   x        t14      du14     vss  nmos_lvt  l=20n nfin=2
Nofu14   vdd      t14n     du14     vss  nmos_lvt  l=20n nfin=2

Nlu15    du15     bandref  cu15     vss  nmos_lvt  l=20n nfin=1536      $ 32 LSB
Nku15    cu15     bandref  su15     vss  nmos_lvt  l=20n nfin=1536
Rlu15    su15     vss      {48k*rscale}
Nonu15   x        t15      du15     vss  nmos_lvt  l=20n nfin=2
Nofu15   vdd      t15n     du15     vss  nmos_lvt  l=20n nfin=2

* ---------------------------------------------------------------------------
* Output mirror into ctl
* ---------------------------------------------------------------------------

Nmd      x        x        vdd      vdd  pmos_lvt  l=20n nfin=48        $ low V_SG keeps the legs out of triode
Nmo      ctl      x        vdd      vdd  pmos_lvt  l=20n nfin=48

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cwoffb0      offb0    vss {0.15f*wscale}
Cwonb0       onb0     vss {0.15f*wscale}
Cwoffb1      offb1    vss {0.15f*wscale}
Cwonb1       onb1     vss {0.15f*wscale}
Cwoffb2      offb2    vss {0.15f*wscale}
Cwonb2       onb2     vss {0.15f*wscale}
Cwoffb3      offb3    vss {0.15f*wscale}
Cwonb3       onb3     vss {0.15f*wscale}
Cwoffb4      offb4    vss {0.15f*wscale}
Cwonb4       onb4     vss {0.15f*wscale}
Cwb3n        b3n      vss {0.15f*wscale}
Cwb3         b3       vss {0.15f*wscale}
Cwb2n        b2n      vss {0.15f*wscale}
Cwb2         b2       vss {0.15f*wscale}
Cwb1n        b1n      vss {0.15f*wscale}
Cwb1         b1       vss {0.15f*wscale}
Cwb0n        b0n      vss {0.15f*wscale}
Cwb0         b0       vss {0.15f*wscale}
Cwv0m        v0m      vss {0.15f*wscale}
Cwv0n        v0n      vss {0.15f*wscale}
Cwv0         v0       vss {0.15f*wscale}
Cwv2m        v2m      vss {0.15f*wscale}
Cwv2n        v2n      vss {0.15f*wscale}
Cwv2         v2       vss {0.15f*wscale}
Cwu0m        u0m      vss {0.15f*wscale}
Cwu0n        u0n      vss {0.15f*wscale}
Cwu0         u0       vss {0.15f*wscale}
Cwu1m        u1m      vss {0.15f*wscale}
Cwu1n        u1n      vss {0.15f*wscale}
Cwu1         u1       vss {0.15f*wscale}
Cwu2m        u2m      vss {0.15f*wscale}
Cwu2n        u2n      vss {0.15f*wscale}
Cwu2         u2       vss {0.15f*wscale}
Cwu4m        u4m      vss {0.15f*wscale}
Cwu4n        u4n      vss {0.15f*wscale}
Cwu4         u4       vss {0.15f*wscale}
Cwu5m        u5m      vss {0.15f*wscale}
Cwu5n        u5n      vss {0.15f*wscale}
Cwu5         u5       vss {0.15f*wscale}
Cwu6m        u6m      vss {0.15f*wscale}
Cwu6n        u6n      vss {0.15f*wscale}
Cwu6         u6       vss {0.15f*wscale}
Cwt1m        t1m      vss {0.15f*wscale}
Cwt1n        t1n      vss {0.15f*wscale}
Cwt1         t1       vss {0.15f*wscale}
Cwt2m        t2m      vss {0.15f*wscale}
Cwt2n        t2n      vss {0.15f*wscale}
Cwt2         t2       vss {0.15f*wscale}
Cwt3m        t3m      vss {0.15f*wscale}
Cwt3n        t3n      vss {0.15f*wscale}
Cwt3         t3       vss {0.15f*wscale}
Cwt4m        t4m      vss {0.15f*wscale}
Cwt4n        t4n      vss {0.15f*wscale}
Cwt4         t4       vss {0.15f*wscale}
Cwt5m        t5m      vss {0.15f*wscale}
Cwt5n        t5n      vss {0.15f*wscale}
Cwt5         t5       vss {0.15f*wscale}
Cwt6m        t6m      vss {0.15f*wscale}
Cwt6n        t6n      vss {0.15f*wscale}
Cwt6         t6       vss {0.15f*wscale}
Cwt7m        t7m      vss {0.15f*wscale}
Cwt7n        t7n      vss {0.15f*wscale}
Cwt7         t7       vss {0.15f*wscale}
Cwt9m        t9m      vss {0.15f*wscale}
Cwt9n        t9n      vss {0.15f*wscale}
Cwt9         t9       vss {0.15f*wscale}
Cwt10m       t10m     vss {0.15f*wscale}
Cwt10n       t10n     vss {0.15f*wscale}
Cwt10        t10      vss {0.15f*wscale}
Cwt11m       t11m     vss {0.15f*wscale}
Cwt11n       t11n     vss {0.15f*wscale}
Cwt11        t11      vss {0.15f*wscale}
Cwt12m       t12m     vss {0.15f*wscale}
Cwt12n       t12n     vss {0.15f*wscale}
Cwt12        t12      vss {0.15f*wscale}
Cwt13m       t13m     vss {0.15f*wscale}
Cwt13n       t13n     vss {0.15f*wscale}
Cwt13        t13      vss {0.15f*wscale}
Cwt14m       t14m     vss {0.15f*wscale}
Cwt14n       t14n     vss {0.15f*wscale}
Cwt14        t14      vss {0.15f*wscale}
Cwt15m       t15m     vss {0.15f*wscale}
Cwt15n       t15n     vss {0.15f*wscale}
Cwt15        t15      vss {0.15f*wscale}
Cwdk         dk       vss {0.15f*wscale}
Cwck         ck       vss {0.15f*wscale}
Cwsk         sk       vss {0.15f*wscale}
Cwdb0        db0      vss {0.15f*wscale}
Cwcb0        cb0      vss {0.15f*wscale}
Cwsb0        sb0      vss {0.15f*wscale}
Cwdb1        db1      vss {0.15f*wscale}
Cwcb1        cb1      vss {0.15f*wscale}
Cwsb1        sb1      vss {0.15f*wscale}
Cwdb2        db2      vss {0.15f*wscale}
Cwcb2        cb2      vss {0.15f*wscale}
Cwsb2        sb2      vss {0.15f*wscale}
Cwdb3        db3      vss {0.15f*wscale}
Cwcb3        cb3      vss {0.15f*wscale}
Cwsb3        sb3      vss {0.15f*wscale}
Cwdb4        db4      vss {0.15f*wscale}
Cwcb4        cb4      vss {0.15f*wscale}
Cwsb4        sb4      vss {0.15f*wscale}
Cwdu1        du1      vss {0.15f*wscale}
Cwcu1        cu1      vss {0.15f*wscale}
Cwsu1        su1      vss {0.15f*wscale}
Cwdu2        du2      vss {0.15f*wscale}
Cwcu2        cu2      vss {0.15f*wscale}
Cwsu2        su2      vss {0.15f*wscale}
Cwdu3        du3      vss {0.15f*wscale}
Cwcu3        cu3      vss {0.15f*wscale}
Cwsu3        su3      vss {0.15f*wscale}
Cwdu4        du4      vss {0.15f*wscale}
Cwcu4        cu4      vss {0.15f*wscale}
Cwsu4        su4      vss {0.15f*wscale}
Cwdu5        du5      vss {0.15f*wscale}
Cwcu5        cu5      vss {0.15f*wscale}
Cwsu5        su5      vss {0.15f*wscale}
Cwdu6        du6      vss {0.15f*wscale}
Cwcu6        cu6      vss {0.15f*wscale}
Cwsu6        su6      vss {0.15f*wscale}
Cwdu7        du7      vss {0.15f*wscale}
Cwcu7        cu7      vss {0.15f*wscale}
Cwsu7        su7      vss {0.15f*wscale}
Cwdu8        du8      vss {0.15f*wscale}
Cwcu8        cu8      vss {0.15f*wscale}
Cwsu8        su8      vss {0.15f*wscale}
Cwdu9        du9      vss {0.15f*wscale}
Cwcu9        cu9      vss {0.15f*wscale}
Cwsu9        su9      vss {0.15f*wscale}
Cwdu10       du10     vss {0.15f*wscale}
Cwcu10       cu10     vss {0.15f*wscale}
Cwsu10       su10     vss {0.15f*wscale}
Cwdu11       du11     vss {0.15f*wscale}
Cwcu11       cu11     vss {0.15f*wscale}
Cwsu11       su11     vss {0.15f*wscale}
Cwdu12       du12     vss {0.15f*wscale}
Cwcu12       cu12     vss {0.15f*wscale}
Cwsu12       su12     vss {0.15f*wscale}
Cwdu13       du13     vss {0.15f*wscale}
Cwcu13       cu13     vss {0.15f*wscale}
Cwsu13       su13     vss {0.15f*wscale}
Cwdu14       du14     vss {0.15f*wscale}
Cwcu14       cu14     vss {0.15f*wscale}
Cwsu14       su14     vss {0.15f*wscale}
Cwdu15       du15     vss {0.15f*wscale}
Cwcu15       cu15     vss {0.15f*wscale}
Cwsu15       su15     vss {0.15f*wscale}
Cwx          x        vss {0.15f*wscale}

.ends fine_dac
