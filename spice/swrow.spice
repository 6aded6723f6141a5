.subckt swrow in_11 in_10 in_9 in_8 in_7 in_6 in_5 in_4 in_3 in_2 in_1 in_0 bp_11 bp_10 bp_9 bp_8 bp_7 bp_6 bp_5 bp_4 bp_3 bp_2 bp_1 bp_0 VDD VSS
xsw_u0 in_0 bp_0 VDD VSS crsw S=8
xsw_u1 in_1 bp_1 VDD VSS crsw S=8
xsw_u2 in_2 bp_2 VDD VSS crsw S=8
xsw_u3 in_3 bp_3 VDD VSS crsw S=8
xsw_u4 in_4 bp_4 VDD VSS crsw S=8
xsw_u5 in_5 bp_5 VDD VSS crsw S=8
xsw_bi4 in_6 bp_6 VDD VSS crsw S=4
xsw_bi2 in_7 bp_7 VDD VSS crsw S=2
xsw_bi1 in_8 bp_8 VDD VSS crsw S=1
xsw_bq4 in_9 bp_9 VDD VSS crsw S=4
xsw_bq2 in_10 bp_10 VDD VSS crsw S=2
xsw_bq1 in_11 bp_11 VDD VSS crsw S=1
.ends

