.subckt swrow in_11 in_10 in_9 in_8 in_7 in_6 in_5 in_4 in_3 in_2 in_1 in_0 bp_11 bp_10 bp_9 bp_8 bp_7 bp_6 bp_5 bp_4 bp_3 bp_2 bp_1 bp_0 VDD VSS
xsw_u0 in_0 bp_0 VDD VSS swrow_unit S=8
xsw_u1 in_1 bp_1 VDD VSS swrow_unit S=8
xsw_u2 in_2 bp_2 VDD VSS swrow_unit S=8
xsw_u3 in_3 bp_3 VDD VSS swrow_unit S=8
xsw_u4 in_4 bp_4 VDD VSS swrow_unit S=8
xsw_u5 in_5 bp_5 VDD VSS swrow_unit S=8
xsw_bi4 in_6 bp_6 VDD VSS swrow_unit S=4
xsw_bi2 in_7 bp_7 VDD VSS swrow_unit S=2
xsw_bi1 in_8 bp_8 VDD VSS swrow_unit S=1
xsw_bq4 in_9 bp_9 VDD VSS swrow_unit S=4
xsw_bq2 in_10 bp_10 VDD VSS swrow_unit S=2
xsw_bq1 in_11 bp_11 VDD VSS swrow_unit S=1
.ends

* the crsw unit as drawn: its estimated wire loads give way to the extracted row
.subckt swrow_unit in out VDD VSS S=1
xmp dp in VDD VDD sg13_lv_pmos w=39u l=0.13u ng=12 m={S}
xrp dp out VSS rsil w=2u l=43.3u m={S} b=0
xrn out dn VSS rsil w=2u l=49.6u m={S} b=0
xmn dn in VSS VSS sg13_lv_nmos w=19.5u l=0.13u ng=6 m={S}
.ends
