v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sign buffer} -60 -260 0 0 0.3 0.3 {}
T {sb and sl are driven inside the cell, so the shared sign line sees no edge} -60 -225 0 0 0.25 0.25 {}
T {enable inverter} 440 -260 0 0 0.3 0.3 {}
T {aoi22} 840 -260 0 0 0.3 0.3 {}
T {mb = !(sb.lo_p + sl.lo_n), lo next to the output in each nmos stack,} 840 -225 0 0 0.25 0.25 {}
T {pull-up drawn in both orders, so lo_p and lo_n see the same stack} 840 -200 0 0 0.25 0.25 {}
T {it switches in idle cells too, so the lo lines' load does not change with the code} 840 -175 0 0 0.25 0.25 {}
T {nor2 with the inverted enable holds sel low when idle} 2040 -260 0 0 0.3 0.3 {}
T {po1 never switches in an enabled cell, so it is wide at no charge a period} 2040 -225 0 0 0.25 0.25 {}
T {po2 and no1 give sel 23% of the period at ss_cold, as the 4:1 selector did} 2040 -200 0 0 0.25 0.25 {}
T {m=S on every device, so the cell is S unit slices} -60 500 0 0 0.25 0.25 {}
C {devices/ipin.sym} -220 -80 0 0 {name=p1 lab=lo_p}
C {devices/ipin.sym} -220 -50 0 0 {name=p2 lab=lo_n}
C {devices/ipin.sym} -220 -20 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -220 10 0 0 {name=p4 lab=sgn}
C {devices/opin.sym} -200 40 0 0 {name=p5 lab=sel}
C {devices/iopin.sym} -200 70 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 100 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=ps1
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l2 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=sgn}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=ns1
l=0.13u
w=0.3u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l5 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 130 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 sig_type=std_logic lab=sgn}
C {devices/lab_pin.sym} 20 100 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=ps2
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -70 2 0 {name=l10 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l11 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 220 -100 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=ns2
l=0.13u
w=0.3u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 70 2 0 {name=l13 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 220 130 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 100 0 0 {name=l15 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 220 100 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=pe
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -70 2 0 {name=l18 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 -100 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=ne
l=0.13u
w=0.3u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 520 70 2 0 {name=l21 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 520 130 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 100 0 0 {name=l23 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 100 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=pa1
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -70 2 0 {name=l26 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l27 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 920 -100 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=pa2
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -70 2 0 {name=l30 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l31 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1120 -100 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=pa3
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 70 2 0 {name=l33 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 920 130 2 0 {name=l34 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 880 100 0 0 {name=l35 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 920 100 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=pa4
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 2 0 {name=l37 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1120 130 2 0 {name=l38 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l39 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1120 100 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=pb1
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -70 2 0 {name=l42 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l43 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 1320 -100 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=pb2
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -70 2 0 {name=l46 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l47 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1520 -100 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=pb3
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 2 0 {name=l49 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1320 130 2 0 {name=l50 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l51 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 1320 100 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=pb4
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 2 0 {name=l53 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 130 2 0 {name=l54 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l55 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1520 100 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=na1
l=0.13u
w=0.8u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 270 2 0 {name=l57 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 920 330 2 0 {name=l58 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 880 300 0 0 {name=l59 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 920 300 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=na2
l=0.13u
w=0.8u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 410 2 0 {name=l61 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 920 470 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 440 0 0 {name=l63 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 920 440 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=nb1
l=0.13u
w=0.8u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 2 0 {name=l65 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1320 330 2 0 {name=l66 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l67 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 1320 300 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=nb2
l=0.13u
w=0.8u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1320 410 2 0 {name=l69 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1320 470 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l71 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1320 440 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=po1
l=0.13u
w=3u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -70 2 0 {name=l74 sig_type=std_logic lab=po}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l75 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2120 -100 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=po2
l=0.13u
w=1.5u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 2 0 {name=l77 sig_type=std_logic lab=po}
C {devices/lab_pin.sym} 2120 130 2 0 {name=l78 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l79 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 2120 100 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=no1
l=0.13u
w=1u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 2 0 {name=l81 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 2120 330 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l83 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 2120 300 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=no2
l=0.13u
w=0.3u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 2 0 {name=l85 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 2320 330 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l87 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2320 300 2 0 {name=l88 sig_type=std_logic lab=VSS}
