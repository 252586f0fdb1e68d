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
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
L 4 -100 -60 -80 -60 {}
T {inp} -76 -66 0 0 0.12 0.12 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
L 4 -100 -40 -80 -40 {}
T {inn} -76 -46 0 0 0.12 0.12 {}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
L 4 80 -60 100 -60 {}
T {outp} 76 -66 0 1 0.12 0.12 {}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
L 4 80 -40 100 -40 {}
T {outn} 76 -46 0 1 0.12 0.12 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ibias dir=in}
L 4 -100 -20 -80 -20 {}
T {ibias} -76 -26 0 0 0.12 0.12 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 4 -78 0 0 0.12 0.12 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 4 66 0 0 0.12 0.12 {}
T {@symname} -70 -100 0 0 0.2 0.2 {}
T {@name} -70 84 0 0 0.2 0.2 {}
