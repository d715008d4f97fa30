* SOA case with each worst value at a known instant
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include soa_cells.sp

* conducting, Vbe 0.8 V: Vce peaks at 1.55 V at 60 ps and dips to 0.62 V at 140 ps
vcol col 0 pwl(0 1.0 40p 1.0 60p 1.55 80p 1.0 120p 1.0 140p 0.62 160p 1.0)
xon col 0 0 soa_hbt

* off, Vce 0.10 V with no collector current
voffc offc 0 0.10
xoff offc 0 0 0 soa_hbt_pins

* base 0.40 V above the collector at 100 ps, emitter on the base
vsatc satc 0 1.0
vsatb satb 0 pwl(0 1.0 80p 1.0 100p 1.4 120p 1.0)
xsat satc satb 0 soa_hbt_tied

* emitter 0.90 V above the base at 30 ps
vrevc revc 0 1.0
vrevb revb 0 0.2
vreve reve 0 pwl(0 0.5 10p 0.5 30p 1.1 50p 0.5)
xrev revc revb reve 0 soa_hbt_pins

* NMOS drain at 1.25 V at 170 ps, PMOS at most 1.00 V
vnd nd 0 pwl(0 0.6 150p 0.6 170p 1.25 190p 0.6)
vng ng 0 0.3
xn nd ng 0 0 soa_nmos_pins
vps ps 0 1.0
xp ps pd 0 soa_pmos
rpd pd 0 10k
.end
