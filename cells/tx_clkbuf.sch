v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -400 0 0 {name=p1 lab=ckin}
C {opin.sym} 100 -360 0 0 {name=p2 lab=ckout}
C {iopin.sym} 100 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} 100 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M1p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -400 0 0 {name=l1 lab=ckin}
C {lab_pin.sym} 320 -370 0 1 {name=l2 lab=ckmid}
C {lab_pin.sym} 320 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -400 0 1 {name=l4 lab=vdd}
T {P/N set for equal rise and fall delay (clock duty)} 390 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -400 0 0 {name=M1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -400 0 0 {name=l5 lab=ckin}
C {lab_pin.sym} 680 -430 0 1 {name=l6 lab=ckmid}
C {lab_pin.sym} 680 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 -400 0 1 {name=l8 lab=vss}
T {small first stage, light load on the 50 ohm bench source} 750 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -400 0 0 {name=M2p W=1.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -400 0 0 {name=l9 lab=ckmid}
C {lab_pin.sym} 1040 -370 0 1 {name=l10 lab=ckout}
C {lab_pin.sym} 1040 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1040 -400 0 1 {name=l12 lab=vdd}
T {P/N set for equal rise and fall delay (clock duty)} 1110 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -400 0 0 {name=M2n W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 -400 0 0 {name=l13 lab=ckmid}
C {lab_pin.sym} 1400 -430 0 1 {name=l14 lab=ckout}
C {lab_pin.sym} 1400 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1400 -400 0 1 {name=l16 lab=vss}
T {4 tx_mux2 clock pins plus 30 fF, 350 ps edge at ss, held to the 0.3 mW budget} 1470 -440 0 0 0.2 0.2 {}
