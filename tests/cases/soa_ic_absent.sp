* SOA case of soa_worst_hbt_last.sp with a start card on a net the deck does not have
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include soa_cells.sp

* reversed HBT, Vce -1.60 V
vrc rc 0 0.10
vre re 0 1.70
xreverse rc re 0 soa_hbt_reverse

* slice one: Vce 1.00 V, PMOS gate to source 1.30 V
vhc1 hc1 0 1.20
vhe1 he1 0 0.20
vmd1 md1 0 0.80
vms1 ms1 0 0.10
vps1 ps1 0 1.30
xone hc1 he1 md1 ms1 ps1 0 soa_slice

* slice two: Vce 1.40 V, lv at most 1.00 V
vhc2 hc2 0 1.50
vhe2 he2 0 0.10
vmd2 md2 0 1.00
vms2 ms2 0 0.05
vps2 ps2 0 0.90
xtwo hc2 he2 md2 ms2 ps2 0 soa_slice
* a start card on a net that no cell has
.ic v(xone.gone)=1
.end
