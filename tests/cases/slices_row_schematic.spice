.subckt row in_1 in_0 bp_1 bp_0 VDD VSS
xsw_a in_0 bp_0 VDD VSS crsw S=4
xsw_b in_1 bp_1 VDD VSS crsw S=1
.ends
