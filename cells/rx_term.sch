v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=Rp0[9:0]
L=10.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=padp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=cm}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {fixed part of the leg: 10 units of 5.73 x 10.9 um, 69 ohm; code 0 is +38%} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 200 0 0 {name=Rp1
L=10.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l4 lab=padp}
C {lab_pin.sym} 0 230 0 1 {name=l5 lab=p0}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vss}
T {trim bit 0: 1 unit(s) of 690 ohm; steps span ss x1.19 to ff x0.84} 30 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mp1 W=15 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l7 lab=p0}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=trim[0]}
C {lab_pin.sym} 320 230 0 1 {name=l9 lab=cm}
C {lab_pin.sym} 320 200 0 1 {name=l10 lab=vss}
T {1 x 15 um; Ron about 10% of its branch at 260-450 mV CM} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 450 0 0 {name=Rp2[1:0]
L=10.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 420 0 1 {name=l11 lab=padp}
C {lab_pin.sym} 0 480 0 1 {name=l12 lab=p1}
C {lab_pin.sym} -20 450 0 0 {name=l13 lab=vss}
T {trim bit 1: 2 unit(s) of 690 ohm; steps span ss x1.19 to ff x0.84} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=Mp2 W=15 L=0.15 nf=4 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 420 0 1 {name=l14 lab=p1}
C {lab_pin.sym} 280 450 0 0 {name=l15 lab=trim[1]}
C {lab_pin.sym} 320 480 0 1 {name=l16 lab=cm}
C {lab_pin.sym} 320 450 0 1 {name=l17 lab=vss}
T {2 x 15 um; Ron about 10% of its branch at 260-450 mV CM} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 700 0 0 {name=Rp3[3:0]
L=10.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 670 0 1 {name=l18 lab=padp}
C {lab_pin.sym} 0 730 0 1 {name=l19 lab=p2}
C {lab_pin.sym} -20 700 0 0 {name=l20 lab=vss}
T {trim bit 2: 4 unit(s) of 690 ohm; steps span ss x1.19 to ff x0.84} 30 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=Mp3 W=15 L=0.15 nf=4 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 670 0 1 {name=l21 lab=p2}
C {lab_pin.sym} 280 700 0 0 {name=l22 lab=trim[2]}
C {lab_pin.sym} 320 730 0 1 {name=l23 lab=cm}
C {lab_pin.sym} 320 700 0 1 {name=l24 lab=vss}
T {4 x 15 um; Ron about 10% of its branch at 260-450 mV CM} 360 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 0 0 0 {name=Rn0[9:0]
L=10.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l25 lab=padn}
C {lab_pin.sym} 1200 30 0 1 {name=l26 lab=cm}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=vss}
T {fixed part of the leg: 10 units of 5.73 x 10.9 um, 69 ohm; code 0 is +38%} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 200 0 0 {name=Rn1
L=10.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l28 lab=padn}
C {lab_pin.sym} 1200 230 0 1 {name=l29 lab=n0}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=vss}
T {trim bit 0: 1 unit(s) of 690 ohm; steps span ss x1.19 to ff x0.84} 1230 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mn1 W=15 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 170 0 1 {name=l31 lab=n0}
C {lab_pin.sym} 1480 200 0 0 {name=l32 lab=trim[0]}
C {lab_pin.sym} 1520 230 0 1 {name=l33 lab=cm}
C {lab_pin.sym} 1520 200 0 1 {name=l34 lab=vss}
T {1 x 15 um; Ron about 10% of its branch at 260-450 mV CM} 1560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 450 0 0 {name=Rn2[1:0]
L=10.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 420 0 1 {name=l35 lab=padn}
C {lab_pin.sym} 1200 480 0 1 {name=l36 lab=n1}
C {lab_pin.sym} 1180 450 0 0 {name=l37 lab=vss}
T {trim bit 1: 2 unit(s) of 690 ohm; steps span ss x1.19 to ff x0.84} 1230 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=Mn2 W=15 L=0.15 nf=4 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 420 0 1 {name=l38 lab=n1}
C {lab_pin.sym} 1480 450 0 0 {name=l39 lab=trim[1]}
C {lab_pin.sym} 1520 480 0 1 {name=l40 lab=cm}
C {lab_pin.sym} 1520 450 0 1 {name=l41 lab=vss}
T {2 x 15 um; Ron about 10% of its branch at 260-450 mV CM} 1560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 700 0 0 {name=Rn3[3:0]
L=10.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 670 0 1 {name=l42 lab=padn}
C {lab_pin.sym} 1200 730 0 1 {name=l43 lab=n2}
C {lab_pin.sym} 1180 700 0 0 {name=l44 lab=vss}
T {trim bit 2: 4 unit(s) of 690 ohm; steps span ss x1.19 to ff x0.84} 1230 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=Mn3 W=15 L=0.15 nf=4 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 670 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 1480 700 0 0 {name=l46 lab=trim[2]}
C {lab_pin.sym} 1520 730 0 1 {name=l47 lab=cm}
C {lab_pin.sym} 1520 700 0 1 {name=l48 lab=vss}
T {4 x 15 um; Ron about 10% of its branch at 260-450 mV CM} 1560 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 1 {name=l49 lab=cm}
C {lab_pin.sym} 700 -170 0 1 {name=l50 lab=vss}
T {3 pF centre-tap bypass; even-mode return for the line, no DC path} 730 -210 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=padp}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=padn}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=cm}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=trim[2:0]}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
