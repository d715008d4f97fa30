* cml_div behavioural stand-in, bench only
.subckt cml_div ckp ckn rst_n c2ip c2in c2qp c2qn c4ip c4in c4qp c4qn ib vcc vdd gnd
rib ib gnd 6k
iload vcc gnd 5.6m
btrk trk gnd v=0.5*(1+tanh((v(ckp)-v(ckn))/0.02))

* reset released through two flip-flops on the clock
brin rin gnd v=tanh((v(rst_n)-0.6)/0.05)
cm1 m1 gnd 1p
bm1 gnd m1 i=0.125*((1-v(trk))*(v(rin)-v(m1))+v(trk)*(tanh(3*v(m1)+0.003)-v(m1)))
cs1 s1 gnd 1p
bs1 gnd s1 i=0.125*(v(trk)*(tanh(3*v(m1))-v(s1))+(1-v(trk))*(tanh(3*v(s1)+0.003)-v(s1)))
cm2 m2 gnd 1p
bm2 gnd m2 i=0.125*((1-v(trk))*(tanh(3*v(s1))-v(m2))+v(trk)*(tanh(3*v(m2)+0.003)-v(m2)))
cs2 run gnd 1p
bs2 gnd run i=0.125*(v(trk)*(tanh(3*v(m2))-v(run))+(1-v(trk))*(tanh(3*v(run)+0.003)-v(run)))
bhold hold gnd v=0.5*(1-tanh(3*v(run)))

* divide by 2: i changes on rising clock, q on falling clock
ci2 i2 gnd 1p
bi2 gnd i2 i=0.125*((1-v(hold))*(v(trk)*(tanh(-3*v(q2))-v(i2))+(1-v(trk))*(tanh(3*v(i2)+0.003)-v(i2)))+v(hold)*(-1-v(i2)))
cq2 q2 gnd 1p
bq2 gnd q2 i=0.125*((1-v(hold))*((1-v(trk))*(tanh(3*v(i2))-v(q2))+v(trk)*(tanh(3*v(q2)+0.003)-v(q2)))+v(hold)*(-1-v(q2)))

* divide by 4 on the in-phase half-rate clock
btrk2 trk2 gnd v=0.5*(1+tanh(v(i2)/0.1))
ci4 i4 gnd 1p
bi4 gnd i4 i=0.125*((1-v(hold))*(v(trk2)*(tanh(-3*v(q4))-v(i4))+(1-v(trk2))*(tanh(3*v(i4)+0.003)-v(i4)))+v(hold)*(-1-v(i4)))
cq4 q4 gnd 1p
bq4 gnd q4 i=0.125*((1-v(hold))*((1-v(trk2))*(tanh(3*v(i4))-v(q4))+v(trk2)*(tanh(3*v(q4)+0.003)-v(q4)))+v(hold)*(-1-v(q4)))

bc2ip c2ip gnd v=v(vcc)-0.2+0.15*v(i2)
bc2in c2in gnd v=v(vcc)-0.2-0.15*v(i2)
bc2qp c2qp gnd v=v(vcc)-0.2+0.15*v(q2)
bc2qn c2qn gnd v=v(vcc)-0.2-0.15*v(q2)
bc4ip c4ip gnd v=v(vcc)-0.2+0.15*v(i4)
bc4in c4in gnd v=v(vcc)-0.2-0.15*v(i4)
bc4qp c4qp gnd v=v(vcc)-0.2+0.15*v(q4)
bc4qn c4qn gnd v=v(vcc)-0.2-0.15*v(q4)
.ends cml_div
