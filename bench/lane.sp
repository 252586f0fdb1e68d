lane transient through pads and channel with the aggressor switching
* The 1e12 ohm shunts keep the operating point's first Newton step from overflowing in
* clk_buffer's bias resistor at ss, which the log check fails; they draw under 2 pA a node.
.option klu rshunt=1e12
.include stimulus.spice

* SUPPLIES
* One source for each part whose energy is reported; the aggressor and the other
* lanes' delay-line loads are not part of the lane's energy.
vtx vddtx 0 {vdd}
vck vddck 0 {vdd}
vrx vddrx 0 {vdd}
vcl vddcl 0 {vdd}
vag vddag 0 {vdd}
vld vddld 0 {vdd}

* REFERENCE CURRENTS
* Each is drawn from the supply of the part that uses it.
iref_tx vddtx iref_tx 20u
iref_ag vddag iref_ag 20u
iref_cl vddcl iref_cl 20u
ibias_rx vddrx ibias_rx 20u
idelay_rx vddrx dbias_rx 20u
ibias_cl vddcl ibias_cl 20u
ibias_ag vddag ibias_ag 20u

* DATA LANE TRANSMITTER AND AGGRESSOR
xtx d7 d6 d5 d4 d3 d2 d1 d0 ck1g ck1gb ck500 ck500b ck250 ck250b
+ 0 c4 c3 c2 c1 c0 iref_tx np nn vddtx vddck 0 tx_lane
xagg agd 0 c4 c3 c2 c1 c0 iref_ag ap an vddag 0 tx_driver

* PACKAGE
xch np nn ap an fp fn fap fan 0 channel4
xcch cnp cnn cfp cfn 0 channel2

* AGGRESSOR RECEIVER
xpadfap fap vddag 0 pad_esd
xpadfan fan vddag 0 pad_esd
xaterm fap fan acm t2 t1 t0 vddag 0 rx_term
xapre fap fan aslp asln ibias_ag vddag 0 rx_preamp

* DATA LANE RECEIVER
xrx fp fn t2 t1 t0 ibias_rx te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0
+ ckp dc5 dc4 dc3 dc2 dc1 dc0 dbias_rx rst q7 q6 q5 q4 q3 q2 q1 q0 rck250 vddrx 0 rx_lane
cload_q7 q7 0 5f
cload_q6 q6 0 5f
cload_q5 q5 0 5f
cload_q4 q4 0 5f
cload_q3 q3 0 5f
cload_q2 q2 0 5f
cload_q1 q1 0 5f
cload_q0 q0 0 5f
cload_rck250 rck250 0 10f

* CLOCK LANE
xctx ck1g ck1gb cidle c4 c3 c2 c1 c0 iref_cl cnp cnn vddcl 0 clock_tx
xcrx cfp cfn t2 t1 t0 ibias_cl ckp ckn vddcl 0 clock_rx

* OTHER SEVEN LANES
* Each is the input stage of its delay line (the same devices as rx_delay's first inverter)
* with that stage's own load; the clock runs about 1 mm past eight lanes.
.subckt delay_input in vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 m=1
xmn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
cload out vss 4f
.ends delay_input
xload1 ckp vddld 0 delay_input
xload2 ckp vddld 0 delay_input
xload3 ckp vddld 0 delay_input
xload4 ckp vddld 0 delay_input
xload5 ckp vddld 0 delay_input
xload6 ckp vddld 0 delay_input
xload7 ckp vddld 0 delay_input
cwire_ckp ckp 0 200f
cwire_ckn ckn 0 200f

.control
set num_threads=1
* Only the vectors that the bench reads are kept, not every node of the lane at every step.
save v(fp) v(fn) v(xrx.slp) v(xrx.sln) v(xrx.cka) v(xrx.ckb) v(rck250) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(ck1g) v(np) v(nn) i(vtx) i(vck) i(vrx) i(vcl)
run
wrdata waves.txt v(fp,fn) v(xrx.slp,xrx.sln) v(xrx.cka) v(xrx.ckb) v(rck250) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(ck1g) v(np,nn) v(fp) v(fn)
wrdata supplies.txt i(vtx) i(vck) i(vrx) i(vcl)
.endc
.end
