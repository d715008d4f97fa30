* clkswap: two matched clock multiplexers that exchange the even and odd phases
.subckt clkswap ep en op on swap ckap ckan ckbp ckbn ib vcc vdd gnd

* tail bias
xmb ib ib gnd gnd sg13_lv_nmos w=4u l=0.5u     ; 100 uA reference unit

* swap to select levels, sel0 high for swap = 0
xpsw swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u
xnsw swapb swap gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xrs0t vcc sel0 gnd rppd w=0.5u l=15.9u         ; 8.4k over 11.6k puts the high level near 1.4 V
xrs0b sel0 gnd gnd rppd w=0.5u l=22u
xrs0p sel0 k0 gnd rppd w=0.5u l=27.2u          ; 14.3k pulls the low level near 1.05 V
xms0c k0 vdd j0 gnd sg13_lv_nmos w=1u l=0.13u   ; cascode, an off switch alone would see the high level (1.5 V at ff_cold)
xms0 j0 swap gnd gnd sg13_lv_nmos w=1u l=0.13u
xrs1t vcc sel1 gnd rppd w=0.5u l=15.9u
xrs1b sel1 gnd gnd rppd w=0.5u l=22u
xrs1p sel1 k1 gnd rppd w=0.5u l=27.2u
xms1c k1 vdd j1 gnd sg13_lv_nmos w=1u l=0.13u
xms1 j1 swapb gnd gnd sg13_lv_nmos w=1u l=0.13u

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
