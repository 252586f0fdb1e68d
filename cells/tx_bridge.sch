v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=padp}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=padn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=ipcopy}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=vref}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1a W=2 L=0.5 nf=1 mult=71 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=top}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=ipcopy}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=vdd}
T {M1a: 71 PMOS units of I/80: about 86% of the M4 current, fixed} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1b W=1.5 L=0.25 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=top}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 420 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l17 lab=vdd}
T {M1b: loop leg, 8 x M13: about 14% of the bridge current at balance, 0 to 3x} 460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2 W=24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l18 lab=top}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 20 330 0 1 {name=l20 lab=padp}
C {lab_pin.sym} 20 300 0 1 {name=l21 lab=vss}
T {M2: switch, about 40 mV drop at 0.8 mA} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M3 W=24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 1 {name=l22 lab=top}
C {lab_pin.sym} 380 300 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 420 330 0 1 {name=l24 lab=padn}
C {lab_pin.sym} 420 300 0 1 {name=l25 lab=vss}
T {M3: switch, as M2} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M6 W=24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l26 lab=padp}
C {lab_pin.sym} -20 600 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 20 630 0 1 {name=l28 lab=bot}
C {lab_pin.sym} 20 600 0 1 {name=l29 lab=vss}
T {M6: switch, keeps the M4 drain above 0.2 V at ss (code 16)} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M7 W=24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 570 0 1 {name=l30 lab=padn}
C {lab_pin.sym} 380 600 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 420 630 0 1 {name=l32 lab=bot}
C {lab_pin.sym} 420 600 0 1 {name=l33 lab=vss}
T {M7: switch, as M6} 460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M4 W=9 L=0.5 nf=1 mult=80 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 870 0 1 {name=l34 lab=bot}
C {lab_pin.sym} 180 900 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 220 930 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l37 lab=vss}
T {M4: 80 replica units, W/L 1440: small overdrive for a 0.2 V drain} 260 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 300 0 0 {name=R0
L=9.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 270 0 1 {name=l38 lab=padp}
C {lab_pin.sym} 900 330 0 1 {name=l39 lab=cm}
C {lab_pin.sym} 880 300 0 0 {name=l40 lab=vss}
T {R0: 10 k, senses the pad common mode} 940 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 600 0 0 {name=R1
L=9.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 570 0 1 {name=l41 lab=cm}
C {lab_pin.sym} 900 630 0 1 {name=l42 lab=padn}
C {lab_pin.sym} 880 600 0 0 {name=l43 lab=vss}
T {R1: 10 k} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M5 W=2 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 30 0 1 {name=l44 lab=tail}
C {lab_pin.sym} 1380 0 0 0 {name=l45 lab=ipcopy}
C {lab_pin.sym} 1420 -30 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l47 lab=vdd}
T {M5: tail, 4 units: about 40 uA at code 16, tracks the code} 1460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M8 W=16 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 330 0 1 {name=l48 lab=dump}
C {lab_pin.sym} 1280 300 0 0 {name=l49 lab=vref}
C {lab_pin.sym} 1320 270 0 1 {name=l50 lab=tail}
C {lab_pin.sym} 1320 300 0 1 {name=l51 lab=tail}
T {M8: input pair near weak inversion for gm} 1360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=M9 W=16 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 330 0 1 {name=l52 lab=sense}
C {lab_pin.sym} 1680 300 0 0 {name=l53 lab=cm}
C {lab_pin.sym} 1720 270 0 1 {name=l54 lab=tail}
C {lab_pin.sym} 1720 300 0 1 {name=l55 lab=tail}
T {M9: input pair; a high CM starves M1b} 1760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M10 W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 570 0 1 {name=l56 lab=dump}
C {lab_pin.sym} 1280 600 0 0 {name=l57 lab=dump}
C {lab_pin.sym} 1320 630 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l59 lab=vss}
T {M10: matches the M11 load} 1360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 850 0 0 {name=M10s W=9 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 820 0 1 {name=l60 lab=dump}
C {lab_pin.sym} 1280 850 0 0 {name=l61 lab=ibias}
C {lab_pin.sym} 1320 880 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1320 850 0 1 {name=l63 lab=vss}
T {M10s: matches M11s} 1360 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M11 W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 570 0 1 {name=l64 lab=sense}
C {lab_pin.sym} 1680 600 0 0 {name=l65 lab=sense}
C {lab_pin.sym} 1720 630 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1720 600 0 1 {name=l67 lab=vss}
T {M11: diode load: low gain, so the amplifier poles sit far above the 10 to 26 MHz crossover} 1760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 850 0 0 {name=M11s W=9 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 820 0 1 {name=l68 lab=sense}
C {lab_pin.sym} 1680 850 0 0 {name=l69 lab=ibias}
C {lab_pin.sym} 1720 880 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1720 850 0 1 {name=l71 lab=vss}
T {M11s: takes half of the side current, so the loop gm doubles} 1760 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M12 W=1 L=0.25 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 570 0 1 {name=l72 lab=pg}
C {lab_pin.sym} 2080 600 0 0 {name=l73 lab=sense}
C {lab_pin.sym} 2120 630 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l75 lab=vss}
T {M12: 2 x M11, 20 uA} 2160 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M13 W=1.5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 330 0 1 {name=l76 lab=pg}
C {lab_pin.sym} 2080 300 0 0 {name=l77 lab=pg}
C {lab_pin.sym} 2120 270 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 2120 300 0 1 {name=l79 lab=vdd}
T {M13: M1b reference diode; L=0.25 keeps the pg node fast} 2160 260 0 0 0.2 0.2 {}
T {The common-mode node (line even mode and pads, about 3.6 pF) is the only slow pole of the loop. M1a carries a fixed copy of the DAC current and the amplifier moves only M1b, so the net current into the node stays within about a third of the bridge current at power-up.} 0 -250 0 0 0.25 0.25 {}
