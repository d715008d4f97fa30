* A different soa_hbt under the same name

.subckt soa_hbt c e gnd
vbase b gnd 0.8
xq c b gnd gnd npn13G2 Nx=1
.ends soa_hbt
