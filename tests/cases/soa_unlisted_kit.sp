* SOA case with a kit HBT of another kind, which the bench does not check
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include soa_cells.sp

vhc hc 0 1.50
vhe he 0 0.10
vmd md 0 1.00
vms ms 0 0.05
vps ps 0 0.90
xone hc he md ms ps 0 soa_slice
vlb lb 0 0.8
xlong hc lb 0 0 npn13G2l Nx=1
.end
