* node sets without a thermal node
.nodeset v(xcell.tail)=0.81
