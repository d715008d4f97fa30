* dfe_half behavioural stand-in, bench only
.subckt dfe_half inp inn t1p t1n t2p t2n ckp ckn qp qn sump sumn tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 ib vcc vdd gnd
rib ib gnd 6k
iload vcc gnd 7.2m
cinp inp gnd 20f
cinn inn gnd 20f

* tap codes
bc1 c1 gnd v=32*(v(tap1_5)>0.6)+16*(v(tap1_4)>0.6)+8*(v(tap1_3)>0.6)+4*(v(tap1_2)>0.6)+2*(v(tap1_1)>0.6)+(v(tap1_0)>0.6)
bc2 c2 gnd v=16*(v(tap2_4)>0.6)+8*(v(tap2_3)>0.6)+4*(v(tap2_2)>0.6)+2*(v(tap2_1)>0.6)+(v(tap2_0)>0.6)

* summer, 20 ps node; tap 1 full scale 150 mV and tap 2 75 mV, both for a 300 mV tap input
csum sum gnd 1p
bsum gnd sum i=0.05*(v(inp)-v(inn)-v(c1)/63*0.5*(v(t1p)-v(t1n))-v(c2)/31*0.25*(v(t2p)-v(t2n))-v(sum))
bsump sump gnd v=v(vcc)-0.3+0.5*v(sum)
bsumn sumn gnd v=v(vcc)-0.3-0.5*v(sum)

* master-slave flip-flop on the rising clock
btrk trk gnd v=0.5*(1+tanh((v(ckp)-v(ckn))/0.02))
cm m gnd 1p
bm gnd m i=0.125*((1-v(trk))*(tanh((v(sump)-v(sumn))/0.01)-v(m))+v(trk)*(tanh(3*v(m)+0.003)-v(m)))
cs s gnd 1p
bs gnd s i=0.125*(v(trk)*(tanh(3*v(m))-v(s))+(1-v(trk))*(tanh(3*v(s)+0.003)-v(s)))
bqp qp gnd v=v(vcc)-0.2+0.15*v(s)
bqn qn gnd v=v(vcc)-0.2-0.15*v(s)
.ends dfe_half
