v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -100 -360 0 0 {name=p2 lab=idle}
C {opin.sym} 100 -320 0 0 {name=p3 lab=outp}
C {opin.sym} 100 -280 0 0 {name=p4 lab=outn}
C {iopin.sym} 100 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} 100 -200 0 0 {name=p6 lab=vss}
T {outp = d or idle, outn = not d or idle} -100 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M1p W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -400 0 0 {name=l1 lab=idle}
C {lab_pin.sym} 320 -370 0 1 {name=l2 lab=idleb}
C {lab_pin.sym} 320 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -400 0 1 {name=l4 lab=vdd}
T {static control, minimum size} 390 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -400 0 0 {name=M1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -400 0 0 {name=l5 lab=idle}
C {lab_pin.sym} 680 -430 0 1 {name=l6 lab=idleb}
C {lab_pin.sym} 680 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 -400 0 1 {name=l8 lab=vss}
T {static control, minimum size} 750 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -400 0 0 {name=M2p W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -400 0 0 {name=l9 lab=d}
C {lab_pin.sym} 1040 -370 0 1 {name=l10 lab=dn}
C {lab_pin.sym} 1040 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1040 -400 0 1 {name=l12 lab=vdd}
T {inverting arm, delay matched to the pass gate} 1110 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -400 0 0 {name=M2n W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 -400 0 0 {name=l13 lab=d}
C {lab_pin.sym} 1400 -430 0 1 {name=l14 lab=dn}
C {lab_pin.sym} 1400 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1400 -400 0 1 {name=l16 lab=vss}
T {inverting arm, delay matched to the pass gate} 1470 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=M3n W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -240 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 320 -270 0 1 {name=l18 lab=dp}
C {lab_pin.sym} 320 -210 0 1 {name=l19 lab=d}
C {lab_pin.sym} 320 -240 0 1 {name=l20 lab=vss}
T {always-on pass gate, matches the inverter delay} 390 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -240 0 0 {name=M3p W=1.85 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -240 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 680 -210 0 1 {name=l22 lab=d}
C {lab_pin.sym} 680 -270 0 1 {name=l23 lab=dp}
C {lab_pin.sym} 680 -240 0 1 {name=l24 lab=vdd}
T {wide PMOS carries the rising edge, matched within 5 ps} 750 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -240 0 0 {name=M4p W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -240 0 0 {name=l25 lab=dn}
C {lab_pin.sym} 1040 -210 0 1 {name=l26 lab=dp}
C {lab_pin.sym} 1040 -270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1040 -240 0 1 {name=l28 lab=vdd}
T {weak cross-couple pulls the two arms together} 1110 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -240 0 0 {name=M4n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 -240 0 0 {name=l29 lab=dn}
C {lab_pin.sym} 1400 -270 0 1 {name=l30 lab=dp}
C {lab_pin.sym} 1400 -210 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1400 -240 0 1 {name=l32 lab=vss}
T {weak cross-couple pulls the two arms together} 1470 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=M5p W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -80 0 0 {name=l33 lab=dp}
C {lab_pin.sym} 320 -50 0 1 {name=l34 lab=dn}
C {lab_pin.sym} 320 -110 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 320 -80 0 1 {name=l36 lab=vdd}
T {weak cross-couple pulls the two arms together} 390 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -80 0 0 {name=M5n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -80 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 680 -110 0 1 {name=l38 lab=dn}
C {lab_pin.sym} 680 -50 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 680 -80 0 1 {name=l40 lab=vss}
T {weak cross-couple pulls the two arms together} 750 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -80 0 0 {name=M6pa W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -80 0 0 {name=l41 lab=dn}
C {lab_pin.sym} 1040 -50 0 1 {name=l42 lab=outp}
C {lab_pin.sym} 1040 -110 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1040 -80 0 1 {name=l44 lab=vdd}
T {strong pull-up: rise leads fall, crossing near 64% of vdd} 1110 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -80 0 0 {name=M6pb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 -80 0 0 {name=l45 lab=idleb}
C {lab_pin.sym} 1400 -50 0 1 {name=l46 lab=outp}
C {lab_pin.sym} 1400 -110 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1400 -80 0 1 {name=l48 lab=vdd}
T {idle pull-up, speed not needed} 1470 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M6na W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 80 0 0 {name=l49 lab=dn}
C {lab_pin.sym} 320 50 0 1 {name=l50 lab=outp}
C {lab_pin.sym} 320 110 0 1 {name=l51 lab=outp_n}
C {lab_pin.sym} 320 80 0 1 {name=l52 lab=vss}
T {series pull-down drives 35 fF, slower fall keeps make-before-break} 390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 80 0 0 {name=M6nb W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 80 0 0 {name=l53 lab=idleb}
C {lab_pin.sym} 680 50 0 1 {name=l54 lab=outp_n}
C {lab_pin.sym} 680 110 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 680 80 0 1 {name=l56 lab=vss}
T {same width as data device} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 80 0 0 {name=M7pa W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 80 0 0 {name=l57 lab=dp}
C {lab_pin.sym} 1040 110 0 1 {name=l58 lab=outn}
C {lab_pin.sym} 1040 50 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1040 80 0 1 {name=l60 lab=vdd}
T {strong pull-up: rise leads fall, crossing near 64% of vdd} 1110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 80 0 0 {name=M7pb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 80 0 0 {name=l61 lab=idleb}
C {lab_pin.sym} 1400 110 0 1 {name=l62 lab=outn}
C {lab_pin.sym} 1400 50 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1400 80 0 1 {name=l64 lab=vdd}
T {idle pull-up, speed not needed} 1470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=M7na W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 240 0 0 {name=l65 lab=dp}
C {lab_pin.sym} 320 210 0 1 {name=l66 lab=outn}
C {lab_pin.sym} 320 270 0 1 {name=l67 lab=outn_n}
C {lab_pin.sym} 320 240 0 1 {name=l68 lab=vss}
T {series pull-down drives 35 fF, slower fall keeps make-before-break} 390 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 240 0 0 {name=M7nb W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 240 0 0 {name=l69 lab=idleb}
C {lab_pin.sym} 680 210 0 1 {name=l70 lab=outn_n}
C {lab_pin.sym} 680 270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 680 240 0 1 {name=l72 lab=vss}
T {same width as data device} 750 200 0 0 0.2 0.2 {}
