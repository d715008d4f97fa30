* node sets of the two-transistor deck before xqold was taken out and the file cut to transistor nets
.nodeset v(vcc)=2.5
.nodeset v(inp)=1.6
.nodeset v(inn)=1.6
.nodeset v(outp)=2.2
.nodeset v(outn)=2.2
.nodeset v(xpair.mid)=2.35
.nodeset v(tail)=0.75
.nodeset v(xpair.xqp.t)=2.1
.nodeset v(xpair.xqn.t)=2.1
.nodeset v(xpair.xqold.t)=2.1
