.subckt carray bp_11 bp_10 bp_9 bp_8 bp_7 bp_6 bp_5 bp_4 bp_3 bp_2 bp_1 bp_0 top VSS
* 9.8 um square unit: 144 fF of area plus 1.6 fF of edge, 9 pF in all
* one instance a unit, because copies made with m share one mismatch draw
* VSS ties both plates of the 46 dummy units, which LVS drops as shorted

* u0
xc_u0_0 top bp_0 cap_cmim w=9.8u l=9.8u
xc_u0_1 top bp_0 cap_cmim w=9.8u l=9.8u
xc_u0_2 top bp_0 cap_cmim w=9.8u l=9.8u
xc_u0_3 top bp_0 cap_cmim w=9.8u l=9.8u
xc_u0_4 top bp_0 cap_cmim w=9.8u l=9.8u
xc_u0_5 top bp_0 cap_cmim w=9.8u l=9.8u
xc_u0_6 top bp_0 cap_cmim w=9.8u l=9.8u
xc_u0_7 top bp_0 cap_cmim w=9.8u l=9.8u

* u1
xc_u1_0 top bp_1 cap_cmim w=9.8u l=9.8u
xc_u1_1 top bp_1 cap_cmim w=9.8u l=9.8u
xc_u1_2 top bp_1 cap_cmim w=9.8u l=9.8u
xc_u1_3 top bp_1 cap_cmim w=9.8u l=9.8u
xc_u1_4 top bp_1 cap_cmim w=9.8u l=9.8u
xc_u1_5 top bp_1 cap_cmim w=9.8u l=9.8u
xc_u1_6 top bp_1 cap_cmim w=9.8u l=9.8u
xc_u1_7 top bp_1 cap_cmim w=9.8u l=9.8u

* u2
xc_u2_0 top bp_2 cap_cmim w=9.8u l=9.8u
xc_u2_1 top bp_2 cap_cmim w=9.8u l=9.8u
xc_u2_2 top bp_2 cap_cmim w=9.8u l=9.8u
xc_u2_3 top bp_2 cap_cmim w=9.8u l=9.8u
xc_u2_4 top bp_2 cap_cmim w=9.8u l=9.8u
xc_u2_5 top bp_2 cap_cmim w=9.8u l=9.8u
xc_u2_6 top bp_2 cap_cmim w=9.8u l=9.8u
xc_u2_7 top bp_2 cap_cmim w=9.8u l=9.8u

* u3
xc_u3_0 top bp_3 cap_cmim w=9.8u l=9.8u
xc_u3_1 top bp_3 cap_cmim w=9.8u l=9.8u
xc_u3_2 top bp_3 cap_cmim w=9.8u l=9.8u
xc_u3_3 top bp_3 cap_cmim w=9.8u l=9.8u
xc_u3_4 top bp_3 cap_cmim w=9.8u l=9.8u
xc_u3_5 top bp_3 cap_cmim w=9.8u l=9.8u
xc_u3_6 top bp_3 cap_cmim w=9.8u l=9.8u
xc_u3_7 top bp_3 cap_cmim w=9.8u l=9.8u

* u4
xc_u4_0 top bp_4 cap_cmim w=9.8u l=9.8u
xc_u4_1 top bp_4 cap_cmim w=9.8u l=9.8u
xc_u4_2 top bp_4 cap_cmim w=9.8u l=9.8u
xc_u4_3 top bp_4 cap_cmim w=9.8u l=9.8u
xc_u4_4 top bp_4 cap_cmim w=9.8u l=9.8u
xc_u4_5 top bp_4 cap_cmim w=9.8u l=9.8u
xc_u4_6 top bp_4 cap_cmim w=9.8u l=9.8u
xc_u4_7 top bp_4 cap_cmim w=9.8u l=9.8u

* u5
xc_u5_0 top bp_5 cap_cmim w=9.8u l=9.8u
xc_u5_1 top bp_5 cap_cmim w=9.8u l=9.8u
xc_u5_2 top bp_5 cap_cmim w=9.8u l=9.8u
xc_u5_3 top bp_5 cap_cmim w=9.8u l=9.8u
xc_u5_4 top bp_5 cap_cmim w=9.8u l=9.8u
xc_u5_5 top bp_5 cap_cmim w=9.8u l=9.8u
xc_u5_6 top bp_5 cap_cmim w=9.8u l=9.8u
xc_u5_7 top bp_5 cap_cmim w=9.8u l=9.8u

* bi4
xc_bi4_0 top bp_6 cap_cmim w=9.8u l=9.8u
xc_bi4_1 top bp_6 cap_cmim w=9.8u l=9.8u
xc_bi4_2 top bp_6 cap_cmim w=9.8u l=9.8u
xc_bi4_3 top bp_6 cap_cmim w=9.8u l=9.8u

* bi2
xc_bi2_0 top bp_7 cap_cmim w=9.8u l=9.8u
xc_bi2_1 top bp_7 cap_cmim w=9.8u l=9.8u

* bi1
xc_bi1_0 top bp_8 cap_cmim w=9.8u l=9.8u

* bq4
xc_bq4_0 top bp_9 cap_cmim w=9.8u l=9.8u
xc_bq4_1 top bp_9 cap_cmim w=9.8u l=9.8u
xc_bq4_2 top bp_9 cap_cmim w=9.8u l=9.8u
xc_bq4_3 top bp_9 cap_cmim w=9.8u l=9.8u

* bq2
xc_bq2_0 top bp_10 cap_cmim w=9.8u l=9.8u
xc_bq2_1 top bp_10 cap_cmim w=9.8u l=9.8u

* bq1
xc_bq1_0 top bp_11 cap_cmim w=9.8u l=9.8u
.ends
