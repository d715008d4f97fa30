* SOA case with an HBT at Vbe = -1.1 V and every other figure inside its limit
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include soa_cells.sp

vc c 0 1.1
vb b 0 0
ve e 0 1.1
xrev c b e 0 soa_hbt_pins

* a conducting HBT and an lv device
vonc onc 0 1.2
xon onc 0 0 soa_hbt
vnd nd 0 1.0
vng ng 0 0.5
xn nd ng 0 0 soa_nmos_pins
.end
