.subckt rx_lane padp padn term[2] term[1] term[0] ibias trime[5] trime[4] trime[3] trime[2] trime[1] trime[0]
+ trimo[5] trimo[4] trimo[3] trimo[2] trimo[1] trimo[0] ck dcode[5] dcode[4] dcode[3] dcode[2] dcode[1] dcode[0]
+ dbias rst q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] ck250 vdd vss

* FRONT END
xpadp padp vdd vss pad_esd
xpadn padn vdd vss pad_esd
xterm padp padn cm term[2] term[1] term[0] vdd vss rx_term
xpre padp padn slp sln ibias vdd vss rx_preamp

* SAMPLING CLOCKS
* The even slicer decides at the rising edge of ckd, so it takes the inverted phase.
xdelay ck ckd dcode[5] dcode[4] dcode[3] dcode[2] dcode[1] dcode[0] dbias vdd vss rx_delay
xphase ckd vss cka ckb vdd vss tx_splitter

* SLICERS
xeven slp sln ckb de deb trime[5] trime[4] trime[3] trime[2] trime[1] trime[0] vdd vss rx_slicer
xodd slp sln cka do dob trimo[5] trimo[4] trimo[3] trimo[2] trimo[1] trimo[0] vdd vss rx_slicer

* DESERIALISER
xdeser de do cka ckb rst q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] ck250 vdd vss rx_deser

* ESTIMATED WIRES
* pads to preamp 60 um, preamp to slicers 30 um, delay line to slicers 50 um
cwire_padp padp vss 15f
cwire_padn padn vss 15f
cwire_slp slp vss 8f
cwire_sln sln vss 8f
cwire_ckd ckd vss 10f
cwire_cka cka vss 12f
cwire_ckb ckb vss 12f
.ends rx_lane
