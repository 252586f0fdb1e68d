v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
T {inp} -76 -24 0 0 0.12 0.12 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
L 4 -100 20 -80 20 {}
T {inn} -76 16 0 0 0.12 0.12 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
L 4 80 -20 100 -20 {}
T {ckp} 76 -24 0 1 0.12 0.12 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ckp dir=out}
L 4 80 20 100 20 {}
T {ckn} 76 16 0 1 0.12 0.12 {}
B 5 97.5 17.5 102.5 22.5 {name=ckn dir=out}
L 4 -20 -60 -20 -80 {}
T {vdd} -24 -56 0 0 0.12 0.12 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
L 4 0 60 0 80 {}
T {vss} -4 44 0 0 0.12 0.12 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.2 0.2 {}
T {@name} -60 -96 0 0 0.2 0.2 {}
