v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM, EVALUATES WHILE CK IS LOW} -400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 W=18 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=ck}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {clocked tail, on while ck is low; 18 um so the core keeps its speed at ss against the drawn wiring} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=M2 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -420 0 1 {name=l5 lab=pa}
C {lab_pin.sym} 20 -480 0 1 {name=l6 lab=tail}
C {lab_pin.sym} -20 -450 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 20 -450 0 1 {name=l8 lab=vdd}
T {input pair, lvt for the 0.47 V input CM; two inputs load the preamp with about 7 fF} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -450 0 0 {name=M3 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -420 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 420 -480 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 380 -450 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 420 -450 0 1 {name=l12 lab=vdd}
T {matches M2} 460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M56 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -270 0 1 {name=l305 lab=pb}
C {lab_pin.sym} 820 -330 0 1 {name=l306 lab=pb}
C {lab_pin.sym} 780 -300 0 0 {name=l307 lab=inp}
C {lab_pin.sym} 820 -300 0 1 {name=l308 lab=vdd}
T {kickback neutraliser, pb onto inp; half of M2, so its channel charge matches M2's gate-drain charge} 860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=M57 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -270 0 1 {name=l309 lab=pa}
C {lab_pin.sym} 2020 -330 0 1 {name=l310 lab=pa}
C {lab_pin.sym} 1980 -300 0 0 {name=l311 lab=inn}
C {lab_pin.sym} 2020 -300 0 1 {name=l312 lab=vdd}
T {matches M56, pa onto inn} 2060 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=oa}
C {lab_pin.sym} 20 -330 0 1 {name=l14 lab=pa}
C {lab_pin.sym} -20 -300 0 0 {name=l15 lab=ob}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=vdd}
T {cross-coupled PMOS of the latch, 1.5 times the first drawing's so the latch regenerates faster than its wiring slows it} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M5 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -270 0 1 {name=l17 lab=ob}
C {lab_pin.sym} 420 -330 0 1 {name=l18 lab=pb}
C {lab_pin.sym} 380 -300 0 0 {name=l19 lab=oa}
C {lab_pin.sym} 420 -300 0 1 {name=l20 lab=vdd}
T {matches M4} 460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=M6 W=2.25 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -180 0 1 {name=l21 lab=oa}
C {lab_pin.sym} 20 -120 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 -150 0 0 {name=l23 lab=ob}
C {lab_pin.sym} 20 -150 0 1 {name=l24 lab=vss}
T {cross-coupled NMOS, lvt so regeneration starts at a low output CM; scaled with M4} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=M7 W=2.25 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -180 0 1 {name=l25 lab=ob}
C {lab_pin.sym} 420 -120 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 380 -150 0 0 {name=l27 lab=oa}
C {lab_pin.sym} 420 -150 0 1 {name=l28 lab=vss}
T {matches M6} 460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -450 0 0 {name=M8 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -480 0 1 {name=l29 lab=pa}
C {lab_pin.sym} 820 -420 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 780 -450 0 0 {name=l31 lab=ck}
C {lab_pin.sym} 820 -450 0 1 {name=l32 lab=vss}
T {reset to vss while ck is high} 860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -450 0 0 {name=M9 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -480 0 1 {name=l33 lab=pb}
C {lab_pin.sym} 1120 -420 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1080 -450 0 0 {name=l35 lab=ck}
C {lab_pin.sym} 1120 -450 0 1 {name=l36 lab=vss}
T {reset to vss while ck is high} 1160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -450 0 0 {name=M10 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -480 0 1 {name=l37 lab=oa}
C {lab_pin.sym} 1420 -420 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1380 -450 0 0 {name=l39 lab=ck}
C {lab_pin.sym} 1420 -450 0 1 {name=l40 lab=vss}
T {reset to vss while ck is high} 1460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -450 0 0 {name=M11 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -480 0 1 {name=l41 lab=ob}
C {lab_pin.sym} 1720 -420 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1680 -450 0 0 {name=l43 lab=ck}
C {lab_pin.sym} 1720 -450 0 1 {name=l44 lab=vss}
T {reset to vss while ck is high} 1760 -460 0 0 0.2 0.2 {}
T {SR LATCH, HOLDS Q THROUGH RESET} -400 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=l45 lab=sa}
C {lab_pin.sym} 20 70 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l47 lab=oa}
C {lab_pin.sym} 20 100 0 1 {name=l48 lab=vdd}
T {isolating inverter, same load on oa and ob in every state} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 220 0 1 {name=l49 lab=sa}
C {lab_pin.sym} 20 280 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l51 lab=oa}
C {lab_pin.sym} 20 250 0 1 {name=l52 lab=vss}
T {inverter pull-down, light load on the StrongARM} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 130 0 1 {name=l53 lab=sb}
C {lab_pin.sym} 1420 70 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1380 100 0 0 {name=l55 lab=ob}
C {lab_pin.sym} 1420 100 0 1 {name=l56 lab=vdd}
T {isolating inverter, same load on oa and ob in every state} 1460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 220 0 1 {name=l57 lab=sb}
C {lab_pin.sym} 1420 280 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1380 250 0 0 {name=l59 lab=ob}
C {lab_pin.sym} 1420 250 0 1 {name=l60 lab=vss}
T {inverter pull-down, light load on the StrongARM} 1460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 130 0 1 {name=l61 lab=latch}
C {lab_pin.sym} 420 70 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l63 lab=sb}
C {lab_pin.sym} 420 100 0 1 {name=l64 lab=vdd}
T {NAND latch, light load so it flips inside the evaluation phase} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 130 0 1 {name=l65 lab=latch}
C {lab_pin.sym} 820 70 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=l67 lab=latchb}
C {lab_pin.sym} 820 100 0 1 {name=l68 lab=vdd}
T {second NAND input} 860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 220 0 1 {name=l69 lab=latch}
C {lab_pin.sym} 420 280 0 1 {name=l70 lab=xl}
C {lab_pin.sym} 380 250 0 0 {name=l71 lab=sb}
C {lab_pin.sym} 420 250 0 1 {name=l72 lab=vss}
T {NAND series pull-down} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 220 0 1 {name=l73 lab=xl}
C {lab_pin.sym} 820 280 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 780 250 0 0 {name=l75 lab=latchb}
C {lab_pin.sym} 820 250 0 1 {name=l76 lab=vss}
T {NAND series pull-down} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 130 0 1 {name=l77 lab=latchb}
C {lab_pin.sym} 1820 70 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l79 lab=sa}
C {lab_pin.sym} 1820 100 0 1 {name=l80 lab=vdd}
T {NAND latch, light load so it flips inside the evaluation phase} 1860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 130 0 1 {name=l81 lab=latchb}
C {lab_pin.sym} 2220 70 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2180 100 0 0 {name=l83 lab=latch}
C {lab_pin.sym} 2220 100 0 1 {name=l84 lab=vdd}
T {second NAND input} 2260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 220 0 1 {name=l85 lab=latchb}
C {lab_pin.sym} 1820 280 0 1 {name=l86 lab=xlb}
C {lab_pin.sym} 1780 250 0 0 {name=l87 lab=sa}
C {lab_pin.sym} 1820 250 0 1 {name=l88 lab=vss}
T {NAND series pull-down} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 220 0 1 {name=l89 lab=xlb}
C {lab_pin.sym} 2220 280 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2180 250 0 0 {name=l91 lab=latch}
C {lab_pin.sym} 2220 250 0 1 {name=l92 lab=vss}
T {NAND series pull-down} 2260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 100 0 0 {name=M24 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 130 0 1 {name=l93 lab=q}
C {lab_pin.sym} 3220 70 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 3180 100 0 0 {name=l95 lab=latchb}
C {lab_pin.sym} 3220 100 0 1 {name=l96 lab=vdd}
T {output driver for the 10 fF latch input and 10 fF wire} 3260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 250 0 0 {name=M25 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 220 0 1 {name=l97 lab=q}
C {lab_pin.sym} 3220 280 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 3180 250 0 0 {name=l99 lab=latchb}
C {lab_pin.sym} 3220 250 0 1 {name=l100 lab=vss}
T {output pull-down, half the pull-up} 3260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 100 0 0 {name=M26 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 130 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 3620 70 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 3580 100 0 0 {name=l103 lab=latch}
C {lab_pin.sym} 3620 100 0 1 {name=l104 lab=vdd}
T {output driver for the 10 fF latch input and 10 fF wire} 3660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 250 0 0 {name=M27 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 220 0 1 {name=l105 lab=qb}
C {lab_pin.sym} 3620 280 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 3580 250 0 0 {name=l107 lab=latch}
C {lab_pin.sym} 3620 250 0 1 {name=l108 lab=vss}
T {output pull-down, half the pull-up} 3660 240 0 0 0.2 0.2 {}
T {OFFSET TRIM} -400 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M28 W=1.8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 530 0 1 {name=l109 lab=pa}
C {lab_pin.sym} 20 470 0 1 {name=l110 lab=tail}
C {lab_pin.sym} -20 500 0 0 {name=l111 lab=vtrima}
C {lab_pin.sym} 20 500 0 1 {name=l112 lab=vdd}
T {trim pair, 0.45 of the input pair width: 1.4 mV a code at the pads at tt, 40 mV range at ff} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=M29 W=1.8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 530 0 1 {name=l113 lab=pb}
C {lab_pin.sym} 420 470 0 1 {name=l114 lab=tail}
C {lab_pin.sym} 380 500 0 0 {name=l115 lab=vtrimb}
C {lab_pin.sym} 420 500 0 1 {name=l116 lab=vdd}
T {matches the other trim device} 460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=M30 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 530 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 820 470 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l119 lab=vtrima}
C {lab_pin.sym} 820 500 0 1 {name=l120 lab=vdd}
T {gate cap, about 100 fF, holds the trim gate against the kick from pa through the trim pair; 34 fF left a memory of the last decision} 860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M31 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 530 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1220 470 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l123 lab=vtrimb}
C {lab_pin.sym} 1220 500 0 1 {name=l124 lab=vdd}
T {matches the other cap} 1260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 680 0 1 {name=l125 lab=trimb[0]}
C {lab_pin.sym} 20 620 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} -20 650 0 0 {name=l127 lab=trim[0]}
C {lab_pin.sym} 20 650 0 1 {name=l128 lab=vdd}
T {static inverter, minimum size} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=trimb[0]}
C {lab_pin.sym} 20 830 0 1 {name=l130 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l131 lab=trim[0]}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vss}
T {static inverter, minimum size} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 980 0 1 {name=l133 lab=leg[0]}
C {lab_pin.sym} 20 920 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} -20 950 0 0 {name=l135 lab=trimb[0]}
C {lab_pin.sym} 20 950 0 1 {name=l136 lab=vdd}
T {leg driver, far below the 400 k leg} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 1 {name=l137 lab=leg[0]}
C {lab_pin.sym} 20 1130 0 1 {name=l138 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l139 lab=trimb[0]}
C {lab_pin.sym} 20 1100 0 1 {name=l140 lab=vss}
T {leg driver, far below the 400 k leg} 60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 650 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 680 0 1 {name=l141 lab=trimb[1]}
C {lab_pin.sym} 420 620 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 380 650 0 0 {name=l143 lab=trim[1]}
C {lab_pin.sym} 420 650 0 1 {name=l144 lab=vdd}
T {static inverter, minimum size} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 770 0 1 {name=l145 lab=trimb[1]}
C {lab_pin.sym} 420 830 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l147 lab=trim[1]}
C {lab_pin.sym} 420 800 0 1 {name=l148 lab=vss}
T {static inverter, minimum size} 460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 950 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 980 0 1 {name=l149 lab=leg[1]}
C {lab_pin.sym} 420 920 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 380 950 0 0 {name=l151 lab=trimb[1]}
C {lab_pin.sym} 420 950 0 1 {name=l152 lab=vdd}
T {leg driver, far below the 400 k leg} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1070 0 1 {name=l153 lab=leg[1]}
C {lab_pin.sym} 420 1130 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 380 1100 0 0 {name=l155 lab=trimb[1]}
C {lab_pin.sym} 420 1100 0 1 {name=l156 lab=vss}
T {leg driver, far below the 400 k leg} 460 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 650 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 680 0 1 {name=l157 lab=trimb[2]}
C {lab_pin.sym} 820 620 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 780 650 0 0 {name=l159 lab=trim[2]}
C {lab_pin.sym} 820 650 0 1 {name=l160 lab=vdd}
T {static inverter, minimum size} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 770 0 1 {name=l161 lab=trimb[2]}
C {lab_pin.sym} 820 830 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l163 lab=trim[2]}
C {lab_pin.sym} 820 800 0 1 {name=l164 lab=vss}
T {static inverter, minimum size} 860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 950 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 980 0 1 {name=l165 lab=leg[2]}
C {lab_pin.sym} 820 920 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 780 950 0 0 {name=l167 lab=trimb[2]}
C {lab_pin.sym} 820 950 0 1 {name=l168 lab=vdd}
T {leg driver, far below the 400 k leg} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1070 0 1 {name=l169 lab=leg[2]}
C {lab_pin.sym} 820 1130 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 780 1100 0 0 {name=l171 lab=trimb[2]}
C {lab_pin.sym} 820 1100 0 1 {name=l172 lab=vss}
T {leg driver, far below the 400 k leg} 860 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 650 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 680 0 1 {name=l173 lab=trimb[3]}
C {lab_pin.sym} 1220 620 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 1180 650 0 0 {name=l175 lab=trim[3]}
C {lab_pin.sym} 1220 650 0 1 {name=l176 lab=vdd}
T {static inverter, minimum size} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 770 0 1 {name=l177 lab=trimb[3]}
C {lab_pin.sym} 1220 830 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l179 lab=trim[3]}
C {lab_pin.sym} 1220 800 0 1 {name=l180 lab=vss}
T {static inverter, minimum size} 1260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 950 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 980 0 1 {name=l181 lab=leg[3]}
C {lab_pin.sym} 1220 920 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1180 950 0 0 {name=l183 lab=trimb[3]}
C {lab_pin.sym} 1220 950 0 1 {name=l184 lab=vdd}
T {leg driver, far below the 400 k leg} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1070 0 1 {name=l185 lab=leg[3]}
C {lab_pin.sym} 1220 1130 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1180 1100 0 0 {name=l187 lab=trimb[3]}
C {lab_pin.sym} 1220 1100 0 1 {name=l188 lab=vss}
T {leg driver, far below the 400 k leg} 1260 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 650 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 680 0 1 {name=l189 lab=trimb[4]}
C {lab_pin.sym} 1620 620 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 1580 650 0 0 {name=l191 lab=trim[4]}
C {lab_pin.sym} 1620 650 0 1 {name=l192 lab=vdd}
T {static inverter, minimum size} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 770 0 1 {name=l193 lab=trimb[4]}
C {lab_pin.sym} 1620 830 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l195 lab=trim[4]}
C {lab_pin.sym} 1620 800 0 1 {name=l196 lab=vss}
T {static inverter, minimum size} 1660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 950 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 980 0 1 {name=l197 lab=leg[4]}
C {lab_pin.sym} 1620 920 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 1580 950 0 0 {name=l199 lab=trimb[4]}
C {lab_pin.sym} 1620 950 0 1 {name=l200 lab=vdd}
T {leg driver, far below the 400 k leg} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1070 0 1 {name=l201 lab=leg[4]}
C {lab_pin.sym} 1620 1130 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=l203 lab=trimb[4]}
C {lab_pin.sym} 1620 1100 0 1 {name=l204 lab=vss}
T {leg driver, far below the 400 k leg} 1660 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 650 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 680 0 1 {name=l205 lab=trimb[5]}
C {lab_pin.sym} 2020 620 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 1980 650 0 0 {name=l207 lab=trim[5]}
C {lab_pin.sym} 2020 650 0 1 {name=l208 lab=vdd}
T {static inverter, minimum size} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 770 0 1 {name=l209 lab=trimb[5]}
C {lab_pin.sym} 2020 830 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1980 800 0 0 {name=l211 lab=trim[5]}
C {lab_pin.sym} 2020 800 0 1 {name=l212 lab=vss}
T {static inverter, minimum size} 2060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 950 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 980 0 1 {name=l213 lab=leg[5]}
C {lab_pin.sym} 2020 920 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 1980 950 0 0 {name=l215 lab=trimb[5]}
C {lab_pin.sym} 2020 950 0 1 {name=l216 lab=vdd}
T {leg driver, far below the 400 k leg} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1070 0 1 {name=l217 lab=leg[5]}
C {lab_pin.sym} 2020 1130 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1980 1100 0 0 {name=l219 lab=trimb[5]}
C {lab_pin.sym} 2020 1100 0 1 {name=l220 lab=vss}
T {leg driver, far below the 400 k leg} 2060 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1300 0 0 {name=R1 L=54.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 1 {name=l221 lab=leg[0]}
C {lab_pin.sym} 0 1330 0 1 {name=l222 lab=laddera[0]}
C {lab_pin.sym} -20 1300 0 0 {name=l223 lab=vss}
T {ladder a, 2R leg, 400 k} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1500 0 0 {name=R2 L=27.14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 1 {name=l224 lab=laddera[0]}
C {lab_pin.sym} 0 1530 0 1 {name=l225 lab=laddera[1]}
C {lab_pin.sym} -20 1500 0 0 {name=l226 lab=vss}
T {R, 200 k} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 1300 0 0 {name=R3 L=54.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1270 0 1 {name=l227 lab=leg[1]}
C {lab_pin.sym} 300 1330 0 1 {name=l228 lab=laddera[1]}
C {lab_pin.sym} 280 1300 0 0 {name=l229 lab=vss}
T {ladder a, 2R leg, 400 k} 340 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 1500 0 0 {name=R4 L=27.14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1470 0 1 {name=l230 lab=laddera[1]}
C {lab_pin.sym} 300 1530 0 1 {name=l231 lab=laddera[2]}
C {lab_pin.sym} 280 1500 0 0 {name=l232 lab=vss}
T {R, 200 k} 340 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1300 0 0 {name=R5 L=54.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1270 0 1 {name=l233 lab=leg[2]}
C {lab_pin.sym} 600 1330 0 1 {name=l234 lab=laddera[2]}
C {lab_pin.sym} 580 1300 0 0 {name=l235 lab=vss}
T {ladder a, 2R leg, 400 k} 640 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1500 0 0 {name=R6 L=27.14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1470 0 1 {name=l236 lab=laddera[2]}
C {lab_pin.sym} 600 1530 0 1 {name=l237 lab=laddera[3]}
C {lab_pin.sym} 580 1500 0 0 {name=l238 lab=vss}
T {R, 200 k} 640 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 1300 0 0 {name=R7 L=54.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1270 0 1 {name=l239 lab=leg[3]}
C {lab_pin.sym} 900 1330 0 1 {name=l240 lab=laddera[3]}
C {lab_pin.sym} 880 1300 0 0 {name=l241 lab=vss}
T {ladder a, 2R leg, 400 k} 940 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 1500 0 0 {name=R8 L=27.14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1470 0 1 {name=l242 lab=laddera[3]}
C {lab_pin.sym} 900 1530 0 1 {name=l243 lab=laddera[4]}
C {lab_pin.sym} 880 1500 0 0 {name=l244 lab=vss}
T {R, 200 k} 940 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1300 0 0 {name=R9 L=54.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1270 0 1 {name=l245 lab=leg[4]}
C {lab_pin.sym} 1200 1330 0 1 {name=l246 lab=laddera[4]}
C {lab_pin.sym} 1180 1300 0 0 {name=l247 lab=vss}
T {ladder a, 2R leg, 400 k} 1240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1500 0 0 {name=R10 L=27.14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1470 0 1 {name=l248 lab=laddera[4]}
C {lab_pin.sym} 1200 1530 0 1 {name=l249 lab=vtrima}
C {lab_pin.sym} 1180 1500 0 0 {name=l250 lab=vss}
T {R, 200 k} 1240 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 1300 0 0 {name=R11 L=54.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1270 0 1 {name=l251 lab=leg[5]}
C {lab_pin.sym} 1500 1330 0 1 {name=l252 lab=vtrima}
C {lab_pin.sym} 1480 1300 0 0 {name=l253 lab=vss}
T {ladder a, 2R leg, 400 k} 1540 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1300 0 0 {name=R12 L=54.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1270 0 1 {name=l254 lab=laddera[0]}
C {lab_pin.sym} 1800 1330 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1780 1300 0 0 {name=l256 lab=vss}
T {termination 2R to vss} 1840 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1300 0 0 {name=R13 L=7.1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1270 0 1 {name=l257 lab=vtrima}
C {lab_pin.sym} 2100 1330 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 2080 1300 0 0 {name=l259 lab=vss}
T {attenuator to vss, 0.26R: gain 1/6 with the leg to vdd} 2140 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 1300 0 0 {name=R14 L=23.27 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1270 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 2400 1330 0 1 {name=l261 lab=vtrima}
C {lab_pin.sym} 2380 1300 0 0 {name=l262 lab=vss}
T {attenuator to vdd, 0.86R: 0.35 V at code 0} 2440 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1800 0 0 {name=R15 L=54.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 1 {name=l263 lab=trimb[0]}
C {lab_pin.sym} 0 1830 0 1 {name=l264 lab=ladderb[0]}
C {lab_pin.sym} -20 1800 0 0 {name=l265 lab=vss}
T {ladder b, 2R leg, 400 k} 40 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2000 0 0 {name=R16 L=27.14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 1 {name=l266 lab=ladderb[0]}
C {lab_pin.sym} 0 2030 0 1 {name=l267 lab=ladderb[1]}
C {lab_pin.sym} -20 2000 0 0 {name=l268 lab=vss}
T {R, 200 k} 40 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 1800 0 0 {name=R17 L=54.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1770 0 1 {name=l269 lab=trimb[1]}
C {lab_pin.sym} 300 1830 0 1 {name=l270 lab=ladderb[1]}
C {lab_pin.sym} 280 1800 0 0 {name=l271 lab=vss}
T {ladder b, 2R leg, 400 k} 340 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 2000 0 0 {name=R18 L=27.14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1970 0 1 {name=l272 lab=ladderb[1]}
C {lab_pin.sym} 300 2030 0 1 {name=l273 lab=ladderb[2]}
C {lab_pin.sym} 280 2000 0 0 {name=l274 lab=vss}
T {R, 200 k} 340 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1800 0 0 {name=R19 L=54.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1770 0 1 {name=l275 lab=trimb[2]}
C {lab_pin.sym} 600 1830 0 1 {name=l276 lab=ladderb[2]}
C {lab_pin.sym} 580 1800 0 0 {name=l277 lab=vss}
T {ladder b, 2R leg, 400 k} 640 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 2000 0 0 {name=R20 L=27.14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1970 0 1 {name=l278 lab=ladderb[2]}
C {lab_pin.sym} 600 2030 0 1 {name=l279 lab=ladderb[3]}
C {lab_pin.sym} 580 2000 0 0 {name=l280 lab=vss}
T {R, 200 k} 640 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 1800 0 0 {name=R21 L=54.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1770 0 1 {name=l281 lab=trimb[3]}
C {lab_pin.sym} 900 1830 0 1 {name=l282 lab=ladderb[3]}
C {lab_pin.sym} 880 1800 0 0 {name=l283 lab=vss}
T {ladder b, 2R leg, 400 k} 940 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 2000 0 0 {name=R22 L=27.14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1970 0 1 {name=l284 lab=ladderb[3]}
C {lab_pin.sym} 900 2030 0 1 {name=l285 lab=ladderb[4]}
C {lab_pin.sym} 880 2000 0 0 {name=l286 lab=vss}
T {R, 200 k} 940 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1800 0 0 {name=R23 L=54.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1770 0 1 {name=l287 lab=trimb[4]}
C {lab_pin.sym} 1200 1830 0 1 {name=l288 lab=ladderb[4]}
C {lab_pin.sym} 1180 1800 0 0 {name=l289 lab=vss}
T {ladder b, 2R leg, 400 k} 1240 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 2000 0 0 {name=R24 L=27.14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1970 0 1 {name=l290 lab=ladderb[4]}
C {lab_pin.sym} 1200 2030 0 1 {name=l291 lab=vtrimb}
C {lab_pin.sym} 1180 2000 0 0 {name=l292 lab=vss}
T {R, 200 k} 1240 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 1800 0 0 {name=R25 L=54.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1770 0 1 {name=l293 lab=trimb[5]}
C {lab_pin.sym} 1500 1830 0 1 {name=l294 lab=vtrimb}
C {lab_pin.sym} 1480 1800 0 0 {name=l295 lab=vss}
T {ladder b, 2R leg, 400 k} 1540 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1800 0 0 {name=R26 L=54.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1770 0 1 {name=l296 lab=ladderb[0]}
C {lab_pin.sym} 1800 1830 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 1780 1800 0 0 {name=l298 lab=vss}
T {termination 2R to vdd} 1840 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1800 0 0 {name=R27 L=7.1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1770 0 1 {name=l299 lab=vtrimb}
C {lab_pin.sym} 2100 1830 0 1 {name=l300 lab=vss}
C {lab_pin.sym} 2080 1800 0 0 {name=l301 lab=vss}
T {attenuator to vss, 0.26R: gain 1/6 with the leg to vdd} 2140 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 1800 0 0 {name=R28 L=23.27 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1770 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 2400 1830 0 1 {name=l303 lab=vtrimb}
C {lab_pin.sym} 2380 1800 0 0 {name=l304 lab=vss}
T {attenuator to vdd, 0.86R: 0.35 V at code 0} 2440 1790 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ck}
C {opin.sym} -400 -280 0 0 {name=p4 lab=q}
C {opin.sym} -400 -240 0 0 {name=p5 lab=qb}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=trim[5:0]}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
