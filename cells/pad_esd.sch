v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/diode.sym} 0 60 0 0 {name=D1
model=diode_pw2nd_05v5_esd
area=32
perim=43.2
spiceprefix=X
}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 90 0 0 {name=l2 lab=vss}
T {kit ESD n+ to pwell diode, 20 x 1.6 um; about half of the 112 fF diode budget.
The ESD model carries its 1.1 ohm series resistor; the plain diode's 1 nano-ohm one breaks KCL in ngspice} 30 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 -120 0 0 {name=D2
model=diode_pd2nw_05v5_esd
area=64
perim=83.2
spiceprefix=X
}
C {lab_pin.sym} 0 -90 0 0 {name=l3 lab=pad}
C {lab_pin.sym} 0 -150 0 0 {name=l4 lab=vdd}
T {kit ESD p+ to nwell diode, 40 x 1.6 um; the other half at 1.45 V reverse} 30 -130 0 0 0.2 0.2 {}
C {capa.sym} 300 -30 0 0 {name=cpad_plate
m=1
value=35f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 300 -60 0 0 {name=l5 lab=pad}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vss}
T {estimated plate capacitance of the 60 um met5 bump pad,
6.3 aF/um2 and 39 aF/um to substrate; not a drawn device} 330 -40 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=vss}
