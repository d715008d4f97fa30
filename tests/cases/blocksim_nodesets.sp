* node sets in the form of tb_ctle
.nodeset v(ib)=0.79
.nodeset v(ib_spare)=0.596
.nodeset v(xctle.xq1.t)=14.5
.nodeset v(xdfe_a.vbias)=1.34
.nodeset v(xdfe_b.xqmain_n.t)=6.76
.end
