* two slices of one switch cell as Magic extracts them, with the floating net on each rsil body
.subckt row in_0 bp_0 VDD VSS
X0 xsw_u0_dp in_0 VDD VDD sg13_lv_pmos ad=0.5871p pd=3.47u as=0.5871p ps=3.47u w=3.09u l=0.13u
X1 xsw_u0_dn in_0 VSS VSS sg13_lv_nmos ad=0.5871p pd=3.47u as=0.5871p ps=3.47u w=3.09u l=0.13u
X2 bp_0 xsw_u0_dp VSS rsil l=36.6u w=2u
X3 bp_0 xsw_u0_dn VSS rsil l=42.6u w=2u
X4 bp_0 xsw_u0_dp VSS rsil l=36.6u w=2u
X5 bp_0 xsw_u0_dn VSS rsil l=42.6u w=2u
C0 VDD xsw_u0_dp 4.1f
C1 VSS xsw_u0_dn 3.8f
C2 VSS body_p0 9.34f
C3 bp_0 body_p0 0.213f
C4 body_p0 xsw_u0_dp 0.141f
C5 VDD body_p0 0.163f
C6 body_n0 body_p0 0.245f
C7 VSS body_n0 10.56f
C8 bp_0 body_n0 0.213f
C9 body_n0 xsw_u0_dn 0.167f
C10 body_n0 xsw_u0_dp 0.070f
C11 VDD body_n0 0.278f
C12 VSS body_p1 9.34f
C13 bp_0 body_p1 0.213f
C14 body_p1 xsw_u0_dp 0.141f
C15 VDD body_p1 0.163f
C16 body_n1 body_p1 0.245f
C17 VSS body_n1 10.56f
C18 bp_0 body_n1 0.213f
C19 body_n1 xsw_u0_dn 0.167f
C20 body_n1 xsw_u0_dp 0.070f
C21 VDD body_n1 0.278f
Rfloat0 body_p0 0 1e15
Rfloat1 body_n0 0 1e15
Rfloat2 body_p1 0 1e15
Rfloat3 body_n1 0 1e15
.ends
