* node sets of the two-transistor deck, without one thermal node
.nodeset v(inp)=1.6
.nodeset v(inn)=1.6
.nodeset v(outp)=2.2
.nodeset v(outn)=2.2
.nodeset v(tail)=0.75
.nodeset v(xpair.xqp.t)=2.1
