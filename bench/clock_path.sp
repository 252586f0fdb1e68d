forwarded clock from the clock lane through one lane's delay line, stepped over all 64 codes
* The 1e12 ohm shunts remove KLU's singular matrix at rx_delay's segment node at the operating
* point at -40 C, which the log check fails; they draw under 2 pA a node.
.option klu rshunt=1e12
.include stimulus.spice

* SUPPLIES AND REFERENCE CURRENTS
vcl vddcl 0 {vdd}
vrx vddrx 0 {vdd}
vld vddld 0 {vdd}
iref_cl vddcl iref_cl 20u
ibias_cl vddcl ibias_cl 20u
idelay_rx vddrx dbias_rx 20u

* CLOCK LANE
xctx ck1g ck1gb cidle c4 c3 c2 c1 c0 iref_cl cnp cnn vddcl 0 clock_tx
xcch cnp cnn cfp cfn 0 channel2
xcrx cfp cfn t2 t1 t0 ibias_cl ckp ckn vddcl 0 clock_rx

* DATA LANE CLOCK PATH
* rx_lane's delay line and phase splitter with its wire estimates. Each phase stands for one
* slicer clock pin, the first divider of its deserialiser tree and 12 fF of wire by a lumped
* 57 fF, not by those cells.
xdelay ckp ckd dc5 dc4 dc3 dc2 dc1 dc0 dbias_rx vddrx 0 rx_delay
xphase ckd 0 cka ckb vddrx 0 tx_splitter
cwire_ckd ckd 0 10f
cload_cka cka 0 57f
cload_ckb ckb 0 57f

* OTHER SEVEN LANES
* the input stage of each delay line with its own load, and the clock wire past eight lanes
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
* Only the vectors that the bench reads are kept.
save v(cnp) v(cnn) v(cfp) v(cfn) v(ckp) v(ckn) v(ckd) v(cka) v(ckb)
run
wrdata waves.txt v(cnp,cnn) v(cfp,cfn) v(ckp) v(ckn) v(ckd) v(cka) v(ckb)
.endc
.end
