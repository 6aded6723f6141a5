v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {select inverters} -60 -260 0 0 0.3 0.3 {}
T {one-hot phase decode} -60 -1360 0 0 0.3 0.3 {}
T {each decode output drives its own equal load, so every phase has the same delay} -60 -1325 0 0 0.25 0.25 {}
T {i axis aoi22} 440 -260 0 0 0.3 0.3 {}
T {mib = !(dip.lo0 + din.lo180)} 440 -225 0 0 0.25 0.25 {}
T {q axis aoi22} 2240 -260 0 0 0.3 0.3 {}
T {mqb = !(dqn.lo90 + dqp.lo270)} 2240 -225 0 0 0.25 0.25 {}
T {both stack orders in parallel at 0.4u, so lo0 and lo180 see the same position} 500 250 0 0 0.25 0.25 {}
T {axis nand2} 440 440 0 0 0.3 0.3 {}
T {z = !(mib.mqb), stacks in both orders} 440 475 0 0 0.25 0.25 {}
T {nand with en holds sel low when idle} 1340 440 0 0 0.3 0.3 {}
T {wire load} 1980 440 0 0 0.3 0.3 {}
T {m=S on every device, so the cell is S unit slices} -60 1000 0 0 0.25 0.25 {}
N -20 -100 -40 -100 {}
N 20 -130 20 -150 {}
N 20 -70 20 -50 {}
N 20 -100 30 -100 {}
N 30 -100 30 -150 {}
N 30 -150 20 -150 {}
N -20 100 -40 100 {}
N 20 70 20 50 {}
N 20 130 20 150 {}
N 20 100 30 100 {}
N 30 100 30 150 {}
N 30 150 20 150 {}
N 180 -100 160 -100 {}
N 220 -130 220 -150 {}
N 220 -70 220 -50 {}
N 220 -100 230 -100 {}
N 230 -100 230 -150 {}
N 230 -150 220 -150 {}
N 180 100 160 100 {}
N 220 70 220 50 {}
N 220 130 220 150 {}
N 220 100 230 100 {}
N 230 100 230 150 {}
N 230 150 220 150 {}
N -20 -1000 -40 -1000 {}
N 20 -1030 20 -1050 {}
N 20 -970 20 -950 {}
N 20 -1000 30 -1000 {}
N 30 -1000 30 -1050 {}
N 30 -1050 20 -1050 {}
N -20 -1150 -40 -1150 {}
N 20 -1180 20 -1200 {}
N 20 -1120 20 -1100 {}
N 20 -1150 30 -1150 {}
N 30 -1150 30 -1200 {}
N -20 -800 -40 -800 {}
N 20 -830 20 -850 {}
N 20 -770 20 -750 {}
N 20 -800 30 -800 {}
N 30 -800 30 -750 {}
N 30 -750 20 -750 {}
N -20 -650 -40 -650 {}
N 20 -680 20 -700 {}
N 20 -620 20 -600 {}
N 20 -650 30 -650 {}
N 30 -650 30 -600 {}
N 30 -600 20 -600 {}
N 180 -1000 160 -1000 {}
N 220 -1030 220 -1050 {}
N 220 -970 220 -950 {}
N 220 -1000 230 -1000 {}
N 230 -1000 230 -1050 {}
N 230 -1050 220 -1050 {}
N 180 -1150 160 -1150 {}
N 220 -1180 220 -1200 {}
N 220 -1120 220 -1100 {}
N 220 -1150 230 -1150 {}
N 230 -1150 230 -1200 {}
N 180 -800 160 -800 {}
N 220 -830 220 -850 {}
N 220 -770 220 -750 {}
N 220 -800 230 -800 {}
N 230 -800 230 -750 {}
N 230 -750 220 -750 {}
N 180 -650 160 -650 {}
N 220 -680 220 -700 {}
N 220 -620 220 -600 {}
N 220 -650 230 -650 {}
N 230 -650 230 -600 {}
N 230 -600 220 -600 {}
N 380 -1000 360 -1000 {}
N 420 -1030 420 -1050 {}
N 420 -970 420 -950 {}
N 420 -1000 430 -1000 {}
N 430 -1000 430 -1050 {}
N 430 -1050 420 -1050 {}
N 380 -1150 360 -1150 {}
N 420 -1180 420 -1200 {}
N 420 -1120 420 -1100 {}
N 420 -1150 430 -1150 {}
N 430 -1150 430 -1200 {}
N 380 -800 360 -800 {}
N 420 -830 420 -850 {}
N 420 -770 420 -750 {}
N 420 -800 430 -800 {}
N 430 -800 430 -750 {}
N 430 -750 420 -750 {}
N 380 -650 360 -650 {}
N 420 -680 420 -700 {}
N 420 -620 420 -600 {}
N 420 -650 430 -650 {}
N 430 -650 430 -600 {}
N 430 -600 420 -600 {}
N 580 -1000 560 -1000 {}
N 620 -1030 620 -1050 {}
N 620 -970 620 -950 {}
N 620 -1000 630 -1000 {}
N 630 -1000 630 -1050 {}
N 630 -1050 620 -1050 {}
N 580 -1150 560 -1150 {}
N 620 -1180 620 -1200 {}
N 620 -1120 620 -1100 {}
N 620 -1150 630 -1150 {}
N 630 -1150 630 -1200 {}
N 580 -800 560 -800 {}
N 620 -830 620 -850 {}
N 620 -770 620 -750 {}
N 620 -800 630 -800 {}
N 630 -800 630 -750 {}
N 630 -750 620 -750 {}
N 580 -650 560 -650 {}
N 620 -680 620 -700 {}
N 620 -620 620 -600 {}
N 620 -650 630 -650 {}
N 630 -650 630 -600 {}
N 630 -600 620 -600 {}
N 480 -100 460 -100 {}
N 520 -130 520 -150 {}
N 520 -70 520 -50 {}
N 520 -100 530 -100 {}
N 530 -100 530 -150 {}
N 530 -150 520 -150 {}
N 680 -100 660 -100 {}
N 720 -130 720 -150 {}
N 720 -70 720 -50 {}
N 720 -100 730 -100 {}
N 730 -100 730 -150 {}
N 730 -150 720 -150 {}
N 880 -100 860 -100 {}
N 920 -130 920 -150 {}
N 920 -70 920 -50 {}
N 920 -100 930 -100 {}
N 930 -100 930 -150 {}
N 1080 -100 1060 -100 {}
N 1120 -130 1120 -150 {}
N 1120 -70 1120 -50 {}
N 1120 -100 1130 -100 {}
N 1130 -100 1130 -150 {}
N 1280 -100 1260 -100 {}
N 1320 -130 1320 -150 {}
N 1320 -70 1320 -50 {}
N 1320 -100 1330 -100 {}
N 1330 -100 1330 -150 {}
N 1330 -150 1320 -150 {}
N 1480 -100 1460 -100 {}
N 1520 -130 1520 -150 {}
N 1520 -70 1520 -50 {}
N 1520 -100 1530 -100 {}
N 1530 -100 1530 -150 {}
N 1530 -150 1520 -150 {}
N 1680 -100 1660 -100 {}
N 1720 -130 1720 -150 {}
N 1720 -70 1720 -50 {}
N 1720 -100 1730 -100 {}
N 1730 -100 1730 -150 {}
N 1880 -100 1860 -100 {}
N 1920 -130 1920 -150 {}
N 1920 -70 1920 -50 {}
N 1920 -100 1930 -100 {}
N 1930 -100 1930 -150 {}
N 480 100 460 100 {}
N 520 70 520 50 {}
N 520 130 520 150 {}
N 520 100 530 100 {}
N 530 100 530 150 {}
N 680 100 660 100 {}
N 720 70 720 50 {}
N 720 130 720 150 {}
N 720 100 730 100 {}
N 730 100 730 150 {}
N 730 150 720 150 {}
N 880 100 860 100 {}
N 920 70 920 50 {}
N 920 130 920 150 {}
N 920 100 930 100 {}
N 930 100 930 150 {}
N 1080 100 1060 100 {}
N 1120 70 1120 50 {}
N 1120 130 1120 150 {}
N 1120 100 1130 100 {}
N 1130 100 1130 150 {}
N 1130 150 1120 150 {}
N 2280 -100 2260 -100 {}
N 2320 -130 2320 -150 {}
N 2320 -70 2320 -50 {}
N 2320 -100 2330 -100 {}
N 2330 -100 2330 -150 {}
N 2330 -150 2320 -150 {}
N 2480 -100 2460 -100 {}
N 2520 -130 2520 -150 {}
N 2520 -70 2520 -50 {}
N 2520 -100 2530 -100 {}
N 2530 -100 2530 -150 {}
N 2530 -150 2520 -150 {}
N 2680 -100 2660 -100 {}
N 2720 -130 2720 -150 {}
N 2720 -70 2720 -50 {}
N 2720 -100 2730 -100 {}
N 2730 -100 2730 -150 {}
N 2880 -100 2860 -100 {}
N 2920 -130 2920 -150 {}
N 2920 -70 2920 -50 {}
N 2920 -100 2930 -100 {}
N 2930 -100 2930 -150 {}
N 3080 -100 3060 -100 {}
N 3120 -130 3120 -150 {}
N 3120 -70 3120 -50 {}
N 3120 -100 3130 -100 {}
N 3130 -100 3130 -150 {}
N 3130 -150 3120 -150 {}
N 3280 -100 3260 -100 {}
N 3320 -130 3320 -150 {}
N 3320 -70 3320 -50 {}
N 3320 -100 3330 -100 {}
N 3330 -100 3330 -150 {}
N 3330 -150 3320 -150 {}
N 3480 -100 3460 -100 {}
N 3520 -130 3520 -150 {}
N 3520 -70 3520 -50 {}
N 3520 -100 3530 -100 {}
N 3530 -100 3530 -150 {}
N 3680 -100 3660 -100 {}
N 3720 -130 3720 -150 {}
N 3720 -70 3720 -50 {}
N 3720 -100 3730 -100 {}
N 3730 -100 3730 -150 {}
N 2280 100 2260 100 {}
N 2320 70 2320 50 {}
N 2320 130 2320 150 {}
N 2320 100 2330 100 {}
N 2330 100 2330 150 {}
N 2480 100 2460 100 {}
N 2520 70 2520 50 {}
N 2520 130 2520 150 {}
N 2520 100 2530 100 {}
N 2530 100 2530 150 {}
N 2530 150 2520 150 {}
N 2680 100 2660 100 {}
N 2720 70 2720 50 {}
N 2720 130 2720 150 {}
N 2720 100 2730 100 {}
N 2730 100 2730 150 {}
N 2880 100 2860 100 {}
N 2920 70 2920 50 {}
N 2920 130 2920 150 {}
N 2920 100 2930 100 {}
N 2930 100 2930 150 {}
N 2930 150 2920 150 {}
N 480 600 460 600 {}
N 520 570 520 550 {}
N 520 630 520 650 {}
N 520 600 530 600 {}
N 530 600 530 550 {}
N 530 550 520 550 {}
N 680 600 660 600 {}
N 720 570 720 550 {}
N 720 630 720 650 {}
N 720 600 730 600 {}
N 730 600 730 550 {}
N 730 550 720 550 {}
N 480 800 460 800 {}
N 520 770 520 750 {}
N 520 830 520 850 {}
N 520 800 530 800 {}
N 530 800 530 850 {}
N 680 800 660 800 {}
N 720 770 720 750 {}
N 720 830 720 850 {}
N 720 800 730 800 {}
N 730 800 730 850 {}
N 730 850 720 850 {}
N 880 800 860 800 {}
N 920 770 920 750 {}
N 920 830 920 850 {}
N 920 800 930 800 {}
N 930 800 930 850 {}
N 1080 800 1060 800 {}
N 1120 770 1120 750 {}
N 1120 830 1120 850 {}
N 1120 800 1130 800 {}
N 1130 800 1130 850 {}
N 1130 850 1120 850 {}
N 1380 600 1360 600 {}
N 1420 570 1420 550 {}
N 1420 630 1420 650 {}
N 1420 600 1430 600 {}
N 1430 600 1430 550 {}
N 1430 550 1420 550 {}
N 1580 600 1560 600 {}
N 1620 570 1620 550 {}
N 1620 630 1620 650 {}
N 1620 600 1630 600 {}
N 1630 600 1630 550 {}
N 1630 550 1620 550 {}
N 1380 800 1360 800 {}
N 1420 770 1420 750 {}
N 1420 830 1420 850 {}
N 1420 800 1430 800 {}
N 1430 800 1430 850 {}
N 1580 800 1560 800 {}
N 1620 770 1620 750 {}
N 1620 830 1620 850 {}
N 1620 800 1630 800 {}
N 1630 800 1630 850 {}
N 1630 850 1620 850 {}
N 1780 600 1760 600 {}
N 1820 570 1820 550 {}
N 1820 630 1820 650 {}
N 1820 600 1830 600 {}
N 1830 600 1830 550 {}
N 1830 550 1820 550 {}
N 1780 800 1760 800 {}
N 1820 770 1820 750 {}
N 1820 830 1820 850 {}
N 1820 800 1830 800 {}
N 1830 800 1830 850 {}
N 1830 850 1820 850 {}
N 2040 670 2040 650 {}
N 2040 730 2040 750 {}
C {devices/ipin.sym} -220 -80 0 0 {name=p1 lab=lo0}
C {devices/ipin.sym} -220 -50 0 0 {name=p2 lab=lo90}
C {devices/ipin.sym} -220 -20 0 0 {name=p3 lab=lo180}
C {devices/ipin.sym} -220 10 0 0 {name=p4 lab=lo270}
C {devices/ipin.sym} -220 40 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -220 70 0 0 {name=p6 lab=axq}
C {devices/ipin.sym} -220 100 0 0 {name=p7 lab=sgn}
C {devices/opin.sym} -200 130 0 0 {name=p8 lab=sel}
C {devices/iopin.sym} -200 160 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 190 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=ps
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l11 sig_type=std_logic lab=sgn}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l13 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=ns
l=0.13u
w=0.3u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -40 100 0 0 {name=l14 sig_type=std_logic lab=sgn}
C {devices/lab_pin.sym} 20 50 0 0 {name=l15 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 150 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=pa
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l17 sig_type=std_logic lab=axq}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l19 sig_type=std_logic lab=ab}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=na
l=0.13u
w=0.3u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 160 100 0 0 {name=l20 sig_type=std_logic lab=axq}
C {devices/lab_pin.sym} 220 50 0 0 {name=l21 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 220 150 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=pdip1
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -40 -1000 0 0 {name=l23 sig_type=std_logic lab=axq}
C {devices/lab_pin.sym} 20 -1050 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -950 0 0 {name=l25 sig_type=std_logic lab=pdip}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1150 0 0 {name=pdip2
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -40 -1150 0 0 {name=l26 sig_type=std_logic lab=sgn}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l27 sig_type=std_logic lab=pdip}
C {devices/lab_pin.sym} 20 -1100 0 0 {name=l28 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 30 -1200 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=ndip1
l=0.13u
w=0.3u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -40 -800 0 0 {name=l30 sig_type=std_logic lab=axq}
C {devices/lab_pin.sym} 20 -850 0 0 {name=l31 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=ndip2
l=0.13u
w=0.3u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -40 -650 0 0 {name=l33 sig_type=std_logic lab=sgn}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l34 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1000 0 0 {name=pdin1
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 160 -1000 0 0 {name=l36 sig_type=std_logic lab=axq}
C {devices/lab_pin.sym} 220 -1050 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -950 0 0 {name=l38 sig_type=std_logic lab=pdin}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1150 0 0 {name=pdin2
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 160 -1150 0 0 {name=l39 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 220 -1200 0 0 {name=l40 sig_type=std_logic lab=pdin}
C {devices/lab_pin.sym} 220 -1100 0 0 {name=l41 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 230 -1200 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -800 0 0 {name=ndin1
l=0.13u
w=0.3u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 160 -800 0 0 {name=l43 sig_type=std_logic lab=axq}
C {devices/lab_pin.sym} 220 -850 0 0 {name=l44 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 220 -750 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -650 0 0 {name=ndin2
l=0.13u
w=0.3u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 160 -650 0 0 {name=l46 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 220 -700 0 0 {name=l47 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1000 0 0 {name=pdqp1
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 360 -1000 0 0 {name=l49 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 420 -1050 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -950 0 0 {name=l51 sig_type=std_logic lab=pdqp}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1150 0 0 {name=pdqp2
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 360 -1150 0 0 {name=l52 sig_type=std_logic lab=sgn}
C {devices/lab_pin.sym} 420 -1200 0 0 {name=l53 sig_type=std_logic lab=pdqp}
C {devices/lab_pin.sym} 420 -1100 0 0 {name=l54 sig_type=std_logic lab=dqp}
C {devices/lab_pin.sym} 430 -1200 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -800 0 0 {name=ndqp1
l=0.13u
w=0.3u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 360 -800 0 0 {name=l56 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 420 -850 0 0 {name=l57 sig_type=std_logic lab=dqp}
C {devices/lab_pin.sym} 420 -750 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -650 0 0 {name=ndqp2
l=0.13u
w=0.3u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 360 -650 0 0 {name=l59 sig_type=std_logic lab=sgn}
C {devices/lab_pin.sym} 420 -700 0 0 {name=l60 sig_type=std_logic lab=dqp}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1000 0 0 {name=pdqn1
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 560 -1000 0 0 {name=l62 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 620 -1050 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -950 0 0 {name=l64 sig_type=std_logic lab=pdqn}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1150 0 0 {name=pdqn2
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 560 -1150 0 0 {name=l65 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 620 -1200 0 0 {name=l66 sig_type=std_logic lab=pdqn}
C {devices/lab_pin.sym} 620 -1100 0 0 {name=l67 sig_type=std_logic lab=dqn}
C {devices/lab_pin.sym} 630 -1200 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -800 0 0 {name=ndqn1
l=0.13u
w=0.3u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 560 -800 0 0 {name=l69 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 620 -850 0 0 {name=l70 sig_type=std_logic lab=dqn}
C {devices/lab_pin.sym} 620 -750 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -650 0 0 {name=ndqn2
l=0.13u
w=0.3u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 560 -650 0 0 {name=l72 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l73 sig_type=std_logic lab=dqn}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=pi1
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l75 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l77 sig_type=std_logic lab=pia}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=pi2
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l78 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l80 sig_type=std_logic lab=pia}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=pi3
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l81 sig_type=std_logic lab=lo180}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l82 sig_type=std_logic lab=pia}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l83 sig_type=std_logic lab=mib}
C {devices/lab_pin.sym} 930 -150 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=pi4
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l85 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l86 sig_type=std_logic lab=pia}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l87 sig_type=std_logic lab=mib}
C {devices/lab_pin.sym} 1130 -150 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=pi5
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l89 sig_type=std_logic lab=lo180}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l91 sig_type=std_logic lab=pib}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=pi6
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -100 0 0 {name=l92 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -50 0 0 {name=l94 sig_type=std_logic lab=pib}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=pi7
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=l95 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 1720 -150 0 0 {name=l96 sig_type=std_logic lab=pib}
C {devices/lab_pin.sym} 1720 -50 0 0 {name=l97 sig_type=std_logic lab=mib}
C {devices/lab_pin.sym} 1730 -150 2 0 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=pi8
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1860 -100 0 0 {name=l99 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l100 sig_type=std_logic lab=pib}
C {devices/lab_pin.sym} 1920 -50 0 0 {name=l101 sig_type=std_logic lab=mib}
C {devices/lab_pin.sym} 1930 -150 2 0 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=ni1
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 100 0 0 {name=l103 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 520 50 0 0 {name=l104 sig_type=std_logic lab=mib}
C {devices/lab_pin.sym} 520 150 0 0 {name=l105 sig_type=std_logic lab=nia}
C {devices/lab_pin.sym} 530 150 2 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=ni2
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 100 0 0 {name=l107 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 720 50 0 0 {name=l108 sig_type=std_logic lab=nia}
C {devices/lab_pin.sym} 720 150 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=ni3
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 860 100 0 0 {name=l110 sig_type=std_logic lab=lo180}
C {devices/lab_pin.sym} 920 50 0 0 {name=l111 sig_type=std_logic lab=mib}
C {devices/lab_pin.sym} 920 150 0 0 {name=l112 sig_type=std_logic lab=nib}
C {devices/lab_pin.sym} 930 150 2 0 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=ni4
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l114 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l115 sig_type=std_logic lab=nib}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=pq1
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2260 -100 0 0 {name=l117 sig_type=std_logic lab=lo90}
C {devices/lab_pin.sym} 2320 -150 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 -50 0 0 {name=l119 sig_type=std_logic lab=pqa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -100 0 0 {name=pq2
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 -100 0 0 {name=l120 sig_type=std_logic lab=dqn}
C {devices/lab_pin.sym} 2520 -150 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -50 0 0 {name=l122 sig_type=std_logic lab=pqa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -100 0 0 {name=pq3
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2660 -100 0 0 {name=l123 sig_type=std_logic lab=lo270}
C {devices/lab_pin.sym} 2720 -150 0 0 {name=l124 sig_type=std_logic lab=pqa}
C {devices/lab_pin.sym} 2720 -50 0 0 {name=l125 sig_type=std_logic lab=mqb}
C {devices/lab_pin.sym} 2730 -150 2 0 {name=l126 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -100 0 0 {name=pq4
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2860 -100 0 0 {name=l127 sig_type=std_logic lab=dqp}
C {devices/lab_pin.sym} 2920 -150 0 0 {name=l128 sig_type=std_logic lab=pqa}
C {devices/lab_pin.sym} 2920 -50 0 0 {name=l129 sig_type=std_logic lab=mqb}
C {devices/lab_pin.sym} 2930 -150 2 0 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -100 0 0 {name=pq5
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3060 -100 0 0 {name=l131 sig_type=std_logic lab=lo270}
C {devices/lab_pin.sym} 3120 -150 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3120 -50 0 0 {name=l133 sig_type=std_logic lab=pqb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -100 0 0 {name=pq6
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 -100 0 0 {name=l134 sig_type=std_logic lab=dqp}
C {devices/lab_pin.sym} 3320 -150 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3320 -50 0 0 {name=l136 sig_type=std_logic lab=pqb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -100 0 0 {name=pq7
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3460 -100 0 0 {name=l137 sig_type=std_logic lab=lo90}
C {devices/lab_pin.sym} 3520 -150 0 0 {name=l138 sig_type=std_logic lab=pqb}
C {devices/lab_pin.sym} 3520 -50 0 0 {name=l139 sig_type=std_logic lab=mqb}
C {devices/lab_pin.sym} 3530 -150 2 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -100 0 0 {name=pq8
l=0.13u
w=0.4u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3660 -100 0 0 {name=l141 sig_type=std_logic lab=dqn}
C {devices/lab_pin.sym} 3720 -150 0 0 {name=l142 sig_type=std_logic lab=pqb}
C {devices/lab_pin.sym} 3720 -50 0 0 {name=l143 sig_type=std_logic lab=mqb}
C {devices/lab_pin.sym} 3730 -150 2 0 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=nq1
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2260 100 0 0 {name=l145 sig_type=std_logic lab=lo90}
C {devices/lab_pin.sym} 2320 50 0 0 {name=l146 sig_type=std_logic lab=mqb}
C {devices/lab_pin.sym} 2320 150 0 0 {name=l147 sig_type=std_logic lab=nqa}
C {devices/lab_pin.sym} 2330 150 2 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=nq2
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 100 0 0 {name=l149 sig_type=std_logic lab=dqn}
C {devices/lab_pin.sym} 2520 50 0 0 {name=l150 sig_type=std_logic lab=nqa}
C {devices/lab_pin.sym} 2520 150 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=nq3
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2660 100 0 0 {name=l152 sig_type=std_logic lab=lo270}
C {devices/lab_pin.sym} 2720 50 0 0 {name=l153 sig_type=std_logic lab=mqb}
C {devices/lab_pin.sym} 2720 150 0 0 {name=l154 sig_type=std_logic lab=nqb}
C {devices/lab_pin.sym} 2730 150 2 0 {name=l155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 100 0 0 {name=nq4
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2860 100 0 0 {name=l156 sig_type=std_logic lab=dqp}
C {devices/lab_pin.sym} 2920 50 0 0 {name=l157 sig_type=std_logic lab=nqb}
C {devices/lab_pin.sym} 2920 150 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=pz1
l=0.13u
w=0.8u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 600 0 0 {name=l159 sig_type=std_logic lab=mib}
C {devices/lab_pin.sym} 520 550 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 650 0 0 {name=l161 sig_type=std_logic lab=z}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=pz2
l=0.13u
w=0.8u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 600 0 0 {name=l162 sig_type=std_logic lab=mqb}
C {devices/lab_pin.sym} 720 550 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 650 0 0 {name=l164 sig_type=std_logic lab=z}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=nz1
l=0.13u
w=0.5u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 800 0 0 {name=l165 sig_type=std_logic lab=mib}
C {devices/lab_pin.sym} 520 750 0 0 {name=l166 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 520 850 0 0 {name=l167 sig_type=std_logic lab=nza}
C {devices/lab_pin.sym} 530 850 2 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=nz2
l=0.13u
w=0.5u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 800 0 0 {name=l169 sig_type=std_logic lab=mqb}
C {devices/lab_pin.sym} 720 750 0 0 {name=l170 sig_type=std_logic lab=nza}
C {devices/lab_pin.sym} 720 850 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=nz3
l=0.13u
w=0.5u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 860 800 0 0 {name=l172 sig_type=std_logic lab=mqb}
C {devices/lab_pin.sym} 920 750 0 0 {name=l173 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 920 850 0 0 {name=l174 sig_type=std_logic lab=nzb}
C {devices/lab_pin.sym} 930 850 2 0 {name=l175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=nz4
l=0.13u
w=0.5u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l176 sig_type=std_logic lab=mib}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l177 sig_type=std_logic lab=nzb}
C {devices/lab_pin.sym} 1120 850 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=pe1
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l179 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 650 0 0 {name=l181 sig_type=std_logic lab=selb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=pe2
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1560 600 0 0 {name=l182 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 650 0 0 {name=l184 sig_type=std_logic lab=selb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=ne1
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1360 800 0 0 {name=l185 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l186 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l187 sig_type=std_logic lab=ne}
C {devices/lab_pin.sym} 1430 850 2 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=ne2
l=0.13u
w=0.6u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1560 800 0 0 {name=l189 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l190 sig_type=std_logic lab=ne}
C {devices/lab_pin.sym} 1620 850 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=po
l=0.13u
w=1.7u
ng=2
m=\{S\}
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1760 600 0 0 {name=l192 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 650 0 0 {name=l194 sig_type=std_logic lab=sel}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=no
l=0.13u
w=1u
ng=2
m=\{S\}
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1760 800 0 0 {name=l195 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l196 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1820 850 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 700 0 0 {name=csel model=cparasitic C=\{S*0.5f\} spiceprefix=X}
C {devices/lab_pin.sym} 2040 650 0 0 {name=l198 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 2040 750 0 0 {name=l199 sig_type=std_logic lab=VSS}
