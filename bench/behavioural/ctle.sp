* ctle behavioural stand-in, bench only
.subckt ctle inp inn outp outn ctle2 ctle1 ctle0 ib vcc vdd gnd
rib ib gnd 6k
iload vcc gnd 4.8m
cinp inp gnd 30f
cinn inn gnd 30f

* code and input
bcode code gnd v=4*(v(ctle2)>0.6)+2*(v(ctle1)>0.6)+(v(ctle0)>0.6)
bx x gnd v=v(inp)-v(inn)

* zero near 1.6 GHz, peaking about 9 dB at code 7
clow low gnd 1p
blow gnd low i=0.01*(v(x)-v(low))
by y gnd v=1.6*(v(x)+0.26*v(code)*(v(x)-v(low)))

* output pole near 12 GHz and limiting
cpole pole gnd 1p
bpole gnd pole i=0.077*(0.6*tanh(v(y)/0.6)-v(pole))
boutp outp gnd v=v(vcc)-0.3+0.5*v(pole)
boutn outn gnd v=v(vcc)-0.3-0.5*v(pole)
.ends ctle
