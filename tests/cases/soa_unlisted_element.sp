* SOA case with a bare SPICE diode inside a subcircuit
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include soa_cells.sp

.model plain d is=1e-15
.subckt soa_clamp a k
dclamp a k plain
.ends soa_clamp

vhc hc 0 1.50
vhe he 0 0.10
vmd md 0 1.00
vms ms 0 0.05
vps ps 0 0.90
xone hc he md ms ps 0 soa_slice
xclamp 0 hc soa_clamp
.end
