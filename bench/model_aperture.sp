model slicer decision instant after its clock-pin falling edge
.option klu
.include codes.spice

.param padcm=0.35
.param amp=20m
.param sense=1
.param edge=30p

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ibias vdd bias 20u
vsense sensev 0 {sense}

* PAD STEP
* The pad difference ramps from -sense * amp to +sense * amp over edge, centred on v(arrival) read
* as seconds. A DC source sets the arrival, so the bisection below alters it without a reset.
varrival arrival 0 0.45n
bpadp padp 0 v = {padcm} + {sense * amp / 2} * max(-1, min(1, 2 * (time - v(arrival)) / {edge}))
bpadn padn 0 v = {padcm} - {sense * amp / 2} * max(-1, min(1, 2 * (time - v(arrival)) / {edge}))
xpre padp padn slp sln bias vdd 0 rx_preamp
cwire_slp slp 0 8f
cwire_sln sln 0 8f

* SLICER CLOCK
* The slicer resets from 0.25 ns and decides at the falling edge of cka near 0.9 ns.
vck ckr_s 0 pulse(0 {vdd} 0.235n {edge} {edge} 470p 1n)
rck ckr_s ckr 50
xphase ckr 0 cka ckb vdd 0 tx_splitter
cwire_cka cka 0 12f
cwire_ckb ckb 0 12f
xodd slp sln cka do dob to5 to4 to3 to2 to1 to0 vdd 0 rx_slicer
cload_do do 0 10f
cload_dob dob 0 10f

.control
set num_threads=1

* SAVED VECTORS
* Only what is read below is kept, because storing every node slows the run.
save v(vdd) v(sensev) v(arrival) v(slp) v(sln) v(cka) v(do) v(dob)

* REFERENCE RUN
* The step crosses zero at the slicer input in the middle of the reset phase, away from the
* kickback of both clock edges, which gives the delay from the pad step to the slicer input. The
* run ends once the deciding clock edge has passed.
tran 5p 1.5n
let vh = v(vdd)[0] / 2
let sense = v(sensev)[0]
let start = v(arrival)[0]
let sdiff = v(slp) - v(sln)
let tclock = -1
let tcross = -1
meas tran tclock when v(cka)=$&vh fall=1 td=0.5n
if sense > 0
  meas tran tcross when sdiff=0 rise=1 td=$&start
else
  meas tran tcross when sdiff=0 fall=1 td=$&start
end
if tclock < 0.5e-9
  echo "model_aperture: no clock edge"
  quit 1
end
if tcross < start
  echo "model_aperture: no crossing at the slicer input"
  quit 1
end
let preamp_delay = tcross - start
set tclock = "$&tclock"
set preamp_delay = "$&preamp_delay"
set sense = "$&sense"
setplot const
let tclock = $tclock
let preamp_delay = $preamp_delay
let sense = $sense

* BISECTION ON THE ARRIVAL
* An early step gives the new decision and a late one the old. The SR latch holds q through the
* reset phase, where it is read. The bracket is 100 ps before to 200 ps after the clock edge at
* the slicer input; a result at either end means that the decision did not flip inside it. Each
* trial ends just after q is read, because nothing later is used.
let tread = tclock + 0.9e-9
let tstop = tread + 10e-12
let early = tclock - preamp_delay - 100e-12
let late = tclock - preamp_delay + 200e-12
let lo = early
let hi = late
let k = 0
while k < 8
  let trial = (lo + hi) / 2
  alter varrival dc = $&trial
  tran 5p $&tstop
  let q = -10
  let qb = -10
  meas tran q find v(do) at=$&tread
  meas tran qb find v(dob) at=$&tread
  if sense * (q - qb) > 0
    let lo = trial
  else
    let hi = trial
  end
  let k = k + 1
end
if lo = early
  echo "model_aperture: the decision does not flip inside the bracket"
  quit 1
end
if hi = late
  echo "model_aperture: the decision does not flip inside the bracket"
  quit 1
end
let flip = (lo + hi) / 2
let aperture_ps = 1e12 * (flip + preamp_delay - tclock)
let preamp_delay_ps = 1e12 * preamp_delay
echo "aperture_ps = $&aperture_ps"
echo "preamp_delay_ps = $&preamp_delay_ps"
.endc
.end
