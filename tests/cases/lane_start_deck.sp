* lane start cards
.subckt cell in out vcc gnd
xq1 out in tail gnd npn13g2
xr1 vcc top gnd rppd
xr2 top out gnd rppd
xm1 tail in gnd gnd sg13_lv_nmos
.ends
xcell a b vcc 0 cell
vvcc vcc 0 2.5
