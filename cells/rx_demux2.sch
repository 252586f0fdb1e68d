v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -100 -360 0 0 {name=p2 lab=ck}
C {opin.sym} 100 -320 0 0 {name=p3 lab=q0}
C {opin.sym} 100 -280 0 0 {name=p4 lab=q1}
C {iopin.sym} 100 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} 100 -200 0 0 {name=p6 lab=vss}
T {q0 takes d at the falling edge of ck and q1 at the next rising edge. Both change just after that rising edge and hold for one ck period.} -100 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M1p W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -400 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 320 -430 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 320 -370 0 1 {name=l3 lab=ckn}
C {lab_pin.sym} 320 -400 0 1 {name=l4 lab=vdd}
T {local clock phase, drives five latch gate pairs} 390 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -400 0 0 {name=M1n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -400 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 680 -430 0 1 {name=l6 lab=ckn}
C {lab_pin.sym} 680 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 -400 0 1 {name=l8 lab=vss}
T {local clock phase, drives five latch gate pairs} 750 -440 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=M31 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -80 0 0 {name=l17 lab=d}
C {lab_pin.sym} 320 -110 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 320 -50 0 1 {name=l19 lab=rise_master_pu}
C {lab_pin.sym} 320 -80 0 1 {name=l20 lab=vdd}
T {C2MOS input, minimum stack for 500 MHz} 390 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -80 0 0 {name=M32 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -80 0 0 {name=l21 lab=ckp}
C {lab_pin.sym} 680 -110 0 1 {name=l22 lab=rise_master_pu}
C {lab_pin.sym} 680 -50 0 1 {name=l23 lab=rise_master}
C {lab_pin.sym} 680 -80 0 1 {name=l24 lab=vdd}
T {C2MOS input, minimum stack for 500 MHz} 750 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -80 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -80 0 0 {name=l25 lab=ckn}
C {lab_pin.sym} 1040 -110 0 1 {name=l26 lab=rise_master}
C {lab_pin.sym} 1040 -50 0 1 {name=l27 lab=rise_master_pd}
C {lab_pin.sym} 1040 -80 0 1 {name=l28 lab=vss}
T {C2MOS input, minimum stack for 500 MHz} 1110 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -80 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 -80 0 0 {name=l29 lab=d}
C {lab_pin.sym} 1400 -110 0 1 {name=l30 lab=rise_master_pd}
C {lab_pin.sym} 1400 -50 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1400 -80 0 1 {name=l32 lab=vss}
T {C2MOS input, minimum stack for 500 MHz} 1470 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -80 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -80 0 0 {name=l33 lab=rise_master}
C {lab_pin.sym} 1760 -110 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1760 -50 0 1 {name=l35 lab=rise_master_b}
C {lab_pin.sym} 1760 -80 0 1 {name=l36 lab=vdd}
T {latch inverter, minimum size} 1830 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -80 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 -80 0 0 {name=l37 lab=rise_master}
C {lab_pin.sym} 2120 -110 0 1 {name=l38 lab=rise_master_b}
C {lab_pin.sym} 2120 -50 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2120 -80 0 1 {name=l40 lab=vss}
T {latch inverter, minimum size} 2190 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -80 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2440 -80 0 0 {name=l41 lab=rise_master_b}
C {lab_pin.sym} 2480 -110 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2480 -50 0 1 {name=l43 lab=rise_master_ku}
C {lab_pin.sym} 2480 -80 0 1 {name=l44 lab=vdd}
T {keeper, clocked off while transparent so it never fights the input} 2550 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -80 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2800 -80 0 0 {name=l45 lab=ckn}
C {lab_pin.sym} 2840 -110 0 1 {name=l46 lab=rise_master_ku}
C {lab_pin.sym} 2840 -50 0 1 {name=l47 lab=rise_master}
C {lab_pin.sym} 2840 -80 0 1 {name=l48 lab=vdd}
T {keeper, clocked off while transparent so it never fights the input} 2910 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -80 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3160 -80 0 0 {name=l49 lab=ckp}
C {lab_pin.sym} 3200 -110 0 1 {name=l50 lab=rise_master}
C {lab_pin.sym} 3200 -50 0 1 {name=l51 lab=rise_master_kd}
C {lab_pin.sym} 3200 -80 0 1 {name=l52 lab=vss}
T {keeper, clocked off while transparent so it never fights the input} 3270 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3540 -80 0 0 {name=M310 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -80 0 0 {name=l53 lab=rise_master_b}
C {lab_pin.sym} 3560 -110 0 1 {name=l54 lab=rise_master_kd}
C {lab_pin.sym} 3560 -50 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 3560 -80 0 1 {name=l56 lab=vss}
T {keeper, clocked off while transparent so it never fights the input} 3630 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=M41 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 80 0 0 {name=l57 lab=rise_master}
C {lab_pin.sym} 320 50 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 320 110 0 1 {name=l59 lab=rise_slave_pu}
C {lab_pin.sym} 320 80 0 1 {name=l60 lab=vdd}
T {C2MOS input, minimum stack for 500 MHz} 390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 80 0 0 {name=M42 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 80 0 0 {name=l61 lab=ckn}
C {lab_pin.sym} 680 50 0 1 {name=l62 lab=rise_slave_pu}
C {lab_pin.sym} 680 110 0 1 {name=l63 lab=rise_slave}
C {lab_pin.sym} 680 80 0 1 {name=l64 lab=vdd}
T {C2MOS input, minimum stack for 500 MHz} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 80 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 80 0 0 {name=l65 lab=ckp}
C {lab_pin.sym} 1040 50 0 1 {name=l66 lab=rise_slave}
C {lab_pin.sym} 1040 110 0 1 {name=l67 lab=rise_slave_pd}
C {lab_pin.sym} 1040 80 0 1 {name=l68 lab=vss}
T {C2MOS input, minimum stack for 500 MHz} 1110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 80 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 80 0 0 {name=l69 lab=rise_master}
C {lab_pin.sym} 1400 50 0 1 {name=l70 lab=rise_slave_pd}
C {lab_pin.sym} 1400 110 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1400 80 0 1 {name=l72 lab=vss}
T {C2MOS input, minimum stack for 500 MHz} 1470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 80 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 80 0 0 {name=l73 lab=rise_slave}
C {lab_pin.sym} 1760 50 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1760 110 0 1 {name=l75 lab=rise_slave_b}
C {lab_pin.sym} 1760 80 0 1 {name=l76 lab=vdd}
T {latch inverter, also drives the output stage} 1830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 80 0 0 {name=l77 lab=rise_slave}
C {lab_pin.sym} 2120 50 0 1 {name=l78 lab=rise_slave_b}
C {lab_pin.sym} 2120 110 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2120 80 0 1 {name=l80 lab=vss}
T {latch inverter, also drives the output stage} 2190 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 80 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2440 80 0 0 {name=l81 lab=rise_slave_b}
C {lab_pin.sym} 2480 50 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2480 110 0 1 {name=l83 lab=rise_slave_ku}
C {lab_pin.sym} 2480 80 0 1 {name=l84 lab=vdd}
T {keeper, clocked off while transparent so it never fights the input} 2550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 80 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2800 80 0 0 {name=l85 lab=ckp}
C {lab_pin.sym} 2840 50 0 1 {name=l86 lab=rise_slave_ku}
C {lab_pin.sym} 2840 110 0 1 {name=l87 lab=rise_slave}
C {lab_pin.sym} 2840 80 0 1 {name=l88 lab=vdd}
T {keeper, clocked off while transparent so it never fights the input} 2910 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 80 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3160 80 0 0 {name=l89 lab=ckn}
C {lab_pin.sym} 3200 50 0 1 {name=l90 lab=rise_slave}
C {lab_pin.sym} 3200 110 0 1 {name=l91 lab=rise_slave_kd}
C {lab_pin.sym} 3200 80 0 1 {name=l92 lab=vss}
T {keeper, clocked off while transparent so it never fights the input} 3270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3540 80 0 0 {name=M410 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 80 0 0 {name=l93 lab=rise_slave_b}
C {lab_pin.sym} 3560 50 0 1 {name=l94 lab=rise_slave_kd}
C {lab_pin.sym} 3560 110 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3560 80 0 1 {name=l96 lab=vss}
T {keeper, clocked off while transparent so it never fights the input} 3630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=M51 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 240 0 0 {name=l97 lab=d}
C {lab_pin.sym} 320 210 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 320 270 0 1 {name=l99 lab=fall_master_pu}
C {lab_pin.sym} 320 240 0 1 {name=l100 lab=vdd}
T {C2MOS input, minimum stack for 500 MHz} 390 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 240 0 0 {name=M52 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 240 0 0 {name=l101 lab=ckn}
C {lab_pin.sym} 680 210 0 1 {name=l102 lab=fall_master_pu}
C {lab_pin.sym} 680 270 0 1 {name=l103 lab=fall_master}
C {lab_pin.sym} 680 240 0 1 {name=l104 lab=vdd}
T {C2MOS input, minimum stack for 500 MHz} 750 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 240 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 240 0 0 {name=l105 lab=ckp}
C {lab_pin.sym} 1040 210 0 1 {name=l106 lab=fall_master}
C {lab_pin.sym} 1040 270 0 1 {name=l107 lab=fall_master_pd}
C {lab_pin.sym} 1040 240 0 1 {name=l108 lab=vss}
T {C2MOS input, minimum stack for 500 MHz} 1110 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 240 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 240 0 0 {name=l109 lab=d}
C {lab_pin.sym} 1400 210 0 1 {name=l110 lab=fall_master_pd}
C {lab_pin.sym} 1400 270 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1400 240 0 1 {name=l112 lab=vss}
T {C2MOS input, minimum stack for 500 MHz} 1470 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 240 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 240 0 0 {name=l113 lab=fall_master}
C {lab_pin.sym} 1760 210 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1760 270 0 1 {name=l115 lab=fall_master_b}
C {lab_pin.sym} 1760 240 0 1 {name=l116 lab=vdd}
T {latch inverter, minimum size} 1830 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 240 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 240 0 0 {name=l117 lab=fall_master}
C {lab_pin.sym} 2120 210 0 1 {name=l118 lab=fall_master_b}
C {lab_pin.sym} 2120 270 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2120 240 0 1 {name=l120 lab=vss}
T {latch inverter, minimum size} 2190 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 240 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2440 240 0 0 {name=l121 lab=fall_master_b}
C {lab_pin.sym} 2480 210 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 2480 270 0 1 {name=l123 lab=fall_master_ku}
C {lab_pin.sym} 2480 240 0 1 {name=l124 lab=vdd}
T {keeper, clocked off while transparent so it never fights the input} 2550 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 240 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2800 240 0 0 {name=l125 lab=ckp}
C {lab_pin.sym} 2840 210 0 1 {name=l126 lab=fall_master_ku}
C {lab_pin.sym} 2840 270 0 1 {name=l127 lab=fall_master}
C {lab_pin.sym} 2840 240 0 1 {name=l128 lab=vdd}
T {keeper, clocked off while transparent so it never fights the input} 2910 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 240 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3160 240 0 0 {name=l129 lab=ckn}
C {lab_pin.sym} 3200 210 0 1 {name=l130 lab=fall_master}
C {lab_pin.sym} 3200 270 0 1 {name=l131 lab=fall_master_kd}
C {lab_pin.sym} 3200 240 0 1 {name=l132 lab=vss}
T {keeper, clocked off while transparent so it never fights the input} 3270 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3540 240 0 0 {name=M510 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 240 0 0 {name=l133 lab=fall_master_b}
C {lab_pin.sym} 3560 210 0 1 {name=l134 lab=fall_master_kd}
C {lab_pin.sym} 3560 270 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3560 240 0 1 {name=l136 lab=vss}
T {keeper, clocked off while transparent so it never fights the input} 3630 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M61 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 400 0 0 {name=l137 lab=fall_master}
C {lab_pin.sym} 320 370 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l139 lab=fall_slave_pu}
C {lab_pin.sym} 320 400 0 1 {name=l140 lab=vdd}
T {C2MOS input, minimum stack for 500 MHz} 390 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 400 0 0 {name=M62 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 400 0 0 {name=l141 lab=ckp}
C {lab_pin.sym} 680 370 0 1 {name=l142 lab=fall_slave_pu}
C {lab_pin.sym} 680 430 0 1 {name=l143 lab=fall_slave}
C {lab_pin.sym} 680 400 0 1 {name=l144 lab=vdd}
T {C2MOS input, minimum stack for 500 MHz} 750 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 400 0 0 {name=M63 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 400 0 0 {name=l145 lab=ckn}
C {lab_pin.sym} 1040 370 0 1 {name=l146 lab=fall_slave}
C {lab_pin.sym} 1040 430 0 1 {name=l147 lab=fall_slave_pd}
C {lab_pin.sym} 1040 400 0 1 {name=l148 lab=vss}
T {C2MOS input, minimum stack for 500 MHz} 1110 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 400 0 0 {name=M64 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 400 0 0 {name=l149 lab=fall_master}
C {lab_pin.sym} 1400 370 0 1 {name=l150 lab=fall_slave_pd}
C {lab_pin.sym} 1400 430 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1400 400 0 1 {name=l152 lab=vss}
T {C2MOS input, minimum stack for 500 MHz} 1470 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 400 0 0 {name=M65 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 400 0 0 {name=l153 lab=fall_slave}
C {lab_pin.sym} 1760 370 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 1760 430 0 1 {name=l155 lab=fall_slave_b}
C {lab_pin.sym} 1760 400 0 1 {name=l156 lab=vdd}
T {latch inverter, minimum size} 1830 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M66 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 400 0 0 {name=l157 lab=fall_slave}
C {lab_pin.sym} 2120 370 0 1 {name=l158 lab=fall_slave_b}
C {lab_pin.sym} 2120 430 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l160 lab=vss}
T {latch inverter, minimum size} 2190 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 400 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2440 400 0 0 {name=l161 lab=fall_slave_b}
C {lab_pin.sym} 2480 370 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 2480 430 0 1 {name=l163 lab=fall_slave_ku}
C {lab_pin.sym} 2480 400 0 1 {name=l164 lab=vdd}
T {keeper, clocked off while transparent so it never fights the input} 2550 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 400 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2800 400 0 0 {name=l165 lab=ckn}
C {lab_pin.sym} 2840 370 0 1 {name=l166 lab=fall_slave_ku}
C {lab_pin.sym} 2840 430 0 1 {name=l167 lab=fall_slave}
C {lab_pin.sym} 2840 400 0 1 {name=l168 lab=vdd}
T {keeper, clocked off while transparent so it never fights the input} 2910 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 400 0 0 {name=M69 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3160 400 0 0 {name=l169 lab=ckp}
C {lab_pin.sym} 3200 370 0 1 {name=l170 lab=fall_slave}
C {lab_pin.sym} 3200 430 0 1 {name=l171 lab=fall_slave_kd}
C {lab_pin.sym} 3200 400 0 1 {name=l172 lab=vss}
T {keeper, clocked off while transparent so it never fights the input} 3270 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3540 400 0 0 {name=M610 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 400 0 0 {name=l173 lab=fall_slave_b}
C {lab_pin.sym} 3560 370 0 1 {name=l174 lab=fall_slave_kd}
C {lab_pin.sym} 3560 430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3560 400 0 1 {name=l176 lab=vss}
T {keeper, clocked off while transparent so it never fights the input} 3630 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 560 0 0 {name=M71 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 560 0 0 {name=l177 lab=fall_slave}
C {lab_pin.sym} 320 530 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 320 590 0 1 {name=l179 lab=fall_retime_pu}
C {lab_pin.sym} 320 560 0 1 {name=l180 lab=vdd}
T {C2MOS input, minimum stack for 500 MHz} 390 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 560 0 0 {name=M72 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 560 0 0 {name=l181 lab=ckn}
C {lab_pin.sym} 680 530 0 1 {name=l182 lab=fall_retime_pu}
C {lab_pin.sym} 680 590 0 1 {name=l183 lab=fall_retime}
C {lab_pin.sym} 680 560 0 1 {name=l184 lab=vdd}
T {C2MOS input, minimum stack for 500 MHz} 750 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 560 0 0 {name=M73 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 560 0 0 {name=l185 lab=ckp}
C {lab_pin.sym} 1040 530 0 1 {name=l186 lab=fall_retime}
C {lab_pin.sym} 1040 590 0 1 {name=l187 lab=fall_retime_pd}
C {lab_pin.sym} 1040 560 0 1 {name=l188 lab=vss}
T {C2MOS input, minimum stack for 500 MHz} 1110 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 560 0 0 {name=M74 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 560 0 0 {name=l189 lab=fall_slave}
C {lab_pin.sym} 1400 530 0 1 {name=l190 lab=fall_retime_pd}
C {lab_pin.sym} 1400 590 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1400 560 0 1 {name=l192 lab=vss}
T {C2MOS input, minimum stack for 500 MHz} 1470 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 560 0 0 {name=M75 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 560 0 0 {name=l193 lab=fall_retime}
C {lab_pin.sym} 1760 530 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 1760 590 0 1 {name=l195 lab=fall_retime_b}
C {lab_pin.sym} 1760 560 0 1 {name=l196 lab=vdd}
T {latch inverter, minimum size} 1830 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 560 0 0 {name=M76 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 560 0 0 {name=l197 lab=fall_retime}
C {lab_pin.sym} 2120 530 0 1 {name=l198 lab=fall_retime_b}
C {lab_pin.sym} 2120 590 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2120 560 0 1 {name=l200 lab=vss}
T {latch inverter, minimum size} 2190 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 560 0 0 {name=M77 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2440 560 0 0 {name=l201 lab=fall_retime_b}
C {lab_pin.sym} 2480 530 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 2480 590 0 1 {name=l203 lab=fall_retime_ku}
C {lab_pin.sym} 2480 560 0 1 {name=l204 lab=vdd}
T {keeper, clocked off while transparent so it never fights the input} 2550 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 560 0 0 {name=M78 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2800 560 0 0 {name=l205 lab=ckp}
C {lab_pin.sym} 2840 530 0 1 {name=l206 lab=fall_retime_ku}
C {lab_pin.sym} 2840 590 0 1 {name=l207 lab=fall_retime}
C {lab_pin.sym} 2840 560 0 1 {name=l208 lab=vdd}
T {keeper, clocked off while transparent so it never fights the input} 2910 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 560 0 0 {name=M79 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3160 560 0 0 {name=l209 lab=ckn}
C {lab_pin.sym} 3200 530 0 1 {name=l210 lab=fall_retime}
C {lab_pin.sym} 3200 590 0 1 {name=l211 lab=fall_retime_kd}
C {lab_pin.sym} 3200 560 0 1 {name=l212 lab=vss}
T {keeper, clocked off while transparent so it never fights the input} 3270 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3540 560 0 0 {name=M710 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 560 0 0 {name=l213 lab=fall_retime_b}
C {lab_pin.sym} 3560 530 0 1 {name=l214 lab=fall_retime_kd}
C {lab_pin.sym} 3560 590 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 3560 560 0 1 {name=l216 lab=vss}
T {keeper, clocked off while transparent so it never fights the input} 3630 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 720 0 0 {name=M8p W=1.28 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 720 0 0 {name=l217 lab=fall_retime}
C {lab_pin.sym} 320 690 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 320 750 0 1 {name=l219 lab=q0}
C {lab_pin.sym} 320 720 0 1 {name=l220 lab=vdd}
T {output, sized for a 1:2 stage or 15 fF to the gearbox} 390 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 720 0 0 {name=M8n W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 720 0 0 {name=l221 lab=fall_retime}
C {lab_pin.sym} 680 690 0 1 {name=l222 lab=q0}
C {lab_pin.sym} 680 750 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 680 720 0 1 {name=l224 lab=vss}
T {output, sized for a 1:2 stage or 15 fF to the gearbox} 750 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 880 0 0 {name=M9p W=1.28 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 880 0 0 {name=l225 lab=rise_slave_b}
C {lab_pin.sym} 320 850 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 320 910 0 1 {name=l227 lab=q1}
C {lab_pin.sym} 320 880 0 1 {name=l228 lab=vdd}
T {output, sized for a 1:2 stage or 15 fF to the gearbox} 390 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 880 0 0 {name=M9n W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 880 0 0 {name=l229 lab=rise_slave_b}
C {lab_pin.sym} 680 850 0 1 {name=l230 lab=q1}
C {lab_pin.sym} 680 910 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 680 880 0 1 {name=l232 lab=vss}
T {output, sized for a 1:2 stage or 15 fF to the gearbox} 750 840 0 0 0.2 0.2 {}
