v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each input is coupled through a MIM cap into an inverter that a feedback resistor holds at its own switching point, so the preamplifier's CM (0.42 to 0.60 V) and any DC offset of the path drop out. The second inverter is a copy of the first and sits at the same point.} -400 -260 0 0 0.25 0.25 {}
T {Offset left over is the switching-point mismatch of the second inverter against the first, about 7.6 mV sigma (AVt 5 mV.um), divided by the first stage's gain of about 7 and the 0.95 coupling: about 1.1 mV sigma at this input, under 0.5 mV at the pads.} -400 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA model=cap_mim_m3_1 W=8.0 L=8.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=gatea}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=inp}
T {about 140 fF: 95% of the swing reaches the gate} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 160 0 0 {name=RA L=20.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 1 {name=l3 lab=firsta}
C {lab_pin.sym} 0 190 0 1 {name=l4 lab=gatea}
C {lab_pin.sym} -20 160 0 0 {name=l5 lab=vss}
T {about 120 k: holds the first inverter at its switching point; input corner near 50 MHz} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPA1 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 350 0 1 {name=l6 lab=firsta}
C {lab_pin.sym} -20 320 0 0 {name=l7 lab=gatea}
C {lab_pin.sym} 20 290 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l9 lab=vdd}
T {about 100 uA at the switching point; gain near 7 at 1 GHz} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNA1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=l10 lab=firsta}
C {lab_pin.sym} -20 480 0 0 {name=l11 lab=gatea}
C {lab_pin.sym} 20 510 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l13 lab=vss}
T {about 100 uA at the switching point; gain near 7 at 1 GHz} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPA2 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 1 {name=l14 lab=seconda}
C {lab_pin.sym} -20 640 0 0 {name=l15 lab=firsta}
C {lab_pin.sym} 20 610 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l17 lab=vdd}
T {copy of the first; WL 0.75 um2 for 5.8 mV sigma} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNA2 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l18 lab=seconda}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=firsta}
C {lab_pin.sym} 20 830 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l21 lab=vss}
T {copy of the first; WL 0.3 um2 for 9.1 mV sigma} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPA3 W=7 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 990 0 1 {name=l22 lab=thirda}
C {lab_pin.sym} -20 960 0 0 {name=l23 lab=seconda}
C {lab_pin.sym} 20 930 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l25 lab=vdd}
T {fan-out 4 into the driver} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNA3 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1090 0 1 {name=l26 lab=thirda}
C {lab_pin.sym} -20 1120 0 0 {name=l27 lab=seconda}
C {lab_pin.sym} 20 1150 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l29 lab=vss}
T {fan-out 4 into the driver} 60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MPA4 W=28 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1310 0 1 {name=l30 lab=ckp}
C {lab_pin.sym} -20 1280 0 0 {name=l31 lab=thirda}
C {lab_pin.sym} 20 1250 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l33 lab=vdd}
T {drives 240 fF (eight lanes and 1 mm of wire) in about 60 ps} 60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNA4 W=12 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1410 0 1 {name=l34 lab=ckp}
C {lab_pin.sym} -20 1440 0 0 {name=l35 lab=thirda}
C {lab_pin.sym} 20 1470 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=l37 lab=vss}
T {drives 240 fF (eight lanes and 1 mm of wire) in about 60 ps} 60 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CB model=cap_mim_m3_1 W=8.0 L=8.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l38 lab=gateb}
C {lab_pin.sym} 0 1630 0 1 {name=l39 lab=inn}
T {about 140 fF: 95% of the swing reaches the gate} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1760 0 0 {name=RB L=20.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1730 0 1 {name=l40 lab=firstb}
C {lab_pin.sym} 0 1790 0 1 {name=l41 lab=gateb}
C {lab_pin.sym} -20 1760 0 0 {name=l42 lab=vss}
T {about 120 k: holds the first inverter at its switching point; input corner near 50 MHz} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPB1 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 30 0 1 {name=l43 lab=firstb}
C {lab_pin.sym} 400 0 0 0 {name=l44 lab=gateb}
C {lab_pin.sym} 440 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l46 lab=vdd}
T {about 100 uA at the switching point; gain near 7 at 1 GHz} 480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=MNB1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 130 0 1 {name=l47 lab=firstb}
C {lab_pin.sym} 400 160 0 0 {name=l48 lab=gateb}
C {lab_pin.sym} 440 190 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 440 160 0 1 {name=l50 lab=vss}
T {about 100 uA at the switching point; gain near 7 at 1 GHz} 480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 320 0 0 {name=MPB2 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 350 0 1 {name=l51 lab=secondb}
C {lab_pin.sym} 400 320 0 0 {name=l52 lab=firstb}
C {lab_pin.sym} 440 290 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 440 320 0 1 {name=l54 lab=vdd}
T {copy of the first; WL 0.75 um2 for 5.8 mV sigma} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 480 0 0 {name=MNB2 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 450 0 1 {name=l55 lab=secondb}
C {lab_pin.sym} 400 480 0 0 {name=l56 lab=firstb}
C {lab_pin.sym} 440 510 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 440 480 0 1 {name=l58 lab=vss}
T {copy of the first; WL 0.3 um2 for 9.1 mV sigma} 480 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=MPB3 W=7 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 670 0 1 {name=l59 lab=thirdb}
C {lab_pin.sym} 400 640 0 0 {name=l60 lab=secondb}
C {lab_pin.sym} 440 610 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 440 640 0 1 {name=l62 lab=vdd}
T {fan-out 4 into the driver} 480 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MNB3 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 770 0 1 {name=l63 lab=thirdb}
C {lab_pin.sym} 400 800 0 0 {name=l64 lab=secondb}
C {lab_pin.sym} 440 830 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 440 800 0 1 {name=l66 lab=vss}
T {fan-out 4 into the driver} 480 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 960 0 0 {name=MPB4 W=28 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 990 0 1 {name=l67 lab=ckn}
C {lab_pin.sym} 400 960 0 0 {name=l68 lab=thirdb}
C {lab_pin.sym} 440 930 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 440 960 0 1 {name=l70 lab=vdd}
T {drives 240 fF (eight lanes and 1 mm of wire) in about 60 ps} 480 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1120 0 0 {name=MNB4 W=12 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1090 0 1 {name=l71 lab=ckn}
C {lab_pin.sym} 400 1120 0 0 {name=l72 lab=thirdb}
C {lab_pin.sym} 440 1150 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 440 1120 0 1 {name=l74 lab=vss}
T {drives 240 fF (eight lanes and 1 mm of wire) in about 60 ps} 480 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1280 0 0 {name=MPX1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1310 0 1 {name=l75 lab=thirdb}
C {lab_pin.sym} 400 1280 0 0 {name=l76 lab=thirda}
C {lab_pin.sym} 440 1250 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 440 1280 0 1 {name=l78 lab=vdd}
T {cross-coupling at 1/4 of the pre-driver keeps ckp and ckn complementary} 480 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1440 0 0 {name=MNX1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1410 0 1 {name=l79 lab=thirdb}
C {lab_pin.sym} 400 1440 0 0 {name=l80 lab=thirda}
C {lab_pin.sym} 440 1470 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 440 1440 0 1 {name=l82 lab=vss}
T {cross-coupling at 1/4 of the pre-driver keeps ckp and ckn complementary} 480 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1600 0 0 {name=MPX2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1630 0 1 {name=l83 lab=thirda}
C {lab_pin.sym} 400 1600 0 0 {name=l84 lab=thirdb}
C {lab_pin.sym} 440 1570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 440 1600 0 1 {name=l86 lab=vdd}
T {cross-coupling at 1/4 of the pre-driver keeps ckp and ckn complementary} 480 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1760 0 0 {name=MNX2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1730 0 1 {name=l87 lab=thirda}
C {lab_pin.sym} 400 1760 0 0 {name=l88 lab=thirdb}
C {lab_pin.sym} 440 1790 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 440 1760 0 1 {name=l90 lab=vss}
T {cross-coupling at 1/4 of the pre-driver keeps ckp and ckn complementary} 480 1740 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=ckp}
C {opin.sym} -400 120 0 0 {name=p4 lab=ckn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
