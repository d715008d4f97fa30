* cml_div_load: cml_div's clock input stage, the dummy clock load on ckb
.subckt cml_div_load ckp ckn ib vcc vdd gnd

* bias
xmd ib ib gnd gnd sg13_lv_nmos w=2u l=0.5u ; same mirror as cml_div

* clock followers
xqfp vcc ckp kep gnd npn13G2 Nx=1
xqfn vcc ckn ken gnd npn13G2 Nx=1
xrtp kep ksp gnd rppd w=1u l=0.7u ; 0.1 V tap as in cml_div
xrtn ken ksn gnd rppd w=1u l=0.7u
xrfp ksp gnd gnd rppd w=1u l=13u ; 0.4 mA as in cml_div
xrfn ksn gnd gnd rppd w=1u l=13u
ccw_ksp ksp gnd 16f ; 80 um to the six clock pairs
ccw_ksn ksn gnd 16f

* clock pairs
* cml_div hangs six clock pairs on the followers, two on 10u tails and four on 4u tails. One
* Nx=6 pair on the sum of those tails loads ksp and ksn the same. Its collectors share a diode
* one VBE below vcc, close to where the sample and hold pair emitters sit in cml_div.
xqcp clock_collector ksp clock_tail gnd npn13G2 Nx=6
xqcn clock_collector ksn clock_tail gnd npn13G2 Nx=6
xqcollector_diode vcc vcc clock_collector gnd npn13G2 Nx=2
xmtail clock_tail ib gnd gnd sg13_lv_nmos w=36u l=0.5u ; 1.8 mA, the six tails together
.ends cml_div_load
