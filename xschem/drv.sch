v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak long pull-up: delays only the falling edge,} -60 -200 0 0 0.3 0.3 {}
T {pulse stretched to about 40%} -60 -170 0 0 0.3 0.3 {}
T {fanout about 3 into the switch gate: fast edges keep am-pm low} 540 -200 0 0 0.3 0.3 {}
T {pmos 0.8 of 2:1: the later nmos turn-on lengthens the pulse,} 540 -170 0 0 0.3 0.3 {}
T {costs no am-pm at ss_cold and saves drive} 540 -140 0 0 0.3 0.3 {}
T {m=S on every device, so the delay does not change with S; a is a port for extra slices} -60 240 0 0 0.25 0.25 {}
N -20 0 -20 50 {}
N -20 50 -20 100 {}
N 20 30 20 50 {}
N 20 50 20 70 {}
N 20 -30 20 -80 {}
N 20 0 30 0 {}
N 30 0 30 -80 {}
N 20 130 20 180 {}
N 20 100 30 100 {}
N 30 100 30 180 {}
N 20 50 150 50 {}
N 150 50 280 50 {}
N 280 0 280 50 {}
N 280 50 280 100 {}
N 320 30 320 50 {}
N 320 50 320 70 {}
N 320 -30 320 -80 {}
N 320 0 330 0 {}
N 330 0 330 -80 {}
N 320 130 320 180 {}
N 320 100 330 100 {}
N 330 100 330 180 {}
N 320 50 450 50 {}
N 450 50 580 50 {}
N 580 0 580 50 {}
N 580 50 580 100 {}
N 620 30 620 50 {}
N 620 50 620 70 {}
N 620 -30 620 -80 {}
N 620 0 630 0 {}
N 630 0 630 -80 {}
N 620 130 620 180 {}
N 620 100 630 100 {}
N 630 100 630 180 {}
N 620 50 750 50 {}
N -120 50 -20 50 {}
N -40 -80 20 -80 {}
N -40 180 20 180 {}
N 20 -80 30 -80 {}
N 20 180 30 180 {}
N 30 -80 320 -80 {}
N 30 180 320 180 {}
N 320 -80 330 -80 {}
N 320 180 330 180 {}
N 330 -80 620 -80 {}
N 330 180 620 180 {}
N 620 -80 630 -80 {}
N 620 180 630 180 {}
C {devices/ipin.sym} -300 -40 0 0 {name=p1 lab=in}
C {devices/opin.sym} -280 -10 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -280 20 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -280 50 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -280 80 0 0 {name=p5 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=p1
l=0.33u
w=\{WP1\}
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=n1
l=0.13u
w=\{WN1\}
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 150 50 2 0 {name=l5 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=p2
l=0.13u
w=2.7u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=n2
l=0.13u
w=1.4u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 450 50 2 0 {name=l6 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=p3
l=0.13u
w=10.88u
ng=4
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=n3
l=0.13u
w=6.8u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 750 50 2 0 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -120 50 0 0 {name=l8 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 180 0 0 {name=l10 sig_type=std_logic lab=VSS}
