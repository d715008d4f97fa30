* SOA case whose operating point cannot be solved (two sources fight)
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include soa_cells.sp
vhc hc 0 1.50
vhe he 0 0.10
vmd md 0 1.00
vfight md 0 1.10
vms ms 0 0.05
vps ps 0 0.90
xone hc he md ms ps 0 soa_slice
.end
