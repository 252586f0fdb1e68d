model preamp gain, pole, saturation and integrated noise of the data and clock front ends
.include codes.spice

.param padcm=0.35

* KLU breaks .noise, so this deck uses the sparse solver.
.options sparse

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
ibias vdd bias 20u
ibiasc vdd biasc 20u

* DATA FRONT END
* Each source drives its pad through 50 ohm, the line's impedance, so the pad difference is about
* half of vdiff.
vcm cmsrc 0 {padcm}
vdiff diff 0 dc 0 ac 1
esrcp srcp cmsrc diff 0 0.5
esrcn srcn cmsrc diff 0 -0.5
rsrcp srcp padp 50
rsrcn srcn padn 50
xesdp padp vdd 0 pad_esd
xesdn padn vdd 0 pad_esd
cwire_padp padp 0 15f
cwire_padn padn 0 15f
xterm padp padn cm t2 t1 t0 vdd 0 rx_term
xpre padp padn outp outn bias vdd 0 rx_preamp
cwire_outp outp 0 8f
cwire_outn outn 0 8f

* BOTH SLICERS AS LOAD
* one held in evaluation and one in reset, as in each half of the clock period
xeven outp outn 0 qe qbe te5 te4 te3 te2 te1 te0 vdds 0 rx_slicer
xodd outp outn vdds qo qbo to5 to4 to3 to2 to1 to0 vdds 0 rx_slicer

* CLOCK FRONT END
vsrccp srccp 0 dc {padcm}
vsrccn srccn 0 dc {padcm}
rsrccp srccp cpadp 50
rsrccn srccn cpadn 50
xcesdp cpadp vdd 0 pad_esd
xcesdn cpadn vdd 0 pad_esd
cwire_cpadp cpadp 0 15f
cwire_cpadn cpadn 0 15f
xcterm cpadp cpadn ccm t2 t1 t0 vdd 0 rx_term
xcpre cpadp cpadn clp cln biasc vdd 0 rx_preamp
cwire_clp clp 0 8f
cwire_cln cln 0 8f
xcbuf clp cln ckp ckn vdds 0 clk_buffer
cwire_ckp ckp 0 200f
cwire_ckn ckn 0 200f

.control
set num_threads=1

* OPERATING POINT
* Each analysis and each point of the DC sweep finds its own operating point, and source stepping
* needs fewer Newton iterations for them than gmin stepping, with the same figures.
option gminsteps=0
op
let preamp_out_cm_mv = 1000 * (v(outp) + v(outn)) / 2
echo "preamp_out_cm_mv = $&preamp_out_cm_mv"
* GAIN AND POLE
ac dec 40 1e6 20e9
let gain = abs(v(outp) - v(outn)) / abs(v(padp) - v(padn))
let preamp_gain = gain[0]
let target = preamp_gain / sqrt(2)
let f3db = -1
meas ac f3db when gain = target fall = 1
if f3db < 0
  echo "model_preamp: no -3 dB point"
  quit 1
end
let preamp_pole_ghz = f3db / 1e9
echo "preamp_gain = $&preamp_gain"
echo "preamp_pole_ghz = $&preamp_pole_ghz"

* INTEGRATED OUTPUT NOISE
* Over ten times the bandwidth, where the single pole has left under 7% of the power.
noise v(outp,outn) vdiff dec 20 1e6 30e9
setplot noise2
let noise_mv = 1000 * onoise_total
echo "noise_mv = $&noise_mv"
noise v(clp,cln) vdiff dec 20 1e6 30e9
setplot noise4
let clock_noise_mv = 1000 * onoise_total
echo "clock_noise_mv = $&clock_noise_mv"
setplot const

* DC TRANSFER
* For the saturation fit, out to twice the far-end swing at the pads. Each point needs its own
* source stepping, so the points are few.
dc vdiff -0.32 0.32 0.08
wrdata transfer.txt v(padp,padn) v(outp,outn)
.endc
.end
