model pulse and crosstalk responses from the TX word inputs to the slicer inputs
.option klu
.include stimulus.spice

* SUPPLIES
vtx vddtx 0 {vdd}
vck vddck 0 {vdd}
vrx vddrx 0 {vdd}
vag vddag 0 {vdd}

* REFERENCE CURRENTS
iref_tx vddtx iref_tx 20u
iref_ag vddag iref_ag 20u
ibias_rx vddrx ibias_rx 20u
ibias_ag vddag ibias_ag 20u

* DATA LANE TRANSMITTER AND AGGRESSOR
* The victim's idle pin is low in the transient and high in the first operating point.
vidle idle_s 0 {vdd}
ridle idle_s idle 50
xtx d7 d6 d5 d4 d3 d2 d1 d0 ck1g ck1gb ck500 ck500b ck250 ck250b
+ idle c4 c3 c2 c1 c0 iref_tx np nn vddtx vddck 0 tx_lane
xagg agd 0 c4 c3 c2 c1 c0 iref_ag ap an vddag 0 tx_driver

* PACKAGE
xch np nn ap an fp fn fap fan 0 channel4

* AGGRESSOR RECEIVER
xpadfap fap vddag 0 pad_esd
xpadfan fan vddag 0 pad_esd
xaterm fap fan acm t2 t1 t0 vddag 0 rx_term
xapre fap fan aslp asln ibias_ag vddag 0 rx_preamp

* DATA LANE FRONT END
* rx_lane's front end with its wire estimates
xpadp fp vddrx 0 pad_esd
xpadn fn vddrx 0 pad_esd
xterm fp fn cm t2 t1 t0 vddrx 0 rx_term
xpre fp fn slp sln ibias_rx vddrx 0 rx_preamp
cwire_padp fp 0 15f
cwire_padn fn 0 15f
cwire_slp slp 0 8f
cwire_sln sln 0 8f

* SLICERS AS LOAD
* One slicer is held in evaluation and the other in reset, as in each half of the clock period, at
* trim code 32. Clocked slicers kick back a different pattern after a 1 than after a 0, which
* left ripple of 4% of the peak in the pulse's tail.
xeven slp sln 0 de deb te5 te4 te3 te2 te1 te0 vddrx 0 rx_slicer
xodd slp sln vddrx do dob to5 to4 to3 to2 to1 to0 vddrx 0 rx_slicer
cload_de de 0 5f
cload_deb deb 0 5f
cload_do do 0 5f
cload_dob dob 0 5f

.control
set num_threads=1

* SAVED VECTORS
* Only what is read below is kept, because storing every node slows the run.
save v(slp) v(sln) v(fp) v(fn)

* OPERATING POINTS
* Source stepping finds both operating points in about a fifth of the iterations that gmin
* stepping takes, and the waveforms and figures are the same.
option gminsteps=0

* IDLE RESIDUAL
op
let v_idle_mv = 1000 * (v(slp) - v(sln))
echo "v_idle_mv = $&v_idle_mv"
let v_idle_pads_mv = 1000 * (v(fp) - v(fn))
echo "v_idle_pads_mv = $&v_idle_pads_mv"
alter vidle dc = 0

run
wrdata waves.txt v(slp,sln) v(fp,fn)
.endc
.end
