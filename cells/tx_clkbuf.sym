v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ckin dir=in}
T {ckin} -56 -26 0 0 0.15 0.15 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=ckout dir=out}
T {ckout} 21 -26 0 0 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
T {vdd} 35 -6 0 0 0.15 0.15 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
T {vss} 35 14 0 0 0.15 0.15 {}
T {@symname} -50 45 0 0 0.2 0.2 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
