* node sets of the two-transistor deck, one on each transistor net and thermal node
.nodeset v(inp)=1.6
.nodeset v(inn)=1.6
.nodeset v(outp)=2.2
.nodeset v(outn)=2.2
.nodeset v(tail)=0.75
.nodeset v(xpair.xqp.t)=2.1
.nodeset v(xpair.xqn.t)=2.1
