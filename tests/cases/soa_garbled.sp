* SOA case cut off in the middle of a subcircuit
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.subckt soa_broken c e gnd
vbase b e 0.8
xq c b e gnd npn13G2 Nx=1
xm c b e gnd sg13_lv_nmos w=1u l=
