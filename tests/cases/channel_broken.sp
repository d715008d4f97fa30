* pulse response through a stripline that is not defined
vsrc in 0 pwl(0 0 100p 1)
rsrc in a 50
xdut a b 0 no_such_line
rload b 0 50
.control
tran 1p 1n
wrdata tran.txt v(b)
.endc
.end
