rx_preamp gain, bandwidth, output CM, headroom and power

.param padcm=0.35
.param swing=0.08

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
ibias vdd bias 20u
vswing swing 0 {swing}

* PADS
* Each source drives its pad through 50 ohm, so the pad difference equals the source difference / 2.
vsrcp srcp 0 dc {padcm} ac 1
vsrcn srcn 0 dc {padcm} ac -1
rsrcp srcp padp 50
rsrcn srcn padn 50
xesdp padp vdd 0 pad_esd
xesdn padn vdd 0 pad_esd
xterm padp padn cm vdd 0 0 vdd 0 rx_term

* PREAMP WITH BOTH SLICERS AS LOAD
* One slicer is held in evaluation and the other in reset, as in each half of the clock period; trim
* code 32.
xpre padp padn outp outn bias vdd 0 rx_preamp
xeven outp outn 0 qe qbe vdds 0 0 0 0 0 vdds 0 rx_slicer
xodd outp outn vdds qo qbo vdds 0 0 0 0 0 vdds 0 rx_slicer
* Wires as in the lane level: pads to preamp 60 um, preamp to slicers 30 um.
cwire_padp padp 0 15f
cwire_padn padn 0 15f
cwire_outp outp 0 8f
cwire_outn outn 0 8f

.control
set num_threads=1

* OPERATING POINT, ZERO INPUT
op
let preamp_out_cm_mv = 1000 * (v(outp) + v(outn)) / 2
let preamp_power_uw = -1e6 * vdd * i(vdd)
echo "preamp_out_cm_mv = $&preamp_out_cm_mv"
echo "preamp_power_uw = $&preamp_power_uw"
let out_zero = v(outp) - v(outn)
set out_zero = "$&out_zero"
let high = v(srcp) + v(swing)
let low = v(srcp) - v(swing)
set high = "$&high"
set low = "$&low"

* SMALL-SIGNAL GAIN AND BANDWIDTH
ac dec 40 1e6 20e9
let gain = abs(v(outp) - v(outn)) / abs(v(padp) - v(padn))
let preamp_gain = gain[0]
let target = preamp_gain / sqrt(2)
meas ac f3db when gain = target fall = 1
let preamp_bw_ghz = f3db / 1e9
echo "preamp_gain = $&preamp_gain"
echo "preamp_bw_ghz = $&preamp_bw_ghz"
let preamp_offset_mv = -1000 * $out_zero / preamp_gain
echo "preamp_offset_mv = $&preamp_offset_mv"

* HEADROOM AT FULL SWING
* Least source-drain voltage of the pair and the tail with the pad difference at +swing, from node
* voltages alone, because the extracted cell renames its devices.
alter vsrcp dc = $high
alter vsrcn dc = $low
op
let pair_vsd = v(xpre.tail) - max(v(outp), v(outn))
let tail_vsd = v(vdd) - v(xpre.tail)
let pair_vsd_mv = 1000 * pair_vsd
let tail_vsd_mv = 1000 * tail_vsd
let vsd_min_mv = 1000 * min(pair_vsd, tail_vsd)
echo "pair_vsd_mv = $&pair_vsd_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "vsd_min_mv = $&vsd_min_mv"
let swing_out_mv = 1000 * (v(outp) - v(outn))
echo "swing_out_mv = $&swing_out_mv"
.endc
.end
