v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -400 0 0 {name=p1 lab=d0}
C {ipin.sym} -100 -360 0 0 {name=p2 lab=d1}
C {ipin.sym} -100 -320 0 0 {name=p3 lab=ck}
C {ipin.sym} -100 -280 0 0 {name=p4 lab=ckb}
C {opin.sym} 100 -240 0 0 {name=p5 lab=q}
C {iopin.sym} 100 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 100 -160 0 0 {name=p7 lab=vss}
T {q = d0 while ck is high, q = d1 latched at the falling edge of ck while ck is low} -100 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M1pa W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -400 0 0 {name=l1 lab=d1}
C {lab_pin.sym} 320 -370 0 1 {name=l2 lab=t1p}
C {lab_pin.sym} 320 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -400 0 1 {name=l4 lab=vdd}
T {latch input, minimum size keeps clock load low} 390 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -400 0 0 {name=M1pb W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -400 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 680 -370 0 1 {name=l6 lab=hold}
C {lab_pin.sym} 680 -430 0 1 {name=l7 lab=t1p}
C {lab_pin.sym} 680 -400 0 1 {name=l8 lab=vdd}
T {clocked, at the output node; same width as its stack partner} 750 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -400 0 0 {name=M1nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -400 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 1040 -430 0 1 {name=l10 lab=hold}
C {lab_pin.sym} 1040 -370 0 1 {name=l11 lab=t1n}
C {lab_pin.sym} 1040 -400 0 1 {name=l12 lab=vss}
T {clocked, at the output node; minimum width keeps each clock pin near 3 fF} 1110 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -400 0 0 {name=M1na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 -400 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 1400 -430 0 1 {name=l14 lab=t1n}
C {lab_pin.sym} 1400 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1400 -400 0 1 {name=l16 lab=vss}
T {latch input, minimum size keeps clock load low} 1470 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=M3p W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -240 0 0 {name=l17 lab=hold}
C {lab_pin.sym} 320 -210 0 1 {name=l18 lab=held}
C {lab_pin.sym} 320 -270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 320 -240 0 1 {name=l20 lab=vdd}
T {latch inverter, drives two gates} 390 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -240 0 0 {name=M3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -240 0 0 {name=l21 lab=hold}
C {lab_pin.sym} 680 -270 0 1 {name=l22 lab=held}
C {lab_pin.sym} 680 -210 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 680 -240 0 1 {name=l24 lab=vss}
T {latch inverter, drives two gates} 750 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -240 0 0 {name=M2pa W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -240 0 0 {name=l25 lab=held}
C {lab_pin.sym} 1040 -210 0 1 {name=l26 lab=t2p}
C {lab_pin.sym} 1040 -270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1040 -240 0 1 {name=l28 lab=vdd}
T {keeper, clocked so it never fights the input} 1110 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -240 0 0 {name=M2pb W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 -240 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 1400 -210 0 1 {name=l30 lab=hold}
C {lab_pin.sym} 1400 -270 0 1 {name=l31 lab=t2p}
C {lab_pin.sym} 1400 -240 0 1 {name=l32 lab=vdd}
T {clocked, at the output node; same width as its stack partner} 1470 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M2nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -80 0 0 {name=l33 lab=ckb}
C {lab_pin.sym} 320 -110 0 1 {name=l34 lab=hold}
C {lab_pin.sym} 320 -50 0 1 {name=l35 lab=t2n}
C {lab_pin.sym} 320 -80 0 1 {name=l36 lab=vss}
T {clocked, at the output node; minimum width keeps each clock pin near 3 fF} 390 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -80 0 0 {name=M2na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -80 0 0 {name=l37 lab=held}
C {lab_pin.sym} 680 -110 0 1 {name=l38 lab=t2n}
C {lab_pin.sym} 680 -50 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 680 -80 0 1 {name=l40 lab=vss}
T {keeper, clocked so it never fights the input} 750 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -80 0 0 {name=M4pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -80 0 0 {name=l41 lab=d0}
C {lab_pin.sym} 1040 -50 0 1 {name=l42 lab=t4p}
C {lab_pin.sym} 1040 -110 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1040 -80 0 1 {name=l44 lab=vdd}
T {d0 select, widened for equal edges on q} 1110 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -80 0 0 {name=M4pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 -80 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 1400 -50 0 1 {name=l46 lab=sel}
C {lab_pin.sym} 1400 -110 0 1 {name=l47 lab=t4p}
C {lab_pin.sym} 1400 -80 0 1 {name=l48 lab=vdd}
T {clocked, at the output node; same width as its stack partner} 1470 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M4nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 80 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 320 50 0 1 {name=l50 lab=sel}
C {lab_pin.sym} 320 110 0 1 {name=l51 lab=t4n}
C {lab_pin.sym} 320 80 0 1 {name=l52 lab=vss}
T {clocked, at the output node; minimum width keeps each clock pin near 3 fF} 390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 80 0 0 {name=M4na W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 80 0 0 {name=l53 lab=d0}
C {lab_pin.sym} 680 50 0 1 {name=l54 lab=t4n}
C {lab_pin.sym} 680 110 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 680 80 0 1 {name=l56 lab=vss}
T {d0 select, widened for equal edges on q} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 80 0 0 {name=M5pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 80 0 0 {name=l57 lab=held}
C {lab_pin.sym} 1040 110 0 1 {name=l58 lab=t5p}
C {lab_pin.sym} 1040 50 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1040 80 0 1 {name=l60 lab=vdd}
T {d1 select, same as d0 select for equal bit width} 1110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 80 0 0 {name=M5pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 80 0 0 {name=l61 lab=ck}
C {lab_pin.sym} 1400 110 0 1 {name=l62 lab=sel}
C {lab_pin.sym} 1400 50 0 1 {name=l63 lab=t5p}
C {lab_pin.sym} 1400 80 0 1 {name=l64 lab=vdd}
T {clocked, at the output node; same width as its stack partner} 1470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=M5nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 240 0 0 {name=l65 lab=ckb}
C {lab_pin.sym} 320 210 0 1 {name=l66 lab=sel}
C {lab_pin.sym} 320 270 0 1 {name=l67 lab=t5n}
C {lab_pin.sym} 320 240 0 1 {name=l68 lab=vss}
T {clocked, at the output node; minimum width keeps each clock pin near 3 fF} 390 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 240 0 0 {name=M5na W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 240 0 0 {name=l69 lab=held}
C {lab_pin.sym} 680 210 0 1 {name=l70 lab=t5n}
C {lab_pin.sym} 680 270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 680 240 0 1 {name=l72 lab=vss}
T {d1 select, same as d0 select for equal bit width} 750 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 240 0 0 {name=M6p W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 240 0 0 {name=l73 lab=sel}
C {lab_pin.sym} 1040 270 0 1 {name=l74 lab=q}
C {lab_pin.sym} 1040 210 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1040 240 0 1 {name=l76 lab=vdd}
T {2:1 for equal edges on q} 1110 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 240 0 0 {name=M6n W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 240 0 0 {name=l77 lab=sel}
C {lab_pin.sym} 1400 210 0 1 {name=l78 lab=q}
C {lab_pin.sym} 1400 270 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1400 240 0 1 {name=l80 lab=vss}
T {drives tx_splitter and 10 fF of wire, fast edge for its pass-gate arm} 1470 200 0 0 0.2 0.2 {}
