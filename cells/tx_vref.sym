v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
L 4 50 0 70 0 {}
L 4 -10 -60 -10 -40 {}
L 4 -10 40 -10 60 {}
B 5 67.5 -2.5 72.5 2.5 {name=vref dir=out}
B 5 -12.5 -62.5 -7.5 -57.5 {name=vdd dir=inout}
B 5 -12.5 57.5 -7.5 62.5 {name=vss dir=inout}
T {vref} 46 -4 0 1 0.12 0.12 {}
T {vdd} -14 -36 0 0 0.12 0.12 {}
T {vss} -14 24 0 0 0.12 0.12 {}
T {@symname} -40 -34 0 0 0.2 0.2 {}
T {@name} -40 -66 0 0 0.2 0.2 {}
