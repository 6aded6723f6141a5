yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set json $::env(JSON)

read_liberty -lib $liberty
read_verilog -sv $::env(RTL)
hierarchy -check -top code_logic
synth -flatten -top code_logic
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2 -dont_use sg13g2_dfrbpq_2
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
write_json $json
