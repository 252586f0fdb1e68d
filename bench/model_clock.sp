model clock paths from the ck1g edge at the TX source to both slicers' clock pins
.include stimulus.spice

* SUPPLIES AND REFERENCE CURRENTS
vcl vddcl 0 {vdd}
vrx vddrx 0 {vdd}
vld vddld 0 {vdd}
iref_cl vddcl iref_cl 20u
ibias_cl vddcl ibias_cl 20u
ibias_rx vddrx ibias_rx 20u
idelay_rx vddrx dbias_rx 20u

* CLOCK LANE
xctx ck1g ck1gb cidle c4 c3 c2 c1 c0 iref_cl cnp cnn vddcl 0 clock_tx
xcch cnp cnn cfp cfn 0 channel2
xcrx cfp cfn t2 t1 t0 ibias_cl ckp ckn vddcl 0 clock_rx

* DATA LANE CLOCK PATH
* rx_lane's delay line at code 0, phase splitter and slicers with its wire estimates, and the two
* deserialiser dividers that the slicer clocks drive. The slicers see the preamp's output with a
* steady difference at its inputs; the rest of the deserialiser does not load these clocks.
vfp fp_s 0 0.36
vfn fn_s 0 0.34
rfp fp_s fp 50
rfn fn_s fn 50
xpre fp fn slp sln ibias_rx vddrx 0 rx_preamp
cwire_slp slp 0 8f
cwire_sln sln 0 8f
xdelay ckp ckd dc5 dc4 dc3 dc2 dc1 dc0 dbias_rx vddrx 0 rx_delay
xphase ckd 0 cka ckb vddrx 0 tx_splitter
cwire_ckd ckd 0 10f
cwire_cka cka 0 16f
cwire_ckb ckb 0 16f
xeven slp sln ckb de deb te5 te4 te3 te2 te1 te0 vddrx 0 rx_slicer
xodd slp sln cka do dob to5 to4 to3 to2 to1 to0 vddrx 0 rx_slicer
cload_de de 0 5f
cload_deb deb 0 5f
cload_do do 0 5f
cload_dob dob 0 5f
xodd500 cka rst odd500 odd500b vddrx 0 rx_divider
xeven500 ckb odd500 even500 even500b vddrx 0 rx_divider
cwire_odd500 odd500 0 5f
cwire_odd500b odd500b 0 3f
cwire_even500 even500 0 4f
cwire_even500b even500b 0 3f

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

* SAVED VECTORS
* Only what is read below is kept, because storing every node slows the run.
save v(cfp) v(cfn) v(xcrx.clp) v(xcrx.cln) v(ckp) v(ckd) v(ckb) v(cka)
run
wrdata waves.txt v(cfp,cfn) v(xcrx.clp,xcrx.cln) v(ckp) v(ckd) v(ckb) v(cka)
.endc
.end
