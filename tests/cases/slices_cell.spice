** a two-stage driver of S unit slices
.subckt unit in out VDD VSS S=1
*.PININFO in:I out:O VDD:B VSS:B
Xp1 a in VDD VDD sg13_lv_pmos w=0.5u l=0.33u ng=2 m={S}
Xn1 a in VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m={S}
Xp2 out a VDD VDD sg13_lv_pmos w=10.88u l=0.13u ng=4 m={2*S}
Xn2 out a VSS VSS sg13_lv_nmos
+ w=6.8u l=0.13u ng=2 m={ S }
Xr out mid VSS rsil w=1u l=16.94u m={S} b=0
Xca a VSS cparasitic C={S*0.5f}
Xshared mid VSS cparasitic C=1f
.ends
