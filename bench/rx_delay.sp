rx_delay over all 64 codes

.param window=5n
.param settle=1n
.param tedge=30p
.param ibias=20u
.option klu

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd bias {ibias}

* CLOCK
* 1 GHz through 50 ohm, rising edges at 0.25 ns past each period start
vclk clksrc 0 pulse(0 {vdd} 0.25n {tedge} {tedge} {0.5n-tedge} 1n)
rclk clksrc in 50

* CODE
* A binary count, one code a window after a first window at code 0. Bit k toggles
* every 2^k windows. Each measured edge enters the line one settle time after its code
* change, when the bias has recovered, and leaves it before the window ends, so the
* window must exceed settle plus the longest delay (2.5 ns at ss) plus half a period.
vcode0 c0 0 pulse(0 {vdd} {2*window} 20p 20p {window-20p} {2*window})
vcode1 c1 0 pulse(0 {vdd} {3*window} 20p 20p {2*window-20p} {4*window})
vcode2 c2 0 pulse(0 {vdd} {5*window} 20p 20p {4*window-20p} {8*window})
vcode3 c3 0 pulse(0 {vdd} {9*window} 20p 20p {8*window-20p} {16*window})
vcode4 c4 0 pulse(0 {vdd} {17*window} 20p 20p {16*window-20p} {32*window})
vcode5 c5 0 pulse(0 {vdd} {33*window} 20p 20p {32*window-20p} {64*window})
vhalf half 0 {vdd/2}
vwin win 0 {window}
vsettle settle 0 {settle}

* DEVICE AND LOAD
xdut in out c5 c4 c3 c2 c1 c0 bias vdd 0 rx_delay
xload out 0 loadp loadn vdd 0 tx_splitter
cwire_out out 0 10f

.control
set num_threads=1

* SAVED VECTORS
* Only what is read below is kept, because storing every node slows the run.
save v(half) v(win) v(settle) v(in) v(out) i(vdd)
op
let level = v(half)
let span = v(win)
let wait = v(settle)
let stop = 65*span
set vhs = "$&level"
set tws = "$&span"
set stops = "$&stop"
set waits = "$&wait"
tran 10p $stops
let vh = $vhs
let tw = $tws
let tw2 = 2*tw
let tsettle = $waits
let period = 1e-9

* CODE 0 FROM THE FIRST EDGE
* The line is idle before the first input edge, so the first output rise belongs to it.
* Each later search starts 0.4 ns short of the previous code's delay, which picks the
* right output edge while a step stays well under a period.
let unmeasured = 0
let tin0 = -1
let tout0 = -1
meas tran tin0 when v(in)=$&vh rise=1 > /dev/null
meas tran tout0 when v(out)=$&vh rise=1 > /dev/null
if tin0 < 0
  let unmeasured = unmeasured + 1
end
if tout0 < 0
  let unmeasured = unmeasured + 1
end
let dprev = tout0 - tin0
let dprevf = dprev
let delay = vector(64)
let dfall = vector(64)

* ONE RISING AND ONE FALLING EDGE A CODE
* Each edge's search follows the previous code's delay of the same edge; the odd slicer's clock
* comes from the falling edge.
let k = 0
while k < 64
  let tstart = (k + 1)*tw + tsettle + 0.1n
  let tinr = -1
  let tinf = -1
  let toutr = -1
  let toutf = -1
  meas tran tinr when v(in)=$&vh rise=1 td=$&tstart > /dev/null
  meas tran tinf when v(in)=$&vh fall=1 td=$&tstart > /dev/null
  let tsearch = tinr + dprev - 0.4n
  meas tran toutr when v(out)=$&vh rise=1 td=$&tsearch > /dev/null
  let tsearch = tinf + dprevf - 0.4n
  meas tran toutf when v(out)=$&vh fall=1 td=$&tsearch > /dev/null
  if toutr < tinr
    let unmeasured = unmeasured + 1
  end
  if toutf < tinf
    let unmeasured = unmeasured + 1
  end
  let delay[k] = toutr - tinr
  let dfall[k] = toutf - tinf
  let dprev = delay[k]
  let dprevf = dfall[k]
  let k = k + 1
end

* FIGURES
if unmeasured > 0
  echo "rx_delay: $&unmeasured edges not found, no figures"
  quit 1
end
let k = 0
while k < 64
  let ps = delay[k]*1e12
  if k < 10
    echo "delay_ps_0$&k = $&ps"
  else
    echo "delay_ps_$&k = $&ps"
  end
  let ps = dfall[k]*1e12
  if k < 10
    echo "delay_fall_ps_0$&k = $&ps"
  else
    echo "delay_fall_ps_$&k = $&ps"
  end
  let k = k + 1
end
let step = (delay[1,63] - delay[0,62])*1e12
let delay_range_ps = (delay[63] - delay[0])*1e12
let delay_step_max_ps = vecmax(step)
let delay_step_min_ps = vecmin(step)
let fallstep = (dfall[1,63] - dfall[0,62])*1e12
let delay_fall_range_ps = (dfall[63] - dfall[0])*1e12
let delay_fall_step_max_ps = vecmax(fallstep)
let delay_fall_step_min_ps = vecmin(fallstep)
let out_duty_pct_00 = 100*(0.5*period + dfall[0] - delay[0])/period
let out_duty_pct_63 = 100*(0.5*period + dfall[63] - delay[63])/period
echo "delay_range_ps = $&delay_range_ps"
echo "delay_step_max_ps = $&delay_step_max_ps"
echo "delay_step_min_ps = $&delay_step_min_ps"
echo "delay_fall_range_ps = $&delay_fall_range_ps"
echo "delay_fall_step_max_ps = $&delay_fall_step_max_ps"
echo "delay_fall_step_min_ps = $&delay_fall_step_min_ps"
echo "out_duty_pct_00 = $&out_duty_pct_00"
echo "out_duty_pct_63 = $&out_duty_pct_63"

* POWER
* from vdd with the bias current, over code 0, code 63 and the whole count
let iavg0 = 1
let iavg63 = 1
let iavgall = 1
let tlast = 64*tw
let tend = 65*tw
meas tran iavg0 avg i(vdd) from=$&tw to=$&tw2 > /dev/null
meas tran iavg63 avg i(vdd) from=$&tlast to=$&tend > /dev/null
meas tran iavgall avg i(vdd) from=$&tw to=$&tend > /dev/null
if iavgall > 0
  echo "rx_delay: supply current not measured"
  quit 1
end
let power_uw_00 = -iavg0*vh*2e6
let power_uw_63 = -iavg63*vh*2e6
let power_uw = -iavgall*vh*2e6
echo "power_uw_00 = $&power_uw_00"
echo "power_uw_63 = $&power_uw_63"
echo "power_uw = $&power_uw"
.endc
.end
