* clkswap behavioural stand-in, bench only
.subckt clkswap ep en op on swap ckap ckan ckbp ckbn ib vcc vdd gnd
rib ib gnd 6k
iload vcc gnd 4.8m

* swap 0: cka = E, ckb = inverted O; swap 1: cka = inverted O, ckb = E
bsel sel gnd v=0.5*(1+tanh((v(swap)-0.6)/0.05))
ba a gnd v=(1-v(sel))*(v(ep)-v(en))-v(sel)*(v(op)-v(on))
bb b gnd v=v(sel)*(v(ep)-v(en))-(1-v(sel))*(v(op)-v(on))
bckap ckap gnd v=v(vcc)-0.2+0.15*tanh(v(a)/0.05)
bckan ckan gnd v=v(vcc)-0.2-0.15*tanh(v(a)/0.05)
bckbp ckbp gnd v=v(vcc)-0.2+0.15*tanh(v(b)/0.05)
bckbn ckbn gnd v=v(vcc)-0.2-0.15*tanh(v(b)/0.05)
.ends clkswap
