v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=code[4:0]}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=iref}
C {opin.sym} -400 -220 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -180 0 0 {name=p4 lab=ipcopy}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {ibias: gate of the M4 replica (W=9 L=0.5, drain held near 0.2 V) carrying I/80} -400 -460 0 0 0.25 0.25 {}
T {ipcopy: gate of a PMOS diode (W=2 L=0.5) carrying I/80; I = 0.48 mA + code x 20 uA} -400 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref W=1 L=2 nf=1 mult=80 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vss}
T {Mref: 80 units of 0.25 uA; L=2 for matching} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mbase W=1 L=2 nf=1 mult=24 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=psum}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=iref}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l14 lab=vss}
T {Mbase: 24 units, 6 uA: the 0.48 mA floor} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mb0 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l15 lab=n0}
C {lab_pin.sym} -20 400 0 0 {name=l16 lab=iref}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l18 lab=vss}
T {Mb0: 1 unit(s), bit 0: 20 uA at M4} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=Ms0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 370 0 1 {name=l19 lab=psum}
C {lab_pin.sym} 480 400 0 0 {name=l20 lab=code[0]}
C {lab_pin.sym} 520 430 0 1 {name=l21 lab=n0}
C {lab_pin.sym} 520 400 0 1 {name=l22 lab=vss}
T {Ms0: code switch in the leg drain} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=Mb1 W=1 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 620 0 1 {name=l23 lab=n1}
C {lab_pin.sym} -20 650 0 0 {name=l24 lab=iref}
C {lab_pin.sym} 20 680 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 650 0 1 {name=l26 lab=vss}
T {Mb1: 2 unit(s), bit 1: 40 uA at M4} 60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 650 0 0 {name=Ms1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 620 0 1 {name=l27 lab=psum}
C {lab_pin.sym} 480 650 0 0 {name=l28 lab=code[1]}
C {lab_pin.sym} 520 680 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 520 650 0 1 {name=l30 lab=vss}
T {Ms1: code switch in the leg drain} 560 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mb2 W=1 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 1 {name=l31 lab=n2}
C {lab_pin.sym} -20 900 0 0 {name=l32 lab=iref}
C {lab_pin.sym} 20 930 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l34 lab=vss}
T {Mb2: 4 unit(s), bit 2: 80 uA at M4} 60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=Ms2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 870 0 1 {name=l35 lab=psum}
C {lab_pin.sym} 480 900 0 0 {name=l36 lab=code[2]}
C {lab_pin.sym} 520 930 0 1 {name=l37 lab=n2}
C {lab_pin.sym} 520 900 0 1 {name=l38 lab=vss}
T {Ms2: code switch in the leg drain} 560 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=Mb3 W=1 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1120 0 1 {name=l39 lab=n3}
C {lab_pin.sym} -20 1150 0 0 {name=l40 lab=iref}
C {lab_pin.sym} 20 1180 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 1150 0 1 {name=l42 lab=vss}
T {Mb3: 8 unit(s), bit 3: 160 uA at M4} 60 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1150 0 0 {name=Ms3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1120 0 1 {name=l43 lab=psum}
C {lab_pin.sym} 480 1150 0 0 {name=l44 lab=code[3]}
C {lab_pin.sym} 520 1180 0 1 {name=l45 lab=n3}
C {lab_pin.sym} 520 1150 0 1 {name=l46 lab=vss}
T {Ms3: code switch in the leg drain} 560 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=Mb4 W=1 L=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1370 0 1 {name=l47 lab=n4}
C {lab_pin.sym} -20 1400 0 0 {name=l48 lab=iref}
C {lab_pin.sym} 20 1430 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l50 lab=vss}
T {Mb4: 16 unit(s), bit 4: 320 uA at M4} 60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=Ms4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1370 0 1 {name=l51 lab=psum}
C {lab_pin.sym} 480 1400 0 0 {name=l52 lab=code[4]}
C {lab_pin.sym} 520 1430 0 1 {name=l53 lab=n4}
C {lab_pin.sym} 520 1400 0 1 {name=l54 lab=vss}
T {Ms4: code switch in the leg drain} 560 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mpd W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 30 0 1 {name=l55 lab=psum}
C {lab_pin.sym} 980 0 0 0 {name=l56 lab=psum}
C {lab_pin.sym} 1020 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l58 lab=vdd}
T {Mpd: sums the legs, I/80} 1060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=Mpm W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 230 0 1 {name=l59 lab=ibias}
C {lab_pin.sym} 980 200 0 0 {name=l60 lab=psum}
C {lab_pin.sym} 1020 170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 200 0 1 {name=l62 lab=vdd}
T {Mpm: I/80 into the M4 replica} 1060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=Mnd W=9 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 370 0 1 {name=l63 lab=ndd}
C {lab_pin.sym} 980 400 0 0 {name=l64 lab=ibias}
C {lab_pin.sym} 1020 430 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l66 lab=vss}
T {Mnd: one M4 unit (1/80)} 1060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=Mnc W=40 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 570 0 1 {name=l67 lab=ibias}
C {lab_pin.sym} 980 600 0 0 {name=l68 lab=ibias}
C {lab_pin.sym} 1020 630 0 1 {name=l69 lab=ndd}
C {lab_pin.sym} 1020 600 0 1 {name=l70 lab=vss}
T {Mnc: wide low-Vt stack holds Mnd drain near 0.2 V, the M4 drain voltage} 1060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=Mnx W=9 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 170 0 1 {name=l71 lab=nxd}
C {lab_pin.sym} 1580 200 0 0 {name=l72 lab=ibias}
C {lab_pin.sym} 1620 230 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l74 lab=vss}
T {Mnx: second M4 unit, feeds the PMOS copy} 1660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=Mnxc W=40 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 370 0 1 {name=l75 lab=ipcopy}
C {lab_pin.sym} 1580 400 0 0 {name=l76 lab=ibias}
C {lab_pin.sym} 1620 430 0 1 {name=l77 lab=nxd}
C {lab_pin.sym} 1620 400 0 1 {name=l78 lab=vss}
T {Mnxc: same stack as Mnc} 1660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mpx W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 30 0 1 {name=l79 lab=ipcopy}
C {lab_pin.sym} 1580 0 0 0 {name=l80 lab=ipcopy}
C {lab_pin.sym} 1620 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l82 lab=vdd}
T {Mpx: PMOS unit of M1a, I/80} 1660 -40 0 0 0.2 0.2 {}
T {ipcopy is taken from ibias, not from psum, so that M1a cannot source current at power-up before M4 can sink it.} 1000 900 0 0 0.25 0.25 {}
