v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=in}
L 4 -100 -80 -80 -80 {}
T {inp} -76 -86 0 0 0.12 0.12 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=in}
L 4 -100 -60 -80 -60 {}
T {inn} -76 -66 0 0 0.12 0.12 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ck dir=in}
L 4 -100 -40 -80 -40 {}
T {ck} -76 -46 0 0 0.12 0.12 {}
B 5 97.5 -82.5 102.5 -77.5 {name=q dir=out}
L 4 80 -80 100 -80 {}
T {q} 76 -86 0 1 0.12 0.12 {}
B 5 97.5 -62.5 102.5 -57.5 {name=qb dir=out}
L 4 80 -60 100 -60 {}
T {qb} 76 -66 0 1 0.12 0.12 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim[5:0] dir=in}
L 4 -100 -20 -80 -20 {}
T {trim[5:0]} -76 -26 0 0 0.12 0.12 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 4 -98 0 0 0.12 0.12 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 120 0 100 {}
T {vss} 4 86 0 0 0.12 0.12 {}
T {@symname} -70 -120 0 0 0.2 0.2 {}
T {@name} -70 104 0 0 0.2 0.2 {}
