# Synthesis of rx_logic to the kit's standard cells (make synth)
yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set sources [lsort [glob rtl/*.sv]]

read_liberty -lib $liberty
read_slang {*}$sources --top rx_logic
hierarchy -check -top rx_logic
synth -top rx_logic -flatten

# no latch may be inferred
select -assert-none t:\$dlatch t:\$_DLATCH_*

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# every cell mapped, one driver a net
select -assert-none t:\$* t:\$_*
select -assert-none t:sg13g2_dlh* t:sg13g2_dll*
check -assert
stat -liberty $liberty
write_verilog -noattr build/synth/rx_logic.v
