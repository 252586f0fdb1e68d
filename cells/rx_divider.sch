v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -400 0 0 {name=p1 lab=ck}
C {ipin.sym} -100 -360 0 0 {name=p2 lab=rst}
C {opin.sym} 100 -320 0 0 {name=p3 lab=q}
C {opin.sym} 100 -280 0 0 {name=p4 lab=qb}
C {iopin.sym} 100 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} 100 -200 0 0 {name=p6 lab=vss}
T {q toggles just after each rising edge of ck. rst is sampled on that edge and holds q low.} -100 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M1p W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -400 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 320 -430 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 320 -370 0 1 {name=l3 lab=ckn}
C {lab_pin.sym} 320 -400 0 1 {name=l4 lab=vdd}
T {local clock phase, 1 GHz into two latches} 390 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -400 0 0 {name=M1n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -400 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 680 -430 0 1 {name=l6 lab=ckn}
C {lab_pin.sym} 680 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 -400 0 1 {name=l8 lab=vss}
T {local clock phase, 1 GHz into two latches} 750 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=M2p W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -240 0 0 {name=l9 lab=ckn}
C {lab_pin.sym} 320 -270 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -210 0 1 {name=l11 lab=ckp}
C {lab_pin.sym} 320 -240 0 1 {name=l12 lab=vdd}
T {second phase, 1 inverter behind ckn} 390 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -240 0 0 {name=M2n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -240 0 0 {name=l13 lab=ckn}
C {lab_pin.sym} 680 -270 0 1 {name=l14 lab=ckp}
C {lab_pin.sym} 680 -210 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 -240 0 1 {name=l16 lab=vss}
T {second phase, 1 inverter behind ckn} 750 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=M3 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -80 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 320 -110 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 320 -50 0 1 {name=l19 lab=next_pr}
C {lab_pin.sym} 320 -80 0 1 {name=l20 lab=vdd}
T {clocked NOR pull-up, 3-high stack} 390 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -80 0 0 {name=M4 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -80 0 0 {name=l21 lab=state}
C {lab_pin.sym} 680 -110 0 1 {name=l22 lab=next_pr}
C {lab_pin.sym} 680 -50 0 1 {name=l23 lab=next_pu}
C {lab_pin.sym} 680 -80 0 1 {name=l24 lab=vdd}
T {clocked NOR pull-up, 3-high stack} 750 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -80 0 0 {name=M5 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -80 0 0 {name=l25 lab=ckp}
C {lab_pin.sym} 1040 -110 0 1 {name=l26 lab=next_pu}
C {lab_pin.sym} 1040 -50 0 1 {name=l27 lab=next}
C {lab_pin.sym} 1040 -80 0 1 {name=l28 lab=vdd}
T {clocked NOR pull-up, 3-high stack} 1110 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -80 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 -80 0 0 {name=l29 lab=ckn}
C {lab_pin.sym} 1400 -110 0 1 {name=l30 lab=next}
C {lab_pin.sym} 1400 -50 0 1 {name=l31 lab=next_pd}
C {lab_pin.sym} 1400 -80 0 1 {name=l32 lab=vss}
T {clocked NOR pull-down, minimum size} 1470 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -80 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -80 0 0 {name=l33 lab=rst}
C {lab_pin.sym} 1760 -110 0 1 {name=l34 lab=next_pd}
C {lab_pin.sym} 1760 -50 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1760 -80 0 1 {name=l36 lab=vss}
T {synchronous reset, minimum size} 1830 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -80 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 -80 0 0 {name=l37 lab=state}
C {lab_pin.sym} 2120 -110 0 1 {name=l38 lab=next_pd}
C {lab_pin.sym} 2120 -50 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2120 -80 0 1 {name=l40 lab=vss}
T {toggle feedback, minimum size} 2190 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 80 0 0 {name=l41 lab=next}
C {lab_pin.sym} 320 50 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 320 110 0 1 {name=l43 lab=next_b}
C {lab_pin.sym} 320 80 0 1 {name=l44 lab=vdd}
T {latch inverter, minimum size} 390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 80 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 80 0 0 {name=l45 lab=next}
C {lab_pin.sym} 680 50 0 1 {name=l46 lab=next_b}
C {lab_pin.sym} 680 110 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 680 80 0 1 {name=l48 lab=vss}
T {latch inverter, minimum size} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 80 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 80 0 0 {name=l49 lab=next_b}
C {lab_pin.sym} 1040 50 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1040 110 0 1 {name=l51 lab=next_ku}
C {lab_pin.sym} 1040 80 0 1 {name=l52 lab=vdd}
T {keeper, clocked off while transparent so it never fights the input} 1110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 80 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 80 0 0 {name=l53 lab=ckn}
C {lab_pin.sym} 1400 50 0 1 {name=l54 lab=next_ku}
C {lab_pin.sym} 1400 110 0 1 {name=l55 lab=next}
C {lab_pin.sym} 1400 80 0 1 {name=l56 lab=vdd}
T {keeper, clocked off while transparent so it never fights the input} 1470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 80 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 80 0 0 {name=l57 lab=ckp}
C {lab_pin.sym} 1760 50 0 1 {name=l58 lab=next}
C {lab_pin.sym} 1760 110 0 1 {name=l59 lab=next_kd}
C {lab_pin.sym} 1760 80 0 1 {name=l60 lab=vss}
T {keeper, clocked off while transparent so it never fights the input} 1830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 80 0 0 {name=l61 lab=next_b}
C {lab_pin.sym} 2120 50 0 1 {name=l62 lab=next_kd}
C {lab_pin.sym} 2120 110 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2120 80 0 1 {name=l64 lab=vss}
T {keeper, clocked off while transparent so it never fights the input} 2190 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=M151 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 240 0 0 {name=l65 lab=next}
C {lab_pin.sym} 320 210 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 320 270 0 1 {name=l67 lab=slave_pu}
C {lab_pin.sym} 320 240 0 1 {name=l68 lab=vdd}
T {C2MOS slave, 1.5x stack for the output load} 390 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 240 0 0 {name=M152 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 240 0 0 {name=l69 lab=ckn}
C {lab_pin.sym} 680 210 0 1 {name=l70 lab=slave_pu}
C {lab_pin.sym} 680 270 0 1 {name=l71 lab=slave}
C {lab_pin.sym} 680 240 0 1 {name=l72 lab=vdd}
T {C2MOS slave, 1.5x stack for the output load} 750 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 240 0 0 {name=M153 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 240 0 0 {name=l73 lab=ckp}
C {lab_pin.sym} 1040 210 0 1 {name=l74 lab=slave}
C {lab_pin.sym} 1040 270 0 1 {name=l75 lab=slave_pd}
C {lab_pin.sym} 1040 240 0 1 {name=l76 lab=vss}
T {C2MOS slave, 1.5x stack for the output load} 1110 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 240 0 0 {name=M154 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 240 0 0 {name=l77 lab=next}
C {lab_pin.sym} 1400 210 0 1 {name=l78 lab=slave_pd}
C {lab_pin.sym} 1400 270 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1400 240 0 1 {name=l80 lab=vss}
T {C2MOS slave, 1.5x stack for the output load} 1470 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 240 0 0 {name=M155 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 240 0 0 {name=l81 lab=slave}
C {lab_pin.sym} 1760 210 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1760 270 0 1 {name=l83 lab=state}
C {lab_pin.sym} 1760 240 0 1 {name=l84 lab=vdd}
T {latch inverter, also drives the output stage} 1830 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 240 0 0 {name=M156 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 240 0 0 {name=l85 lab=slave}
C {lab_pin.sym} 2120 210 0 1 {name=l86 lab=state}
C {lab_pin.sym} 2120 270 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2120 240 0 1 {name=l88 lab=vss}
T {latch inverter, also drives the output stage} 2190 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 240 0 0 {name=M157 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2440 240 0 0 {name=l89 lab=state}
C {lab_pin.sym} 2480 210 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 2480 270 0 1 {name=l91 lab=slave_ku}
C {lab_pin.sym} 2480 240 0 1 {name=l92 lab=vdd}
T {keeper, clocked off while transparent so it never fights the input} 2550 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 240 0 0 {name=M158 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2800 240 0 0 {name=l93 lab=ckp}
C {lab_pin.sym} 2840 210 0 1 {name=l94 lab=slave_ku}
C {lab_pin.sym} 2840 270 0 1 {name=l95 lab=slave}
C {lab_pin.sym} 2840 240 0 1 {name=l96 lab=vdd}
T {keeper, clocked off while transparent so it never fights the input} 2910 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 240 0 0 {name=M159 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3160 240 0 0 {name=l97 lab=ckn}
C {lab_pin.sym} 3200 210 0 1 {name=l98 lab=slave}
C {lab_pin.sym} 3200 270 0 1 {name=l99 lab=slave_kd}
C {lab_pin.sym} 3200 240 0 1 {name=l100 lab=vss}
T {keeper, clocked off while transparent so it never fights the input} 3270 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3540 240 0 0 {name=M1510 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 240 0 0 {name=l101 lab=state}
C {lab_pin.sym} 3560 210 0 1 {name=l102 lab=slave_kd}
C {lab_pin.sym} 3560 270 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 3560 240 0 1 {name=l104 lab=vss}
T {keeper, clocked off while transparent so it never fights the input} 3630 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M16p W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 400 0 0 {name=l105 lab=slave}
C {lab_pin.sym} 320 370 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l107 lab=q}
C {lab_pin.sym} 320 400 0 1 {name=l108 lab=vdd}
T {clock output, sized for 30 fF of clock load} 390 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 400 0 0 {name=M16n W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 400 0 0 {name=l109 lab=slave}
C {lab_pin.sym} 680 370 0 1 {name=l110 lab=q}
C {lab_pin.sym} 680 430 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 680 400 0 1 {name=l112 lab=vss}
T {clock output, sized for 30 fF of clock load} 750 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 560 0 0 {name=M17p W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 560 0 0 {name=l113 lab=state}
C {lab_pin.sym} 320 530 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 320 590 0 1 {name=l115 lab=qb}
C {lab_pin.sym} 320 560 0 1 {name=l116 lab=vdd}
T {clock output, sized for 30 fF of clock load} 390 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 560 0 0 {name=M17n W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 560 0 0 {name=l117 lab=state}
C {lab_pin.sym} 680 530 0 1 {name=l118 lab=qb}
C {lab_pin.sym} 680 590 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 680 560 0 1 {name=l120 lab=vss}
T {clock output, sized for 30 fF of clock load} 750 520 0 0 0.2 0.2 {}
