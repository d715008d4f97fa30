* Far-end driver of the bench

* The lane's PWL sources must sit at 0 V during the operating point. Any
* other level charges the 10 nF coupling capacitors, and the first bit then
* stays as a baseline offset for the whole run (time constant about 1 us).
.subckt far_end srcp srcn padp padn gnd

* source impedance
rdrvp srcp drvp 50
rdrvn srcn drvn 50

* transmitter pad
cpadp drvp gnd 150f
cpadn drvn gnd 150f

* AC coupling, so the receiver sets the line's common mode
ccoupp drvp padp 10n
ccoupn drvn padn 10n

.ends far_end
