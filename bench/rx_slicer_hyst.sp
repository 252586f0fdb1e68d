rx_slicer input threshold and hysteresis from a rising and a falling input ramp
.option klu

.param incm=0.45
.param centre=0
.param span=20m
.param decisions=20
.param fine_span=3m
.param fine_decisions=120
.param rsource=1.5k
.param tstart=5n
.param thold=5n
.param tup={tstart + decisions * 1n}
.param tdown={tup + thold}
.param tlow={tdown + decisions * 1n}

* SUPPLIES
vdd vdd 0 {vdd}
vslicer vslicer 0 {vdd}

* INPUT RAMPS
* The difference holds at centre - span, rises to centre + span by one step a clock period,
* holds, and falls back at the same rate; each side carries half of it around incm. A coarse
* pass of 2 mV a decision finds the thresholds, and the fine pass of 0.05 mV a decision is
* centred between them and spans them both.
vinp srcp 0 pwl(0 {incm + (centre - span) / 2} {tstart} {incm + (centre - span) / 2}
+ {tup} {incm + (centre + span) / 2} {tdown} {incm + (centre + span) / 2} {tlow} {incm + (centre - span) / 2})
vinn srcn 0 pwl(0 {incm - (centre - span) / 2} {tstart} {incm - (centre - span) / 2}
+ {tup} {incm - (centre + span) / 2} {tdown} {incm - (centre + span) / 2} {tlow} {incm - (centre - span) / 2})
rinp srcp inp {rsource}
rinn srcn inn {rsource}
cwire_inp inp 0 10f
cwire_inn inn 0 10f

* CLOCK
* Falling edges, the decision instants, cross half supply on whole nanoseconds.
vck cksrc 0 pulse({vdd} 0 0.98n 40p 40p 460p 1n)
rck cksrc ck 50
cwire_ck ck 0 12f

* SLICER, TRIM AT MID-CODE 32
xslicer inp inn ck q qb vslicer 0 0 0 0 0 vslicer 0 rx_slicer

* Q LOADS, A DESERIALISER LATCH INPUT AND WIRE
xlq1 lq q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xlq2 lq q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xlqb1 lqb qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xlqb2 lqb qb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cwire_q q 0 10f
cwire_qb qb 0 10f

.csparam fine_span={fine_span}
.csparam fine_decisions={fine_decisions}
.csparam tstart={tstart}
.csparam thold={thold}
.csparam supply={vdd}

.control
set num_threads=1
save v(q) v(ck) i(vslicer) v(srcp) v(srcn)
let failures = 0
set pass = coarse
set fine_span = "$&fine_span"
set fine_decisions = "$&fine_decisions"
let npass = 0
while npass < 2
  if npass = 0
    let span = 20m
    let decisions = 20
  else
    let span = $fine_span
    let decisions = $fine_decisions
    alterparam centre = $centre
    alterparam span = $&span
    alterparam decisions = $&decisions
    reset
  end
  let tup = tstart + decisions * 1n
  let tdown = tup + thold
  let tlow = tdown + decisions * 1n
  let tstop = tlow + 3n
  set span = "$&span"
  set decisions = "$&decisions"
  set tup = "$&tup"
  set tdown = "$&tdown"
  set tlow = "$&tlow"
  tran 10p $&tstop
  let half = supply / 2
  let span = $span
  let decisions = $decisions
  let step = 2 * span / decisions
  let centre = 0
  if npass = 1
    let centre = $centre
  end

  * RAMP AS DRIVEN
  * The source difference must sit at centre - span and centre + span at the ramp's ends, or the
  * pass did not take its parameters.
  let pbottom = 0
  let nbottom = 0
  let ptop = 0
  let ntop = 0
  meas tran pbottom find v(srcp) at=$&tstart > /dev/null
  meas tran nbottom find v(srcn) at=$&tstart > /dev/null
  meas tran ptop find v(srcp) at=$tdown > /dev/null
  meas tran ntop find v(srcn) at=$tdown > /dev/null
  let vbottom = pbottom - nbottom
  let vtop = ptop - ntop
  if abs(vbottom - (centre - span)) > 0.01 * span
    echo "error: the $pass ramp starts at $&vbottom V, not at centre - span"
    let failures = failures + 1
  end
  if abs(vtop - (centre + span)) > 0.01 * span
    echo "error: the $pass ramp ends at $&vtop V, not at centre + span"
    let failures = failures + 1
  end

  * FIRM DECISIONS AT BOTH ENDS
  * q must sit at opposite rails before and after each ramp, or the ramp missed the threshold.
  let qlow = -1
  let qhigh = -1
  let qlowend = -1
  meas tran qlow find v(q) at=$&tstart > /dev/null
  meas tran qhigh find v(q) at=$tdown > /dev/null
  meas tran qlowend find v(q) at=$&tstop > /dev/null
  if abs(qhigh - qlow) < 0.8 * supply
    echo "error: the $pass rising ramp did not flip q"
    let failures = failures + 1
  end
  if abs(qhigh - qlowend) < 0.8 * supply
    echo "error: the $pass falling ramp did not flip q"
    let failures = failures + 1
  end

  * FIRST FLIP ON EACH RAMP
  * q settles between 0.1 and 0.95 ns after the falling clock edge that decided it, so the
  * flip belongs to the decision on the whole nanosecond below it.
  let trise = -1
  let tfall = -1
  meas tran trise when v(q)=$&half cross=1 td=$&tstart > /dev/null
  meas tran tfall when v(q)=$&half cross=1 td=$tdown > /dev/null
  let krise = floor(trise / 1e-9)
  let kfall = floor(tfall / 1e-9)
  if trise < tstart
    echo "error: no flip of q on the $pass rising ramp"
    let failures = failures + 1
  end
  if trise > $tdown
    echo "error: no flip of q on the $pass rising ramp"
    let failures = failures + 1
  end
  if tfall < $tdown
    echo "error: no flip of q on the $pass falling ramp"
    let failures = failures + 1
  end
  if trise - krise * 1e-9 < 0.1e-9
    echo "error: q flipped too soon after a decision on the $pass rising ramp"
    let failures = failures + 1
  end
  if tfall - kfall * 1e-9 < 0.1e-9
    echo "error: q flipped too soon after a decision on the $pass falling ramp"
    let failures = failures + 1
  end
  if trise - krise * 1e-9 > 0.95e-9
    echo "error: q flipped too late after a decision on the $pass rising ramp"
    let failures = failures + 1
  end
  if tfall - kfall * 1e-9 > 0.95e-9
    echo "error: q flipped too late after a decision on the $pass falling ramp"
    let failures = failures + 1
  end
  if failures > 0
    quit 1
  end

  * THRESHOLDS
  * Each threshold lies between the input of the first decision that flipped and the one before.
  let vrise = centre - span + step * (krise * 1e-9 - tstart) / 1e-9 - step / 2
  let vfall = centre + span - step * (kfall * 1e-9 - $tdown) / 1e-9 + step / 2
  let middle = (vrise + vfall) / 2
  set centre = "$&middle"
  if npass = 0
    * The fine ramp must reach 1 mV past both coarse thresholds, each known within 1 mV.
    let reach = abs(vrise - vfall) / 2 + 2e-3
    if reach > $fine_span
      let fine_decisions = ceil(2 * reach / 0.05e-3)
      let fine_span = fine_decisions * 0.05e-3 / 2
      set fine_span = "$&fine_span"
      set fine_decisions = "$&fine_decisions"
    end
    let coarse_hysteresis_mv = floor(1e6 * abs(vrise - vfall) + 0.5) / 1000
    set coarse_hysteresis_mv = "$&coarse_hysteresis_mv"
  end
  set pass = fine
  let npass = npass + 1
end

let hysteresis_mv = 1000 * abs(vrise - vfall)
let threshold_mv = 500 * (vrise + vfall)
let threshold_rise_mv = 1000 * vrise
let threshold_fall_mv = 1000 * vfall
let step_mv = 1000 * step
if step > 0.0500001e-3
  echo "error: the fine ramp moves more than 0.05 mV a decision"
  quit 1
end

* POWER
let ivdd = 0
meas tran ivdd avg i(vslicer) from=$&tstart to=$tlow > /dev/null
if ivdd > -1e-6
  echo "error: no slicer supply current"
  quit 1
end
let slicer_power_uw = -1e6 * supply * ivdd

echo "hysteresis_mv = $&hysteresis_mv"
echo "coarse_hysteresis_mv = $coarse_hysteresis_mv"
echo "threshold_mv = $&threshold_mv"
echo "threshold_rise_mv = $&threshold_rise_mv"
echo "threshold_fall_mv = $&threshold_fall_mv"
echo "ramp_step_mv = $&step_mv"
echo "slicer_power_uw = $&slicer_power_uw"
.endc
.end
