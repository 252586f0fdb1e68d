v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ck dir=in}
T {ck} -56 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=rst dir=in}
T {rst} -56 -16 0 0 0.15 0.15 {}
L 4 80 -30 60 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=q dir=out}
T {q} 30 -36 0 0 0.15 0.15 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=qb dir=out}
T {qb} 30 -16 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=vdd dir=inout}
T {vdd} 30 4 0 0 0.15 0.15 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
T {vss} 30 24 0 0 0.15 0.15 {}
T {@symname} -50 55 0 0 0.2 0.2 {}
T {@name} -50 -70 0 0 0.2 0.2 {}
