* err_latch behavioural stand-in, bench only
.subckt err_latch sp sn ckp ckn qp qn dlev5 dlev4 dlev3 dlev2 dlev1 dlev0 ib vcc vdd gnd
rib ib gnd 6k
iload vcc gnd 3.2m
cinp sp gnd 10f
cinn sn gnd 10f

* threshold, 400 mV at code 63
bthr thr gnd v=0.4/63*(32*(v(dlev5)>0.6)+16*(v(dlev4)>0.6)+8*(v(dlev3)>0.6)+4*(v(dlev2)>0.6)+2*(v(dlev1)>0.6)+(v(dlev0)>0.6))

btrk trk gnd v=0.5*(1+tanh((v(ckp)-v(ckn))/0.02))
cm m gnd 1p
bm gnd m i=0.125*((1-v(trk))*(tanh((v(sp)-v(sn)-v(thr))/0.01)-v(m))+v(trk)*(tanh(3*v(m)+0.003)-v(m)))
cs s gnd 1p
bs gnd s i=0.125*(v(trk)*(tanh(3*v(m))-v(s))+(1-v(trk))*(tanh(3*v(s)+0.003)-v(s)))
bqp qp gnd v=v(vcc)-0.2+0.15*v(s)
bqn qn gnd v=v(vcc)-0.2-0.15*v(s)
.ends err_latch
