* clkswap: two matched clock multiplexers that exchange the even and odd phases
.subckt clkswap ep en op on swap ckap ckan ckbp ckbn ib vcc vdd gnd

* tail bias
xmb ib ib gnd gnd sg13_lv_nmos w=4u l=0.5u     ; 100 uA reference unit

* swap inverter
xpsw swapb swap vdd vdd sg13_lv_pmos w=2u l=0.13u   ; lets g0 fall before g1 has risen far when the swap returns to 0
xnsw swapb swap gnd gnd sg13_lv_nmos w=1u l=0.13u    ; swapb down in about 100 ps at ss_cold
xcsb swapb gnd cap_cmim w=3.65u l=3.65u        ; 20 fF holds the kick of a fast swap edge to about 30 mV above vdd

* switch gate drivers, make before break
* Each switch gate rises through an rppd into a MIM capacitor and falls through its own NMOS.
* The switch that lowers a select line therefore turns on 150 to 400 ps after the other switch
* has let its line rise, and for that time both multiplexer sides share the tail. With a gap
* instead, the tail node fell to 0.15 V and the select transistor that was off reached 1.65 V Vce.
xpg0 pg0 swapb vdd vdd sg13_lv_pmos w=1u l=0.13u     ; charges pg0 in under 100 ps, so the rppd sets the rise
xnp0 pg0 swapb gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; holds pg0 down until the PMOS turns on
xcp0 pg0 gnd cap_cmim w=3.65u l=3.65u          ; 20 fF, as on swapb
xrg0 pg0 g0 gnd rppd w=0.5u l=7.43u            ; 4k
xcg0 g0 gnd cap_cmim w=3.65u l=3.65u           ; 20 fF, with the switch gate about 0.25 ns to its threshold at ss_cold
xng0 g0 swapb gnd gnd sg13_lv_nmos w=2u l=0.13u  ; turns the switch off within about 50 ps
xpg1 pg1 swap vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp1 pg1 swap gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xcp1 pg1 gnd cap_cmim w=3.65u l=3.65u
xrg1 pg1 g1 gnd rppd w=0.5u l=7.43u
xcg1 g1 gnd cap_cmim w=3.65u l=3.65u
xng1 g1 swap gnd gnd sg13_lv_nmos w=2u l=0.13u

* select levels, sel0 high for swap = 0
* Each level comes from a split rppd divider whose lowest part a switch shorts. The switch
* drain then never rises above 0.26 vcc (0.69 V at ff_cold), where a cascode under the select
* node saw 1.35 to 1.51 V to its bulk.
* The dividers draw about 0.24 mA each. At twice the resistance the select pairs' base current
* pulled the high level down to 1.23 V at ss_hot, and the lines took over 0.5 ns to settle
* after a swap.
xrs0t vcc sel0 gnd rppd w=1u l=15.9u           ; 4.2k over 5.8k puts the high level at 0.58 vcc
xrs0m sel0 k0 gnd rppd w=1u l=12u              ; 3.2k over 7.3k puts the low level at 0.43 vcc
xrs0b k0 gnd gnd rppd w=1u l=9.9u              ; 2.6k
xms0 k0 g0 gnd gnd sg13_lv_nmos w=8u l=0.13u   ; about 75 ohm on, 0.7% of the divider
xrs1t vcc sel1 gnd rppd w=1u l=15.9u
xrs1m sel1 k1 gnd rppd w=1u l=12u
xrs1b k1 gnd gnd rppd w=1u l=9.9u
xms1 k1 g1 gnd gnd sg13_lv_nmos w=8u l=0.13u

* multiplexer A
xqaxp1 ckan ep eax gnd npn13G2 Nx=1    ; four instances a side average the 10% area mismatch
xqaxp2 ckan ep eax gnd npn13G2 Nx=1
xqaxp3 ckan ep eax gnd npn13G2 Nx=1
xqaxp4 ckan ep eax gnd npn13G2 Nx=1
xqaxn1 ckap en eax gnd npn13G2 Nx=1
xqaxn2 ckap en eax gnd npn13G2 Nx=1
xqaxn3 ckap en eax gnd npn13G2 Nx=1
xqaxn4 ckap en eax gnd npn13G2 Nx=1
xqayp1 ckan on eay gnd npn13G2 Nx=1
xqayp2 ckan on eay gnd npn13G2 Nx=1
xqayp3 ckan on eay gnd npn13G2 Nx=1
xqayp4 ckan on eay gnd npn13G2 Nx=1
xqayn1 ckap op eay gnd npn13G2 Nx=1
xqayn2 ckap op eay gnd npn13G2 Nx=1
xqayn3 ckap op eay gnd npn13G2 Nx=1
xqayn4 ckap op eay gnd npn13G2 Nx=1
xqasx1 eax sel0 ta gnd npn13G2 Nx=1
xqasx2 eax sel0 ta gnd npn13G2 Nx=1
xqasx3 eax sel0 ta gnd npn13G2 Nx=1
xqasx4 eax sel0 ta gnd npn13G2 Nx=1
xqasy1 eay sel1 ta gnd npn13G2 Nx=1
xqasy2 eay sel1 ta gnd npn13G2 Nx=1
xqasy3 eay sel1 ta gnd npn13G2 Nx=1
xqasy4 eay sel1 ta gnd npn13G2 Nx=1
xrla1 vcc ckap gnd rppd w=4u l=0.88u        ; 75 ohm, 300 mV swing at 4 mA
xrla2 vcc ckan gnd rppd w=4u l=0.88u
xmta ta ib gnd gnd sg13_lv_nmos w=4u l=0.5u m=40   ; 4 mA tail, the least for 25 mV/ps into 120 fF a side

* multiplexer B
xqbxp1 ckbn on ebx gnd npn13G2 Nx=1    ; four instances a side average the 10% area mismatch
xqbxp2 ckbn on ebx gnd npn13G2 Nx=1
xqbxp3 ckbn on ebx gnd npn13G2 Nx=1
xqbxp4 ckbn on ebx gnd npn13G2 Nx=1
xqbxn1 ckbp op ebx gnd npn13G2 Nx=1
xqbxn2 ckbp op ebx gnd npn13G2 Nx=1
xqbxn3 ckbp op ebx gnd npn13G2 Nx=1
xqbxn4 ckbp op ebx gnd npn13G2 Nx=1
xqbyp1 ckbn ep eby gnd npn13G2 Nx=1
xqbyp2 ckbn ep eby gnd npn13G2 Nx=1
xqbyp3 ckbn ep eby gnd npn13G2 Nx=1
xqbyp4 ckbn ep eby gnd npn13G2 Nx=1
xqbyn1 ckbp en eby gnd npn13G2 Nx=1
xqbyn2 ckbp en eby gnd npn13G2 Nx=1
xqbyn3 ckbp en eby gnd npn13G2 Nx=1
xqbyn4 ckbp en eby gnd npn13G2 Nx=1
xqbsx1 ebx sel0 tb gnd npn13G2 Nx=1
xqbsx2 ebx sel0 tb gnd npn13G2 Nx=1
xqbsx3 ebx sel0 tb gnd npn13G2 Nx=1
xqbsx4 ebx sel0 tb gnd npn13G2 Nx=1
xqbsy1 eby sel1 tb gnd npn13G2 Nx=1
xqbsy2 eby sel1 tb gnd npn13G2 Nx=1
xqbsy3 eby sel1 tb gnd npn13G2 Nx=1
xqbsy4 eby sel1 tb gnd npn13G2 Nx=1
xrlb1 vcc ckbp gnd rppd w=4u l=0.88u        ; 75 ohm, 300 mV swing at 4 mA
xrlb2 vcc ckbn gnd rppd w=4u l=0.88u
xmtb tb ib gnd gnd sg13_lv_nmos w=4u l=0.5u m=40   ; 4 mA tail, the least for 25 mV/ps into 120 fF a side

* input wires to both multiplexers
cw_ep ep gnd 10f
cw_en en gnd 10f
cw_op op gnd 10f
cw_on on gnd 10f

.ends clkswap
