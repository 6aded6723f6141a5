.subckt core in_0 in_1 in_2 in_3 out_0 out_1 out_2 out_3 VDD VSS
xa in_0 out_0 VDD VSS unit S=8
xb in_1 out_1 VDD VSS unit S=2
xc in_2 out_2 VDD
+ VSS unit S=1
xd in_3 out_3 VDD VSS unit
xother in_3 VSS cparasitic C=2f
.ends
