* clkswap: two matched clock multiplexers that exchange the even and odd phases
.subckt clkswap ep en op on swap ckap ckan ckbp ckbn ib vcc vdd gnd

* tail bias
xmb ib ib gnd gnd sg13_lv_nmos w=4u l=0.5u     ; 100 uA reference unit

* swap to select levels, sel0 high for swap = 0
* Each level comes from a split rppd divider whose lowest part a switch shorts. The switch
* drain then never rises above 0.26 vcc (0.69 V at ff_cold), where a cascode under the select
* node saw 1.35 to 1.51 V to its bulk.
xpsw swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u
xnsw swapb swap gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* The dividers draw about 0.24 mA each. At twice the resistance the select pairs' base current
* pulled the high level down to 1.23 V at ss_hot, and the lines took over 0.5 ns to settle
* after a swap.
xrs0t vcc sel0 gnd rppd w=1u l=15.9u           ; 4.2k over 5.8k puts the high level at 0.58 vcc
xrs0m sel0 k0 gnd rppd w=1u l=12u              ; 3.2k over 7.3k puts the low level at 0.43 vcc
xrs0b k0 gnd gnd rppd w=1u l=9.9u              ; 2.6k
xms0 k0 swap gnd gnd sg13_lv_nmos w=8u l=0.13u  ; about 75 ohm on, 0.7% of the divider
xrs1t vcc sel1 gnd rppd w=1u l=15.9u
xrs1m sel1 k1 gnd rppd w=1u l=12u
xrs1b k1 gnd gnd rppd w=1u l=9.9u
xms1 k1 swapb gnd gnd sg13_lv_nmos w=8u l=0.13u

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
