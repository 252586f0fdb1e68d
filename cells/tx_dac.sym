v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 -30 -80 -30 -60 {}
L 4 -30 60 -30 80 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=code[4:0] dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=iref dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=ibias dir=out}
B 5 87.5 17.5 92.5 22.5 {name=ipcopy dir=out}
B 5 -32.5 -82.5 -27.5 -77.5 {name=vdd dir=inout}
B 5 -32.5 77.5 -27.5 82.5 {name=vss dir=inout}
T {code[4:0]} -66 -24 0 0 0.12 0.12 {}
T {iref} -66 16 0 0 0.12 0.12 {}
T {ibias} 66 -24 0 1 0.12 0.12 {}
T {ipcopy} 66 16 0 1 0.12 0.12 {}
T {vdd} -34 -56 0 0 0.12 0.12 {}
T {vss} -34 44 0 0 0.12 0.12 {}
T {@symname} -60 -54 0 0 0.2 0.2 {}
T {@name} -60 -86 0 0 0.2 0.2 {}
