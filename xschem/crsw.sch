v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos 37.08u: a third of the 214 ohm unit. At ss_cold, over} 140 -40 0 0 0.25 0.25 {}
T {10% to 90% swing, I/V varies 1.36:1 and dI/dV up to 3.23:1,} 140 -15 0 0 0.25 0.25 {}
T {so the switch is not in triode over the whole swing} 140 10 0 0 0.25 0.25 {}
T {rsil 1u wide, 16.94u and 20.86u: the rest of each side, less the} 140 80 0 0 0.25 0.25 {}
T {drawn wiring. The pull-up is 5% short of a match at tt, so up and} 140 105 0 0 0.25 0.25 {}
T {down stay within 6.5% at every corner (8.3% at ss_cold before)} 140 130 0 0 0.25 0.25 {}
T {nmos 18.54u: a fifth of the unit} 140 370 0 0 0.25 0.25 {}
T {m=S: every cell is S unit devices, so delay and RC match} -200 510 0 0 0.25 0.25 {}
N 20 -30 20 -80 {}
N 20 0 30 0 {}
N 30 0 30 -80 {}
N -40 -80 20 -80 {}
N 20 -80 30 -80 {}
N 20 410 20 460 {}
N 20 380 30 380 {}
N 30 380 30 460 {}
N -40 460 20 460 {}
N 20 460 30 460 {}
N 20 30 20 55 {}
N 20 55 20 80 {}
N 20 55 -40 55 {}
N 20 140 20 190 {}
N 20 190 20 240 {}
N 20 190 240 190 {}
N 20 300 20 325 {}
N 20 325 20 350 {}
N 20 325 -40 325 {}
N -20 0 -100 0 {}
N -100 0 -100 190 {}
N -100 190 -100 380 {}
N -100 380 -20 380 {}
N -180 190 -100 190 {}
C {devices/ipin.sym} -400 -40 0 0 {name=p1 lab=in}
C {devices/opin.sym} -380 -10 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -380 20 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -380 50 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=mp
l=0.13u
w=37.08u
ng=12
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=mn
l=0.13u
w=18.54u
ng=6
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rsil.sym} 20 110 0 0 {name=rp
w=1u
l=16.94u
model=rsil
body=VSS
spiceprefix=X
b=0
m=\{S\}}
C {sg13g2_pr/rsil.sym} 20 270 0 0 {name=rn
w=1u
l=20.86u
model=rsil
body=VSS
spiceprefix=X
b=0
m=\{S\}}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 460 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 55 0 0 {name=l7 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 240 190 2 0 {name=l8 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -40 325 0 0 {name=l9 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -180 190 0 0 {name=l10 sig_type=std_logic lab=in}
