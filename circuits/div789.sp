* ---------------------------------------------------------------------------
* div789.sp    TSPC divide-by-7/8/9 counter
* ---------------------------------------------------------------------------

.subckt div789 vdd vss in m7 m9 out

* ----------------------------------------------------------------------
* Clock buffer and mode decode
* ----------------------------------------------------------------------
Nck1n     ckb     in      vss     vss  nmos_lvt  l=20n nfin=2   $ one gate load on div2
Nck1p     ckb     in      vdd     vdd  pmos_lvt  l=20n nfin=2
Nck2n     ck      ckb     vss     vss  nmos_lvt  l=20n nfin=6   $ fans out to ten clocked devices
Nck2p     ck      ckb     vdd     vdd  pmos_lvt  l=20n nfin=6
Nm7in     m7b     m7      vss     vss  nmos_lvt  l=20n nfin=1   $ static
Nm7ip     m7b     m7      vdd     vdd  pmos_lvt  l=20n nfin=1
Nm9in     m9b     m9      vss     vss  nmos_lvt  l=20n nfin=1
Nm9ip     m9b     m9      vdd     vdd  pmos_lvt  l=20n nfin=1

* ----------------------------------------------------------------------
* Feedback
* ----------------------------------------------------------------------
* y = m9b & q3 | m9 & q5 | m7b & qb2
* The qb2 term makes /8 and /9 self-correcting, and holds y high through
* every valid /8 state, so y is off the fast path.
Ny1pa     y1      m9b     vdd     vdd  pmos_lvt  l=20n nfin=1
Ny1pb     y1      q3      vdd     vdd  pmos_lvt  l=20n nfin=1
Ny1na     y1      m9b     y1x     vss  nmos_lvt  l=20n nfin=2
Ny1nb     y1x     q3      vss     vss  nmos_lvt  l=20n nfin=2
Ny2pa     y2      m9      vdd     vdd  pmos_lvt  l=20n nfin=1
Ny2pb     y2      q5      vdd     vdd  pmos_lvt  l=20n nfin=1
Ny2na     y2      m9      y2x     vss  nmos_lvt  l=20n nfin=2
Ny2nb     y2x     q5      vss     vss  nmos_lvt  l=20n nfin=2
Ny3pa     y3      m7b     vdd     vdd  pmos_lvt  l=20n nfin=1
Ny3pb     y3      qb2     vdd     vdd  pmos_lvt  l=20n nfin=1
Ny3na     y3      m7b     y3x     vss  nmos_lvt  l=20n nfin=2
Ny3nb     y3x     qb2     vss     vss  nmos_lvt  l=20n nfin=2
Ny4pa     y       y1      vdd     vdd  pmos_lvt  l=20n nfin=1
Ny4pb     y       y2      vdd     vdd  pmos_lvt  l=20n nfin=1
Ny4pc     y       y3      vdd     vdd  pmos_lvt  l=20n nfin=1
Ny4na     y       y1      y4x     vss  nmos_lvt  l=20n nfin=3
Ny4nb     y4x     y2      y4w     vss  nmos_lvt  l=20n nfin=3
Ny4nc     y4w     y3      vss     vss  nmos_lvt  l=20n nfin=3
* d1 = !(q4 & y)
Nd1pa     d1      q4      vdd     vdd  pmos_lvt  l=20n nfin=2   $ critical path at /8
Nd1pb     d1      y       vdd     vdd  pmos_lvt  l=20n nfin=2
Nd1na     d1      q4      d1x     vss  nmos_lvt  l=20n nfin=4
Nd1nb     d1x     y       vss     vss  nmos_lvt  l=20n nfin=4

* ----------------------------------------------------------------------
* Johnson chain
* ----------------------------------------------------------------------
* stage 1
Nf1p1     f1x     d1      vdd     vdd  pmos_lvt  l=20n nfin=2   $ clock-low p-latch
Nf1p2     f1a     ck      f1x     vdd  pmos_lvt  l=20n nfin=2
Nf1n1     f1a     d1      vss     vss  nmos_lvt  l=20n nfin=2
Nf1p3     f1b     ck      vdd     vdd  pmos_lvt  l=20n nfin=2   $ precharged evaluate stage
Nf1n2     f1b     f1a     f1y     vss  nmos_lvt  l=20n nfin=2
Nf1n3     f1y     ck      vss     vss  nmos_lvt  l=20n nfin=2
Nf1p4     qb1     f1b     vdd     vdd  pmos_lvt  l=20n nfin=2   $ clock-high n-latch
Nf1n4     qb1     ck      f1z     vss  nmos_lvt  l=20n nfin=2
Nf1n5     f1z     f1b     vss     vss  nmos_lvt  l=20n nfin=2
Nf1qn     q1      qb1     vss     vss  nmos_lvt  l=20n nfin=2
Nf1qp     q1      qb1     vdd     vdd  pmos_lvt  l=20n nfin=2
* stage 2
Nf2p1     f2x     q1      vdd     vdd  pmos_lvt  l=20n nfin=2
Nf2p2     f2a     ck      f2x     vdd  pmos_lvt  l=20n nfin=2
Nf2n1     f2a     q1      vss     vss  nmos_lvt  l=20n nfin=2
Nf2p3     f2b     ck      vdd     vdd  pmos_lvt  l=20n nfin=2
Nf2n2     f2b     f2a     f2y     vss  nmos_lvt  l=20n nfin=2
Nf2n3     f2y     ck      vss     vss  nmos_lvt  l=20n nfin=2
Nf2p4     qb2     f2b     vdd     vdd  pmos_lvt  l=20n nfin=2
Nf2n4     qb2     ck      f2z     vss  nmos_lvt  l=20n nfin=2
Nf2n5     f2z     f2b     vss     vss  nmos_lvt  l=20n nfin=2
Nf2qn     q2      qb2     vss     vss  nmos_lvt  l=20n nfin=2
Nf2qp     q2      qb2     vdd     vdd  pmos_lvt  l=20n nfin=2
* stage 3
Nf3p1     f3x     q2      vdd     vdd  pmos_lvt  l=20n nfin=2
Nf3p2     f3a     ck      f3x     vdd  pmos_lvt  l=20n nfin=2
Nf3n1     f3a     q2      vss     vss  nmos_lvt  l=20n nfin=2
Nf3p3     f3b     ck      vdd     vdd  pmos_lvt  l=20n nfin=2
Nf3n2     f3b     f3a     f3y     vss  nmos_lvt  l=20n nfin=2
Nf3n3     f3y     ck      vss     vss  nmos_lvt  l=20n nfin=2
Nf3p4     qb3     f3b     vdd     vdd  pmos_lvt  l=20n nfin=2
Nf3n4     qb3     ck      f3z     vss  nmos_lvt  l=20n nfin=2
Nf3n5     f3z     f3b     vss     vss  nmos_lvt  l=20n nfin=2
Nf3qn     q3      qb3     vss     vss  nmos_lvt  l=20n nfin=2
Nf3qp     q3      qb3     vdd     vdd  pmos_lvt  l=20n nfin=2
* stage 4
Nf4p1     f4x     q3      vdd     vdd  pmos_lvt  l=20n nfin=2
Nf4p2     f4a     ck      f4x     vdd  pmos_lvt  l=20n nfin=2
Nf4n1     f4a     q3      vss     vss  nmos_lvt  l=20n nfin=2
Nf4p3     f4b     ck      vdd     vdd  pmos_lvt  l=20n nfin=2
Nf4n2     f4b     f4a     f4y     vss  nmos_lvt  l=20n nfin=2
Nf4n3     f4y     ck      vss     vss  nmos_lvt  l=20n nfin=2
Nf4p4     qb4     f4b     vdd     vdd  pmos_lvt  l=20n nfin=2
Nf4n4     qb4     ck      f4z     vss  nmos_lvt  l=20n nfin=2
Nf4n5     f4z     f4b     vss     vss  nmos_lvt  l=20n nfin=2
Nf4qn     q4      qb4     vss     vss  nmos_lvt  l=20n nfin=2
Nf4qp     q4      qb4     vdd     vdd  pmos_lvt  l=20n nfin=2
* stage 5
Nf5p1     f5x     q4      vdd     vdd  pmos_lvt  l=20n nfin=2
Nf5p2     f5a     ck      f5x     vdd  pmos_lvt  l=20n nfin=2
Nf5n1     f5a     q4      vss     vss  nmos_lvt  l=20n nfin=2
Nf5p3     f5b     ck      vdd     vdd  pmos_lvt  l=20n nfin=2
Nf5n2     f5b     f5a     f5y     vss  nmos_lvt  l=20n nfin=2
Nf5n3     f5y     ck      vss     vss  nmos_lvt  l=20n nfin=2
Nf5p4     qb5     f5b     vdd     vdd  pmos_lvt  l=20n nfin=2
Nf5n4     qb5     ck      f5z     vss  nmos_lvt  l=20n nfin=2
Nf5n5     f5z     f5b     vss     vss  nmos_lvt  l=20n nfin=2
Nf5qn     q5      qb5     vss     vss  nmos_lvt  l=20n nfin=2
Nf5qp     q5      qb5     vdd     vdd  pmos_lvt  l=20n nfin=2

* ----------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------
No1n      ob      qb1     vss     vss  nmos_lvt  l=20n nfin=2
No1p      ob      qb1     vdd     vdd  pmos_lvt  l=20n nfin=2
No2n      out     ob      vss     vss  nmos_lvt  l=20n nfin=4   $ drives pfd and bbpd
No2p      out     ob      vdd     vdd  pmos_lvt  l=20n nfin=4

* ----------------------------------------------------------------------
* Local wiring
* ----------------------------------------------------------------------
Cwckb     ckb     vss {0.15f*wscale}
Cwck      ck      vss {0.15f*wscale}
Cwm7b     m7b     vss {0.15f*wscale}
Cwm9b     m9b     vss {0.15f*wscale}
Cwq3      q3      vss {0.15f*wscale}
Cwy1      y1      vss {0.15f*wscale}
Cwy1x     y1x     vss {0.15f*wscale}
Cwq5      q5      vss {0.15f*wscale}
Cwy2      y2      vss {0.15f*wscale}
Cwy2x     y2x     vss {0.15f*wscale}
Cwqb2     qb2     vss {0.15f*wscale}
Cwy3      y3      vss {0.15f*wscale}
Cwy3x     y3x     vss {0.15f*wscale}
Cwy       y       vss {0.15f*wscale}
Cwy4x     y4x     vss {0.15f*wscale}
Cwy4w     y4w     vss {0.15f*wscale}
Cwq4      q4      vss {0.15f*wscale}
Cwd1      d1      vss {0.15f*wscale}
Cwd1x     d1x     vss {0.15f*wscale}
Cwf1x     f1x     vss {0.15f*wscale}
Cwf1a     f1a     vss {0.15f*wscale}
Cwf1b     f1b     vss {0.15f*wscale}
Cwf1y     f1y     vss {0.15f*wscale}
Cwqb1     qb1     vss {0.15f*wscale}
Cwf1z     f1z     vss {0.15f*wscale}
Cwq1      q1      vss {0.15f*wscale}
Cwf2x     f2x     vss {0.15f*wscale}
Cwf2a     f2a     vss {0.15f*wscale}
Cwf2b     f2b     vss {0.15f*wscale}
Cwf2y     f2y     vss {0.15f*wscale}
Cwf2z     f2z     vss {0.15f*wscale}
Cwq2      q2      vss {0.15f*wscale}
Cwf3x     f3x     vss {0.15f*wscale}
Cwf3a     f3a     vss {0.15f*wscale}
Cwf3b     f3b     vss {0.15f*wscale}
Cwf3y     f3y     vss {0.15f*wscale}
Cwqb3     qb3     vss {0.15f*wscale}
Cwf3z     f3z     vss {0.15f*wscale}
Cwf4x     f4x     vss {0.15f*wscale}
Cwf4a     f4a     vss {0.15f*wscale}
Cwf4b     f4b     vss {0.15f*wscale}
Cwf4y     f4y     vss {0.15f*wscale}
Cwqb4     qb4     vss {0.15f*wscale}
Cwf4z     f4z     vss {0.15f*wscale}
Cwf5x     f5x     vss {0.15f*wscale}
Cwf5a     f5a     vss {0.15f*wscale}
Cwf5b     f5b     vss {0.15f*wscale}
Cwf5y     f5y     vss {0.15f*wscale}
Cwqb5     qb5     vss {0.15f*wscale}
Cwf5z     f5z     vss {0.15f*wscale}
Cwob      ob      vss {0.15f*wscale}

.ends div789
