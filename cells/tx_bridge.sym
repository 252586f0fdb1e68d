v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 -40 -140 -40 -120 {}
L 4 -40 120 -40 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=padp dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=padn dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ipcopy dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vref dir=in}
B 5 -42.5 -142.5 -37.5 -137.5 {name=vdd dir=inout}
B 5 -42.5 137.5 -37.5 142.5 {name=vss dir=inout}
T {inp} -76 -84 0 0 0.12 0.12 {}
T {inn} -76 -44 0 0 0.12 0.12 {}
T {padp} 76 -84 0 1 0.12 0.12 {}
T {padn} 76 -44 0 1 0.12 0.12 {}
T {ipcopy} -76 -4 0 0 0.12 0.12 {}
T {ibias} -76 36 0 0 0.12 0.12 {}
T {vref} -76 76 0 0 0.12 0.12 {}
T {vdd} -44 -116 0 0 0.12 0.12 {}
T {vss} -44 104 0 0 0.12 0.12 {}
T {@symname} -70 -114 0 0 0.2 0.2 {}
T {@name} -70 -146 0 0 0.2 0.2 {}
