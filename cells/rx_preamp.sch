v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR AND LOAD} -400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W=56 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=outn}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=tail}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=tail}
T {lvt keeps the tail in saturation at 450 mV pad CM and 1.71 V; 28 um2 for 2.1 mV Vt sigma a device} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M2 W=56 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -120 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 20 -180 0 1 {name=l6 lab=tail}
C {lab_pin.sym} -20 -150 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=tail}
T {matches M1; well tied to the tail node to lower the threshold} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=M3 W=10 L=0.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -420 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 20 -480 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -20 -450 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 20 -450 0 1 {name=l12 lab=vdd}
T {16 units; the replica loop sets about 0.72 mA at tt; wide for headroom at 450 mV pad CM and 1.71 V} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 -300 0 0 {name=R1 L=4.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -330 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 500 -270 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 480 -300 0 0 {name=l15 lab=vss}
T {1.26 k: 0.45 V at 0.36 mA; drawn, the output pole is near 1.7 GHz at ss with two drawn slicers and 8 fF of route} 540 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 -150 0 0 {name=R2 L=4.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -180 0 1 {name=l16 lab=outn}
C {lab_pin.sym} 500 -120 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 480 -150 0 0 {name=l18 lab=vss}
T {matches R1} 540 -160 0 0 0.2 0.2 {}
T {REPLICA LOOP FOR THE OUTPUT CM} -400 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M4 W=10 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=reptail}
C {lab_pin.sym} 20 70 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 20 100 0 1 {name=l22 lab=vdd}
T {one tail unit, 1/16 of the tail current} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=M14 W=7.0 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 280 0 1 {name=l23 lab=replica}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=reptail}
C {lab_pin.sym} -20 250 0 0 {name=l25 lab=replica}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=reptail}
T {1/8 of one pair device; gives M4 the drain voltage of the tail at high pad CM} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 100 0 0 {name=R3 L=4.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 70 0 1 {name=l27 lab=replica}
C {lab_pin.sym} 500 130 0 1 {name=l28 lab=rep1}
C {lab_pin.sym} 480 100 0 0 {name=l29 lab=vss}
T {load unit; eight in series at 1/16 of the tail current sit at the output CM} 540 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 620 100 0 0 {name=R4 L=4.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 620 70 0 1 {name=l30 lab=rep1}
C {lab_pin.sym} 620 130 0 1 {name=l31 lab=rep2}
C {lab_pin.sym} 600 100 0 0 {name=l32 lab=vss}
T {load unit; eight in series at 1/16 of the tail current sit at the output CM} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 740 100 0 0 {name=R5 L=4.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 740 70 0 1 {name=l33 lab=rep2}
C {lab_pin.sym} 740 130 0 1 {name=l34 lab=rep3}
C {lab_pin.sym} 720 100 0 0 {name=l35 lab=vss}
T {load unit; eight in series at 1/16 of the tail current sit at the output CM} 780 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 100 0 0 {name=R6 L=4.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 860 70 0 1 {name=l36 lab=rep3}
C {lab_pin.sym} 860 130 0 1 {name=l37 lab=rep4}
C {lab_pin.sym} 840 100 0 0 {name=l38 lab=vss}
T {load unit; eight in series at 1/16 of the tail current sit at the output CM} 900 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 100 0 0 {name=R7 L=4.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 980 70 0 1 {name=l39 lab=rep4}
C {lab_pin.sym} 980 130 0 1 {name=l40 lab=rep5}
C {lab_pin.sym} 960 100 0 0 {name=l41 lab=vss}
T {load unit; eight in series at 1/16 of the tail current sit at the output CM} 1020 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 100 0 0 {name=R8 L=4.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 70 0 1 {name=l42 lab=rep5}
C {lab_pin.sym} 1100 130 0 1 {name=l43 lab=rep6}
C {lab_pin.sym} 1080 100 0 0 {name=l44 lab=vss}
T {load unit; eight in series at 1/16 of the tail current sit at the output CM} 1140 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 100 0 0 {name=R9 L=4.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 70 0 1 {name=l45 lab=rep6}
C {lab_pin.sym} 1220 130 0 1 {name=l46 lab=rep7}
C {lab_pin.sym} 1200 100 0 0 {name=l47 lab=vss}
T {load unit; eight in series at 1/16 of the tail current sit at the output CM} 1260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1340 100 0 0 {name=R10 L=4.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1340 70 0 1 {name=l48 lab=rep7}
C {lab_pin.sym} 1340 130 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l50 lab=vss}
T {load unit; eight in series at 1/16 of the tail current sit at the output CM} 1380 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 300 0 0 {name=R13 L=26 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 0 330 0 1 {name=l52 lab=cmref}
C {lab_pin.sym} -20 300 0 0 {name=l53 lab=vss}
T {CM reference 0.25 vdd (0.45 V), 7 uA divider} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=R14 L=8.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l54 lab=cmref}
C {lab_pin.sym} 0 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l56 lab=vss}
T {lower leg of the divider} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M5 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 330 0 1 {name=l57 lab=mirror}
C {lab_pin.sym} 420 270 0 1 {name=l58 lab=amptail}
C {lab_pin.sym} 380 300 0 0 {name=l59 lab=replica}
C {lab_pin.sym} 420 300 0 1 {name=l60 lab=amptail}
T {error amplifier input; lvt for 0.45 V inputs, L=2 keeps the DIBL offset small} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 450 0 0 {name=M6 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 480 0 1 {name=l61 lab=pbias}
C {lab_pin.sym} 420 420 0 1 {name=l62 lab=amptail}
C {lab_pin.sym} 380 450 0 0 {name=l63 lab=cmref}
C {lab_pin.sym} 420 450 0 1 {name=l64 lab=amptail}
T {matches M5} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M7 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 1 {name=l65 lab=mirror}
C {lab_pin.sym} 820 330 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l67 lab=mirror}
C {lab_pin.sym} 820 300 0 1 {name=l68 lab=vss}
T {mirror load, 10 uA; wide so its gate sits near pbias} 860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=M8 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 420 0 1 {name=l69 lab=pbias}
C {lab_pin.sym} 820 480 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 780 450 0 0 {name=l71 lab=mirror}
C {lab_pin.sym} 820 450 0 1 {name=l72 lab=vss}
T {amplifier output drives the tail gate, the dominant pole of the loop} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M9 W=10 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 330 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1220 270 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l75 lab=pbias}
C {lab_pin.sym} 1220 300 0 1 {name=l76 lab=vdd}
T {gate cap on pbias, sets the loop pole and filters supply steps} 1260 290 0 0 0.2 0.2 {}
T {BIAS} -400 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M10 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 1 {name=l77 lab=ibias}
C {lab_pin.sym} 20 730 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l79 lab=ibias}
C {lab_pin.sym} 20 700 0 1 {name=l80 lab=vss}
T {terminates the 20 uA reference} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M11 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 670 0 1 {name=l81 lab=biasp}
C {lab_pin.sym} 420 730 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 380 700 0 0 {name=l83 lab=ibias}
C {lab_pin.sym} 420 700 0 1 {name=l84 lab=vss}
T {1:1 copy, 20 uA} 460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=M12 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 730 0 1 {name=l85 lab=biasp}
C {lab_pin.sym} 820 670 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 780 700 0 0 {name=l87 lab=biasp}
C {lab_pin.sym} 820 700 0 1 {name=l88 lab=vdd}
T {PMOS diode for the amplifier tail} 860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=M13 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 730 0 1 {name=l89 lab=amptail}
C {lab_pin.sym} 1220 670 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1180 700 0 0 {name=l91 lab=biasp}
C {lab_pin.sym} 1220 700 0 1 {name=l92 lab=vdd}
T {amplifier tail, 20 uA} 1260 690 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
