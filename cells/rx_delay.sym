v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
T {in} -76 -44 0 0 0.12 0.12 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in}
L 4 80 -40 100 -40 {}
T {out} 76 -44 0 1 0.12 0.12 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
L 4 -100 0 -80 0 {}
T {code[5:0]} -76 -4 0 0 0.12 0.12 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=code[5:0] dir=in}
L 4 -100 40 -80 40 {}
T {ibias} -76 36 0 0 0.12 0.12 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
L 4 -20 -80 -20 -100 {}
T {vdd} -24 -76 0 0 0.12 0.12 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vdd dir=inout}
L 4 0 80 0 100 {}
T {vss} -4 64 0 0 0.12 0.12 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.2 0.2 {}
T {@name} -60 -116 0 0 0.2 0.2 {}
