* row, extracted, with parallel devices merged
.subckt row in_1 in_0 bp_1 bp_0 VDD VSS
X0 bp_0 xsw_a_dp VSS rsil l=16.94u w=1u m=4
X1 VDD in_0 xsw_a_dp VDD sg13_lv_pmos ad=0.5871p pd=3.47u as=0.5871p ps=3.47u w=3.09u l=0.13u pre_layout=0 m=40
X2 xsw_a_dp in_0 VDD VDD sg13_lv_pmos ad=0.5871p pd=3.47u as=1.0506p ps=6.86u w=3.09u l=0.13u pre_layout=0 m=4
X3 VSS in_0 xsw_a_dn VSS sg13_lv_nmos ad=0.5871p pd=3.47u as=0.5871p ps=3.47u w=3.09u l=0.13u pre_layout=0 m=20
X4 bp_0 xsw_a_dn VSS rsil l=20.86u w=1u m=4
X5 VDD in_1 xsw_b_dp VDD sg13_lv_pmos ad=0.5871p pd=3.47u as=0.5871p ps=3.47u w=3.09u l=0.13u pre_layout=0 m=12
X6 VSS in_1 xsw_b_dn VSS sg13_lv_nmos ad=0.5871p pd=3.47u as=0.5871p ps=3.47u w=3.09u l=0.13u pre_layout=0 m=6
X7 bp_1 xsw_b_dp VSS rsil l=16.94u w=1u
X8 bp_1 xsw_b_dn VSS rsil l=20.86u w=1u
C0 xsw_a_dp VDD 0.73f
C1 bp_0 bp_1 0.2f
.ends
