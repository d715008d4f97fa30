* rx_term behavioural stand-in, bench only
.subckt rx_term padp padn vcc gnd
bct ct gnd v=0.72*v(vcc)
rtp padp ct 50
rtn padn ct 50
cpadp padp gnd 120f
cpadn padn gnd 120f
.ends rx_term
