v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname S=@S WP1=@WP1 WN1=@WN1"
template="name=x1 S=1 WP1=0.5u WN1=1u"
}
V {}
S {}
E {}
L 4 -60 -60 60 0 {}
L 4 60 0 -60 60 {}
L 4 -60 60 -60 -60 {}
A 4 65 0 5 0 360 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
T {in} -55 -6 0 0 0.2 0.2 {}
L 4 80 0 70 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {out} 80 -16 0 1 0.2 0.2 {}
L 4 0 -60 0 -30 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {VDD} 5 -55 0 0 0.2 0.2 {}
L 4 0 60 0 30 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSS} 5 40 0 0 0.2 0.2 {}
L 4 -20 -60 -20 -40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=a dir=inout}
T {a} -35 -55 0 0 0.2 0.2 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {S=@S} -55 10 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
