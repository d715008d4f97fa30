* node sets for lane_start_deck.sp
.nodeset v(xcell.xq1.t)=5.2
.nodeset v(xcell.tail)=0.81
.nodeset v(xcell.top)=2.3
.nodeset v(xcell.gone)=1.1
