* SOA case with resistors only
.include soa_cells.sp
vin in 0 1.0
rtop in mid 1k
rbottom mid 0 1k
.end
