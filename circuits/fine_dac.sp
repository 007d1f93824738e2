* ---------------------------------------------------------------------------
* fine_dac.sp    9-bit segmented fine current DAC
* ---------------------------------------------------------------------------

.subckt fine_dac vdd vss bandref bin0 bin1 bin2 bin3 bin4 unit0 unit1 unit2
+ unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14 ctl

* ---------------------------------------------------------------------------
* Off-switch drive
* ---------------------------------------------------------------------------

* Each line drives its on switch directly, and one inverter a line gives
* the off switch its gate, so no switch waits on a decoder.
Nib0p    offb0    bin0     vdd      vdd  pmos_lvt  l=20n nfin=1        $ minimum, loads one switch gate
Nib0n    offb0    bin0     vss      vss  nmos_lvt  l=20n nfin=1
Nib1p    offb1    bin1     vdd      vdd  pmos_lvt  l=20n nfin=1
Nib1n    offb1    bin1     vss      vss  nmos_lvt  l=20n nfin=1
Nib2p    offb2    bin2     vdd      vdd  pmos_lvt  l=20n nfin=1
Nib2n    offb2    bin2     vss      vss  nmos_lvt  l=20n nfin=1
Nib3p    offb3    bin3     vdd      vdd  pmos_lvt  l=20n nfin=1
Nib3n    offb3    bin3     vss      vss  nmos_lvt  l=20n nfin=1
Nib4p    offb4    bin4     vdd      vdd  pmos_lvt  l=20n nfin=1
Nib4n    offb4    bin4     vss      vss  nmos_lvt  l=20n nfin=1
Niu0p    offu0    unit0    vdd      vdd  pmos_lvt  l=20n nfin=1
Niu0n    offu0    unit0    vss      vss  nmos_lvt  l=20n nfin=1
Niu1p    offu1    unit1    vdd      vdd  pmos_lvt  l=20n nfin=1
Niu1n    offu1    unit1    vss      vss  nmos_lvt  l=20n nfin=1
Niu2p    offu2    unit2    vdd      vdd  pmos_lvt  l=20n nfin=1
Niu2n    offu2    unit2    vss      vss  nmos_lvt  l=20n nfin=1
Niu3p    offu3    unit3    vdd      vdd  pmos_lvt  l=20n nfin=1
Niu3n    offu3    unit3    vss      vss  nmos_lvt  l=20n nfin=1
Niu4p    offu4    unit4    vdd      vdd  pmos_lvt  l=20n nfin=1
Niu4n    offu4    unit4    vss      vss  nmos_lvt  l=20n nfin=1
Niu5p    offu5    unit5    vdd      vdd  pmos_lvt  l=20n nfin=1
Niu5n    offu5    unit5    vss      vss  nmos_lvt  l=20n nfin=1
Niu6p    offu6    unit6    vdd      vdd  pmos_lvt  l=20n nfin=1
Niu6n    offu6    unit6    vss      vss  nmos_lvt  l=20n nfin=1
Niu7p    offu7    unit7    vdd      vdd  pmos_lvt  l=20n nfin=1
Niu7n    offu7    unit7    vss      vss  nmos_lvt  l=20n nfin=1
Niu8p    offu8    unit8    vdd      vdd  pmos_lvt  l=20n nfin=1
Niu8n    offu8    unit8    vss      vss  nmos_lvt  l=20n nfin=1
Niu9p    offu9    unit9    vdd      vdd  pmos_lvt  l=20n nfin=1
Niu9n    offu9    unit9    vss      vss  nmos_lvt  l=20n nfin=1
Niu10p   offu10   unit10   vdd      vdd  pmos_lvt  l=20n nfin=1
Niu10n   offu10   unit10   vss      vss  nmos_lvt  l=20n nfin=1
Niu11p   offu11   unit11   vdd      vdd  pmos_lvt  l=20n nfin=1
Niu11n   offu11   unit11   vss      vss  nmos_lvt  l=20n nfin=1
Niu12p   offu12   unit12   vdd      vdd  pmos_lvt  l=20n nfin=1
Niu12n   offu12   unit12   vss      vss  nmos_lvt  l=20n nfin=1
Niu13p   offu13   unit13   vdd      vdd  pmos_lvt  l=20n nfin=1
Niu13n   offu13   unit13   vss      vss  nmos_lvt  l=20n nfin=1
Niu14p   offu14   unit14   vdd      vdd  pmos_lvt  l=20n nfin=1
Niu14n   offu14   unit14   vss      vss  nmos_lvt  l=20n nfin=1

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
Nlb0     db0      bandref  cb0      vss  nmos_lvt  l=20n nfin=48       $ 1 LSB, 48 fins for matching
Nkb0     cb0      bandref  sb0      vss  nmos_lvt  l=20n nfin=48
Rlb0     sb0      vss      {1536k*rscale}
Nonb0    x        bin0     db0      vss  nmos_lvt  l=20n nfin=1        $ minimum up to 8 LSB
Nofb0    vdd      offb0    db0      vss  nmos_lvt  l=20n nfin=1

Nlb1     db1      bandref  cb1      vss  nmos_lvt  l=20n nfin=96       $ 2 LSB
Nkb1     cb1      bandref  sb1      vss  nmos_lvt  l=20n nfin=96
Rlb1     sb1      vss      {768k*rscale}
Nonb1    x        bin1     db1      vss  nmos_lvt  l=20n nfin=1
Nofb1    vdd      offb1    db1      vss  nmos_lvt  l=20n nfin=1

Nlb2     db2      bandref  cb2      vss  nmos_lvt  l=20n nfin=192      $ 4 LSB
Nkb2     cb2      bandref  sb2      vss  nmos_lvt  l=20n nfin=192
Rlb2     sb2      vss      {384k*rscale}
Nonb2    x        bin2     db2      vss  nmos_lvt  l=20n nfin=1
Nofb2    vdd      offb2    db2      vss  nmos_lvt  l=20n nfin=1

Nlb3     db3      bandref  cb3      vss  nmos_lvt  l=20n nfin=384      $ 8 LSB
Nkb3     cb3      bandref  sb3      vss  nmos_lvt  l=20n nfin=384
Rlb3     sb3      vss      {192k*rscale}
Nonb3    x        bin3     db3      vss  nmos_lvt  l=20n nfin=1
Nofb3    vdd      offb3    db3      vss  nmos_lvt  l=20n nfin=1

Nlb4     db4      bandref  cb4      vss  nmos_lvt  l=20n nfin=768      $ 16 LSB
Nkb4     cb4      bandref  sb4      vss  nmos_lvt  l=20n nfin=768
Rlb4     sb4      vss      {96k*rscale}
Nonb4    x        bin4     db4      vss  nmos_lvt  l=20n nfin=2        $ two fins for 16 LSB
Nofb4    vdd      offb4    db4      vss  nmos_lvt  l=20n nfin=2

* unit segment
Nlu0     du0      bandref  cu0      vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku0     cu0      bandref  su0      vss  nmos_lvt  l=20n nfin=1536
Rlu0     su0      vss      {48k*rscale}
Nonu0    x        unit0    du0      vss  nmos_lvt  l=20n nfin=2        $ two fins for 32 LSB
Nofu0    vdd      offu0    du0      vss  nmos_lvt  l=20n nfin=2

Nlu1     du1      bandref  cu1      vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku1     cu1      bandref  su1      vss  nmos_lvt  l=20n nfin=1536
Rlu1     su1      vss      {48k*rscale}
Nonu1    x        unit1    du1      vss  nmos_lvt  l=20n nfin=2
Nofu1    vdd      offu1    du1      vss  nmos_lvt  l=20n nfin=2

Nlu2     du2      bandref  cu2      vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku2     cu2      bandref  su2      vss  nmos_lvt  l=20n nfin=1536
Rlu2     su2      vss      {48k*rscale}
Nonu2    x        unit2    du2      vss  nmos_lvt  l=20n nfin=2
Nofu2    vdd      offu2    du2      vss  nmos_lvt  l=20n nfin=2

Nlu3     du3      bandref  cu3      vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku3     cu3      bandref  su3      vss  nmos_lvt  l=20n nfin=1536
Rlu3     su3      vss      {48k*rscale}
Nonu3    x        unit3    du3      vss  nmos_lvt  l=20n nfin=2
Nofu3    vdd      offu3    du3      vss  nmos_lvt  l=20n nfin=2

Nlu4     du4      bandref  cu4      vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku4     cu4      bandref  su4      vss  nmos_lvt  l=20n nfin=1536
Rlu4     su4      vss      {48k*rscale}
Nonu4    x        unit4    du4      vss  nmos_lvt  l=20n nfin=2
Nofu4    vdd      offu4    du4      vss  nmos_lvt  l=20n nfin=2

Nlu5     du5      bandref  cu5      vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku5     cu5      bandref  su5      vss  nmos_lvt  l=20n nfin=1536
Rlu5     su5      vss      {48k*rscale}
Nonu5    x        unit5    du5      vss  nmos_lvt  l=20n nfin=2
Nofu5    vdd      offu5    du5      vss  nmos_lvt  l=20n nfin=2

Nlu6     du6      bandref  cu6      vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku6     cu6      bandref  su6      vss  nmos_lvt  l=20n nfin=1536
Rlu6     su6      vss      {48k*rscale}
Nonu6    x        unit6    du6      vss  nmos_lvt  l=20n nfin=2
Nofu6    vdd      offu6    du6      vss  nmos_lvt  l=20n nfin=2

Nlu7     du7      bandref  cu7      vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku7     cu7      bandref  su7      vss  nmos_lvt  l=20n nfin=1536
Rlu7     su7      vss      {48k*rscale}
Nonu7    x        unit7    du7      vss  nmos_lvt  l=20n nfin=2
Nofu7    vdd      offu7    du7      vss  nmos_lvt  l=20n nfin=2

Nlu8     du8      bandref  cu8      vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku8     cu8      bandref  su8      vss  nmos_lvt  l=20n nfin=1536
Rlu8     su8      vss      {48k*rscale}
Nonu8    x        unit8    du8      vss  nmos_lvt  l=20n nfin=2
Nofu8    vdd      offu8    du8      vss  nmos_lvt  l=20n nfin=2

Nlu9     du9      bandref  cu9      vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku9     cu9      bandref  su9      vss  nmos_lvt  l=20n nfin=1536
Rlu9     su9      vss      {48k*rscale}
Nonu9    x        unit9    du9      vss  nmos_lvt  l=20n nfin=2
Nofu9    vdd      offu9    du9      vss  nmos_lvt  l=20n nfin=2

Nlu10    du10     bandref  cu10     vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku10    cu10     bandref  su10     vss  nmos_lvt  l=20n nfin=1536
Rlu10    su10     vss      {48k*rscale}
Nonu10   x        unit10   du10     vss  nmos_lvt  l=20n nfin=2
Nofu10   vdd      offu10   du10     vss  nmos_lvt  l=20n nfin=2

Nlu11    du11     bandref  cu11     vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku11    cu11     bandref  su11     vss  nmos_lvt  l=20n nfin=1536
Rlu11    su11     vss      {48k*rscale}
Nonu11   x        unit11   du11     vss  nmos_lvt  l=20n nfin=2
Nofu11   vdd      offu11   du11     vss  nmos_lvt  l=20n nfin=2

Nlu12    du12     bandref  cu12     vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku12    cu12     bandref  su12     vss  nmos_lvt  l=20n nfin=1536
Rlu12    su12     vss      {48k*rscale}
Nonu12   x        unit12   du12     vss  nmos_lvt  l=20n nfin=2
Nofu12   vdd      offu12   du12     vss  nmos_lvt  l=20n nfin=2

Nlu13    du13     bandref  cu13     vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku13    cu13     bandref  su13     vss  nmos_lvt  l=20n nfin=1536
Rlu13    su13     vss      {48k*rscale}
Nonu13   x        unit13   du13     vss  nmos_lvt  l=20n nfin=2
Nofu13   vdd      offu13   du13     vss  nmos_lvt  l=20n nfin=2

Nlu14    du14     bandref  cu14     vss  nmos_lvt  l=20n nfin=1536     $ 32 LSB
Nku14    cu14     bandref  su14     vss  nmos_lvt  l=20n nfin=1536
Rlu14    su14     vss      {48k*rscale}
Nonu14   x        unit14   du14     vss  nmos_lvt  l=20n nfin=2
Nofu14   vdd      offu14   du14     vss  nmos_lvt  l=20n nfin=2

* ---------------------------------------------------------------------------
* Output mirror into ctl
* ---------------------------------------------------------------------------

* Each side is two devices in series, which raises the output resistance.
* Doubled fins hold V_SG at that of one 48-fin device, because the legs
* need that headroom at x.
Nmd      xm       x        vdd      vdd  pmos_lvt  l=20n nfin=96       $ low V_SG keeps the legs out of triode
Nmdk     x        x        xm       vdd  pmos_lvt  l=20n nfin=96
Nmo      om       x        vdd      vdd  pmos_lvt  l=20n nfin=96
Nmok     ctl      x        om       vdd  pmos_lvt  l=20n nfin=96

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cwoffb0      offb0    vss {0.15f*wscale}
Cwoffb1      offb1    vss {0.15f*wscale}
Cwoffb2      offb2    vss {0.15f*wscale}
Cwoffb3      offb3    vss {0.15f*wscale}
Cwoffb4      offb4    vss {0.15f*wscale}
Cwoffu0      offu0    vss {0.15f*wscale}
Cwoffu1      offu1    vss {0.15f*wscale}
Cwoffu2      offu2    vss {0.15f*wscale}
Cwoffu3      offu3    vss {0.15f*wscale}
Cwoffu4      offu4    vss {0.15f*wscale}
Cwoffu5      offu5    vss {0.15f*wscale}
Cwoffu6      offu6    vss {0.15f*wscale}
Cwoffu7      offu7    vss {0.15f*wscale}
Cwoffu8      offu8    vss {0.15f*wscale}
Cwoffu9      offu9    vss {0.15f*wscale}
Cwoffu10     offu10   vss {0.15f*wscale}
Cwoffu11     offu11   vss {0.15f*wscale}
Cwoffu12     offu12   vss {0.15f*wscale}
Cwoffu13     offu13   vss {0.15f*wscale}
Cwoffu14     offu14   vss {0.15f*wscale}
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
Cwdu0        du0      vss {0.15f*wscale}
Cwcu0        cu0      vss {0.15f*wscale}
Cwsu0        su0      vss {0.15f*wscale}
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
Cwx          x        vss {0.15f*wscale}
Cwxm         xm       vss {0.15f*wscale}
Cwom         om       vss {0.15f*wscale}

.ends fine_dac
