* cmos_div4 behavioural stand-in, bench only
.subckt cmos_div4 ck rst_n clk312 vdd gnd
iload vdd gnd 0.42m
btrk trk gnd v=0.5*(1+tanh((v(ck)-0.6)/0.05))
bhold hold gnd v=0.5*(1-tanh((v(rst_n)-0.6)/0.05))

* two-stage Johnson counter on the rising clock, held low in reset
c1m n1m gnd 1p
b1m gnd n1m i=0.125*((1-v(hold))*((1-v(trk))*(tanh(-3*v(n2))-v(n1m))+v(trk)*(tanh(3*v(n1m)+0.003)-v(n1m)))+v(hold)*(-1-v(n1m)))
c1 n1 gnd 1p
b1 gnd n1 i=0.125*((1-v(hold))*(v(trk)*(tanh(3*v(n1m))-v(n1))+(1-v(trk))*(tanh(3*v(n1)+0.003)-v(n1)))+v(hold)*(-1-v(n1)))
c2m n2m gnd 1p
b2m gnd n2m i=0.125*((1-v(hold))*((1-v(trk))*(tanh(3*v(n1))-v(n2m))+v(trk)*(tanh(3*v(n2m)+0.003)-v(n2m)))+v(hold)*(-1-v(n2m)))
c2 n2 gnd 1p
b2 gnd n2 i=0.125*((1-v(hold))*(v(trk)*(tanh(3*v(n2m))-v(n2))+(1-v(trk))*(tanh(3*v(n2)+0.003)-v(n2)))+v(hold)*(-1-v(n2)))

bo clk312 gnd v=v(vdd)*(0.5+0.5*v(n2))
.ends cmos_div4
