* resistor divider with a start card on a net it does not have
vvcc vcc 0 2.5
r1 vcc mid 1k
r2 mid 0 1k
.ic v(xcell.gone)=1.1
.nodeset v(mid)=1.25
.control
op
.endc
.end
