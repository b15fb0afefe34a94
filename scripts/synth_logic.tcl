# idac8_logic synthesis

yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic

# Read cells and design
read_liberty -lib $liberty
read_slang rtl/idac8_logic.sv
hierarchy -check -top idac8_logic
synth -flatten -top idac8_logic

# Map flops and gates
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# Drive constants from tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Write netlists
check -assert
tee -o $out/cells.txt stat -liberty $liberty
write_json $out/idac8_logic.json
write_verilog -noattr $out/idac8_logic.v
