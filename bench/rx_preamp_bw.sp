rx_preamp bandwidth at pad common modes of 300 and 400 mV, loaded by both slicers

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
ibias vdd bias 20u

* PADS
* Each source drives its pad through 50 ohm; termination at code 4, its nominal code.
vsrcp srcp 0 dc 0.3 ac 1
vsrcn srcn 0 dc 0.3 ac -1
rsrcp srcp padp 50
rsrcn srcn padn 50
xesdp padp vdd 0 pad_esd
xesdn padn vdd 0 pad_esd
xterm padp padn cm vdd 0 0 vdd 0 rx_term

* PREAMP WITH BOTH SLICERS AS LOAD
* One slicer evaluates and the other is in reset, as in each half of the clock period; trim code 32.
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

* PAD CM 300 MV
op
ac dec 40 1e6 20e9
let gain = abs(v(outp) - v(outn)) / abs(v(padp) - v(padn))
let gain_300 = gain[0]
let target = gain_300 / sqrt(2)
let f300 = -1
meas ac f300 when gain = target fall = 1
if f300 < 1e6
  echo "error: no -3 dB point at pad CM 300 mV"
end
set f300 = "$&f300"
set gain_300 = "$&gain_300"

* PAD CM 400 MV
alter vsrcp dc = 0.4
alter vsrcn dc = 0.4
op
ac dec 40 1e6 20e9
let gain = abs(v(outp) - v(outn)) / abs(v(padp) - v(padn))
let gain_400 = gain[0]
let target = gain_400 / sqrt(2)
let f400 = -1
meas ac f400 when gain = target fall = 1
if f400 < 1e6
  echo "error: no -3 dB point at pad CM 400 mV"
end

* Each analysis opens a new plot, so the 300 mV figures come back from variables.
let gain_300 = $gain_300
let bandwidth_300_ghz = $f300 / 1e9
let bandwidth_400_ghz = f400 / 1e9
let bandwidth_ghz = min(bandwidth_300_ghz, bandwidth_400_ghz)
echo "gain_300 = $&gain_300"
echo "gain_400 = $&gain_400"
echo "bandwidth_300_ghz = $&bandwidth_300_ghz"
echo "bandwidth_400_ghz = $&bandwidth_400_ghz"
echo "bandwidth_ghz = $&bandwidth_ghz"
.endc
.end
