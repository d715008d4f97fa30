* cml_latch behavioural stand-in, bench only
.subckt cml_latch dp dn ckp ckn qp qn ib vcc gnd hbt_nx=1 tail_w=6u load_r=1000
btrk trk gnd v=0.5*(1+tanh((v(ckp)-v(ckn))/0.02))
cs s gnd 1p
bs gnd s i=0.125*(v(trk)*(tanh((v(dp)-v(dn))/0.01)-v(s))+(1-v(trk))*(tanh(3*v(s)+0.003)-v(s)))
bqp qp gnd v=v(vcc)-0.2+0.15*v(s)
bqn qn gnd v=v(vcc)-0.2-0.15*v(s)
.ends cml_latch
