v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 -80 0 -60 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=padp dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=padn dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=cm dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim[2:0] dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -40 -56 0 0 0.2 0.2 {}
T {padp} -56 -44 0 0 0.12 0.12 {}
T {padn} -56 36 0 0 0.12 0.12 {}
T {trim[2:0]} -56 -4 0 0 0.12 0.12 {}
T {cm} 40 -4 0 0 0.12 0.12 {}
