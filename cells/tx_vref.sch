v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -200 0 0 {name=p1 lab=vref}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=R0
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l4 lab=b1}
C {lab_pin.sym} 0 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vss}
T {R0: units in series, 7 below vref and 29 above: ratio 7/36 = 0.194, so vref follows vdd and not the sheet resistance} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 100 0 0 {name=R1
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l7 lab=b2}
C {lab_pin.sym} 0 130 0 1 {name=l8 lab=b1}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=vss}
T {R1: 22 k unit} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 200 0 0 {name=R2
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l10 lab=b3}
C {lab_pin.sym} 0 230 0 1 {name=l11 lab=b2}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=vss}
T {R2: 22 k unit} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 300 0 0 {name=R3
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l13 lab=b4}
C {lab_pin.sym} 0 330 0 1 {name=l14 lab=b3}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=vss}
T {R3: 22 k unit} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=R4
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l16 lab=b5}
C {lab_pin.sym} 0 430 0 1 {name=l17 lab=b4}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=vss}
T {R4: 22 k unit} 40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 500 0 0 {name=R5
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 470 0 1 {name=l19 lab=b6}
C {lab_pin.sym} 0 530 0 1 {name=l20 lab=b5}
C {lab_pin.sym} -20 500 0 0 {name=l21 lab=vss}
T {R5: 22 k unit} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 600 0 0 {name=R6
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l22 lab=vref}
C {lab_pin.sym} 0 630 0 1 {name=l23 lab=b6}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=vss}
T {R6: 22 k unit} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 700 0 0 {name=R7
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 670 0 1 {name=l25 lab=t1}
C {lab_pin.sym} 0 730 0 1 {name=l26 lab=vref}
C {lab_pin.sym} -20 700 0 0 {name=l27 lab=vss}
T {R7: 22 k unit} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 800 0 0 {name=R8
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l28 lab=t2}
C {lab_pin.sym} 0 830 0 1 {name=l29 lab=t1}
C {lab_pin.sym} -20 800 0 0 {name=l30 lab=vss}
T {R8: 22 k unit} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 900 0 0 {name=R9
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 870 0 1 {name=l31 lab=t3}
C {lab_pin.sym} 0 930 0 1 {name=l32 lab=t2}
C {lab_pin.sym} -20 900 0 0 {name=l33 lab=vss}
T {R9: 22 k unit} 40 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1000 0 0 {name=R10
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 970 0 1 {name=l34 lab=t4}
C {lab_pin.sym} 0 1030 0 1 {name=l35 lab=t3}
C {lab_pin.sym} -20 1000 0 0 {name=l36 lab=vss}
T {R10: 22 k unit} 40 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1100 0 0 {name=R11
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1070 0 1 {name=l37 lab=t5}
C {lab_pin.sym} 0 1130 0 1 {name=l38 lab=t4}
C {lab_pin.sym} -20 1100 0 0 {name=l39 lab=vss}
T {R11: 22 k unit} 40 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 0 0 0 {name=R12
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l40 lab=t6}
C {lab_pin.sym} 300 30 0 1 {name=l41 lab=t5}
C {lab_pin.sym} 280 0 0 0 {name=l42 lab=vss}
T {R12: 22 k unit} 340 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 100 0 0 {name=R13
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 70 0 1 {name=l43 lab=t7}
C {lab_pin.sym} 300 130 0 1 {name=l44 lab=t6}
C {lab_pin.sym} 280 100 0 0 {name=l45 lab=vss}
T {R13: 22 k unit} 340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 200 0 0 {name=R14
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 170 0 1 {name=l46 lab=t8}
C {lab_pin.sym} 300 230 0 1 {name=l47 lab=t7}
C {lab_pin.sym} 280 200 0 0 {name=l48 lab=vss}
T {R14: 22 k unit} 340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 300 0 0 {name=R15
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 270 0 1 {name=l49 lab=t9}
C {lab_pin.sym} 300 330 0 1 {name=l50 lab=t8}
C {lab_pin.sym} 280 300 0 0 {name=l51 lab=vss}
T {R15: 22 k unit} 340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 400 0 0 {name=R16
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 370 0 1 {name=l52 lab=t10}
C {lab_pin.sym} 300 430 0 1 {name=l53 lab=t9}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=vss}
T {R16: 22 k unit} 340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 500 0 0 {name=R17
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 470 0 1 {name=l55 lab=t11}
C {lab_pin.sym} 300 530 0 1 {name=l56 lab=t10}
C {lab_pin.sym} 280 500 0 0 {name=l57 lab=vss}
T {R17: 22 k unit} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 600 0 0 {name=R18
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 570 0 1 {name=l58 lab=t12}
C {lab_pin.sym} 300 630 0 1 {name=l59 lab=t11}
C {lab_pin.sym} 280 600 0 0 {name=l60 lab=vss}
T {R18: 22 k unit} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 700 0 0 {name=R19
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 670 0 1 {name=l61 lab=t13}
C {lab_pin.sym} 300 730 0 1 {name=l62 lab=t12}
C {lab_pin.sym} 280 700 0 0 {name=l63 lab=vss}
T {R19: 22 k unit} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 800 0 0 {name=R20
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 770 0 1 {name=l64 lab=t14}
C {lab_pin.sym} 300 830 0 1 {name=l65 lab=t13}
C {lab_pin.sym} 280 800 0 0 {name=l66 lab=vss}
T {R20: 22 k unit} 340 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 900 0 0 {name=R21
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 870 0 1 {name=l67 lab=t15}
C {lab_pin.sym} 300 930 0 1 {name=l68 lab=t14}
C {lab_pin.sym} 280 900 0 0 {name=l69 lab=vss}
T {R21: 22 k unit} 340 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 1000 0 0 {name=R22
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 970 0 1 {name=l70 lab=t16}
C {lab_pin.sym} 300 1030 0 1 {name=l71 lab=t15}
C {lab_pin.sym} 280 1000 0 0 {name=l72 lab=vss}
T {R22: 22 k unit} 340 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 1100 0 0 {name=R23
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 1070 0 1 {name=l73 lab=t17}
C {lab_pin.sym} 300 1130 0 1 {name=l74 lab=t16}
C {lab_pin.sym} 280 1100 0 0 {name=l75 lab=vss}
T {R23: 22 k unit} 340 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 0 0 0 {name=R24
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l76 lab=t18}
C {lab_pin.sym} 600 30 0 1 {name=l77 lab=t17}
C {lab_pin.sym} 580 0 0 0 {name=l78 lab=vss}
T {R24: 22 k unit} 640 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 100 0 0 {name=R25
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 70 0 1 {name=l79 lab=t19}
C {lab_pin.sym} 600 130 0 1 {name=l80 lab=t18}
C {lab_pin.sym} 580 100 0 0 {name=l81 lab=vss}
T {R25: 22 k unit} 640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 200 0 0 {name=R26
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l82 lab=t20}
C {lab_pin.sym} 600 230 0 1 {name=l83 lab=t19}
C {lab_pin.sym} 580 200 0 0 {name=l84 lab=vss}
T {R26: 22 k unit} 640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 300 0 0 {name=R27
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 270 0 1 {name=l85 lab=t21}
C {lab_pin.sym} 600 330 0 1 {name=l86 lab=t20}
C {lab_pin.sym} 580 300 0 0 {name=l87 lab=vss}
T {R27: 22 k unit} 640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 400 0 0 {name=R28
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 370 0 1 {name=l88 lab=t22}
C {lab_pin.sym} 600 430 0 1 {name=l89 lab=t21}
C {lab_pin.sym} 580 400 0 0 {name=l90 lab=vss}
T {R28: 22 k unit} 640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 500 0 0 {name=R29
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 470 0 1 {name=l91 lab=t23}
C {lab_pin.sym} 600 530 0 1 {name=l92 lab=t22}
C {lab_pin.sym} 580 500 0 0 {name=l93 lab=vss}
T {R29: 22 k unit} 640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 600 0 0 {name=R30
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 1 {name=l94 lab=t24}
C {lab_pin.sym} 600 630 0 1 {name=l95 lab=t23}
C {lab_pin.sym} 580 600 0 0 {name=l96 lab=vss}
T {R30: 22 k unit} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 700 0 0 {name=R31
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 670 0 1 {name=l97 lab=t25}
C {lab_pin.sym} 600 730 0 1 {name=l98 lab=t24}
C {lab_pin.sym} 580 700 0 0 {name=l99 lab=vss}
T {R31: 22 k unit} 640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 800 0 0 {name=R32
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 770 0 1 {name=l100 lab=t26}
C {lab_pin.sym} 600 830 0 1 {name=l101 lab=t25}
C {lab_pin.sym} 580 800 0 0 {name=l102 lab=vss}
T {R32: 22 k unit} 640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 900 0 0 {name=R33
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 870 0 1 {name=l103 lab=t27}
C {lab_pin.sym} 600 930 0 1 {name=l104 lab=t26}
C {lab_pin.sym} 580 900 0 0 {name=l105 lab=vss}
T {R33: 22 k unit} 640 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1000 0 0 {name=R34
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 970 0 1 {name=l106 lab=t28}
C {lab_pin.sym} 600 1030 0 1 {name=l107 lab=t27}
C {lab_pin.sym} 580 1000 0 0 {name=l108 lab=vss}
T {R34: 22 k unit} 640 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1100 0 0 {name=R35
L=3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1070 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 600 1130 0 1 {name=l110 lab=t28}
C {lab_pin.sym} 580 1100 0 0 {name=l111 lab=vss}
T {R35: 22 k unit} 640 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l112 lab=vref}
C {lab_pin.sym} 1200 30 0 1 {name=l113 lab=vss}
T {C1: 0.3 pF: decouples vref, 37 ns with the 123 k divider} 1240 -40 0 0 0.2 0.2 {}
