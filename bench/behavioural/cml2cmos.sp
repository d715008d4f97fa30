* cml2cmos behavioural stand-in, bench only
.subckt cml2cmos inp inn out ib vcc vdd gnd
rib ib gnd 6k
iload vcc gnd 0.2m
iloadd vdd gnd 0.4m
bo o gnd v=v(vdd)*(0.5+0.5*tanh((v(inp)-v(inn))/0.02))
ro o out 200
.ends cml2cmos
