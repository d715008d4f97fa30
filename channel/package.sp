* Receiver package trace
* 45 ohm, 30 ps a side, as three 10 ps LC sections. ngspice's transient operating point passes
* no DC through a T line, so the package is a ladder like the stripline's delay.
.subckt package_side in out gnd
lpk1 in pk1 1.500000e-10 ; half of 45 ohm x 10 ps
cpk1 pk1 gnd 2.222222e-13 ; 10 ps / 45 ohm
lpk2 pk1 pk2 3.000000e-10
cpk2 pk2 gnd 2.222222e-13
lpk3 pk2 pk3 3.000000e-10
cpk3 pk3 gnd 2.222222e-13
lpk4 pk3 out 1.500000e-10
.ends package_side

.subckt package inp inn outp outn gnd
xsidep inp outp gnd package_side
xsiden inn outn gnd package_side
.ends package
