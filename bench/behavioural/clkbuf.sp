* clkbuf behavioural stand-in, bench only
.subckt clkbuf ckp ckn ep en op on trim3 trim2 trim1 trim0 ib vcc vdd gnd
rib ib gnd 6k
iload vcc gnd 10m

* 100 ohm termination on its own common mode
bcm cm gnd v=v(vcc)-0.5
rtp ckp cm 50
rtn ckn cm 50

* limiting input stage
blim lim gnd v=0.3*tanh((v(ckp)-v(ckn))/0.1)

* E path 5 ps pole, O path 1 ps to 8.5 ps by trim (code 8 matches E)
bcode code gnd v=8*(v(trim3)>0.6)+4*(v(trim2)>0.6)+2*(v(trim1)>0.6)+(v(trim0)>0.6)
ce e gnd 1p
be gnd e i=0.2*(v(lim)-v(e))
co o gnd 1p
bo gnd o i=1/(1+0.5*v(code))*(v(lim)-v(o))
bep ep gnd v=v(vcc)-0.2+0.15*tanh(v(e)/0.05)
ben en gnd v=v(vcc)-0.2-0.15*tanh(v(e)/0.05)
bop op gnd v=v(vcc)-0.2+0.15*tanh(v(o)/0.05)
bon on gnd v=v(vcc)-0.2-0.15*tanh(v(o)/0.05)
.ends clkbuf
