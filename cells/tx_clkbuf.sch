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
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -400 0 0 {name=l1 lab=ckin}
C {lab_pin.sym} 320 -370 0 1 {name=l2 lab=ckmid}
C {lab_pin.sym} 320 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -400 0 1 {name=l4 lab=vdd}
T {P/N 2: its slower rise offsets the slower rise of stage 2} 390 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -400 0 0 {name=M1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -400 0 0 {name=l5 lab=ckin}
C {lab_pin.sym} 680 -430 0 1 {name=l6 lab=ckmid}
C {lab_pin.sym} 680 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 -400 0 1 {name=l8 lab=vss}
T {minimum width, light load on the clock source} 750 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -400 0 0 {name=M2p W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -400 0 0 {name=l9 lab=ckmid}
C {lab_pin.sym} 1040 -370 0 1 {name=l10 lab=ckout}
C {lab_pin.sym} 1040 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1040 -400 0 1 {name=l12 lab=vdd}
T {P/N 2.4: rise and fall within 15 ps in clock_tx, -40 to 125 C} 1110 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -400 0 0 {name=M2n W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 -400 0 0 {name=l13 lab=ckmid}
C {lab_pin.sym} 1400 -430 0 1 {name=l14 lab=ckout}
C {lab_pin.sym} 1400 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1400 -400 0 1 {name=l16 lab=vss}
T {1.4x wider, fan-out nearer stage 1, six draw 0.32 mW at tt} 1470 -440 0 0 0.2 0.2 {}
