* Stand-in cells for the SOA tests

* HBT with its base 0.8 V above the emitter
.subckt soa_hbt c e gnd
vbase b e 0.8
xq c b e gnd npn13G2 Nx=1
.ends soa_hbt

* HBT with its emitter above the collector, base 0.3 V above the collector
.subckt soa_hbt_reverse c e gnd
vbase b c 0.3
xq c b e gnd npn13G2 Nx=1
.ends soa_hbt_reverse

* NMOS with its gate 0.5 V above the source
.subckt soa_nmos d s gnd
vgate g s 0.5
xm d g s gnd sg13_lv_nmos w=1u l=0.13u
.ends soa_nmos

* PMOS with its gate on ground and its bulk on the source
.subckt soa_pmos s d gnd
xm d gnd s s sg13_lv_pmos w=1u
+ l=0.13u
.ends soa_pmos

.subckt soa_slice hc he md ms ps gnd
xh hc he gnd soa_hbt
xn md ms gnd soa_nmos
xp ps ms gnd soa_pmos
rload hc he 10k $ not a kit device
.ends soa_slice

* HBT with every terminal a port
.subckt soa_hbt_pins c b e gnd
xq c b e gnd npn13G2 Nx=1
.ends soa_hbt_pins

* HBT with its emitter on its base
.subckt soa_hbt_tied c b gnd
xq c b b gnd npn13G2 Nx=1
.ends soa_hbt_tied

* NMOS with every terminal a port
.subckt soa_nmos_pins d g s b
xm d g s b sg13_lv_nmos w=1u l=0.13u
.ends soa_nmos_pins
