rx_slicer offset trim referred to the pads, through the preamp
.option klu

.param padcm=0.35
.param tcode=10n
.param track=0.25m

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ibias vdd bias 20u

* TRIP-POINT TRACKING LOOP
* The pad difference vint steps down by track after each decision of 1 and up after each 0, in a 200 ps
* window before the next decision, so at each code it settles into a two-level cycle around the trip
* point and its average over whole cycles is the trip. Steps are ten times larger in the first 30 ns.
cint vint 0 1p ic=0
rint vint 0 1g
vwin win 0 pulse(0 1 1.75n 20p 20p 160p 1n)
vfast fast 0 pwl(0 10 30n 10 30.05n 1)
bint vint 0 i = {track * 1p / 180p / vdd} * (v(qo) - v(qbo)) * v(win) * v(fast)

* PADS, DRIVEN AS IDEAL SOURCES
vcm cm 0 {padcm}
epadp padp cm vint 0 0.5
epadn padn cm vint 0 -0.5
xpre padp padn outp outn bias vdd 0 rx_preamp
* Wires as in the lane level: pads to preamp 60 um, preamp to slicers 30 um.
cwire_outp outp 0 8f
cwire_outn outn 0 8f

* CLOCK AND SLICER
vck cksrc 0 pulse({vdd} 0 1n 30p 30p 470p 1n)
rck cksrc ck 50
xodd outp outn ck qo qbo t5 t4 t3 t2 t1 t0 vdd 0 rx_slicer

* Q LOADS, A DESERIALISER LATCH INPUT AND WIRE
xlq1 lq qo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xlq2 lq qo 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xlqb1 lqb qbo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xlqb2 lqb qbo 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cwire_qo qo 0 10f
cwire_qbo qbo 0 10f

* TRIM CODE COUNTS 0 TO 63 FROM 40 NS, ONE CODE EVERY TCODE
vt0 t0 0 pulse(0 {vdd} {40n + 1 * tcode} 50p 50p {1 * tcode - 50p} {2 * tcode})
vt1 t1 0 pulse(0 {vdd} {40n + 2 * tcode} 50p 50p {2 * tcode - 50p} {4 * tcode})
vt2 t2 0 pulse(0 {vdd} {40n + 4 * tcode} 50p 50p {4 * tcode - 50p} {8 * tcode})
vt3 t3 0 pulse(0 {vdd} {40n + 8 * tcode} 50p 50p {8 * tcode - 50p} {16 * tcode})
vt4 t4 0 pulse(0 {vdd} {40n + 16 * tcode} 50p 50p {16 * tcode - 50p} {32 * tcode})
vt5 t5 0 pulse(0 {vdd} {40n + 32 * tcode} 50p 50p {32 * tcode - 50p} {64 * tcode})
vcode tcode 0 {tcode}

.control
set num_threads=1
op
let period = v(tcode)
let tstop = 40e-9 + 64 * period
set tstop = "$&tstop"
set period = "$&period"
tran 20p $tstop 0 50p uic
let period = $period

* TRIP AT EACH CODE, AVERAGED OVER THE LAST TWO CLOCK PERIODS OF ITS SLOT
let trip = vector(64)
let c = 0
while c < 64
  let tfrom = 40e-9 + (c + 1) * period - 2e-9
  let tto = 40e-9 + (c + 1) * period
  meas tran avgtrip avg v(vint) from=$&tfrom to=$&tto
  let trip[c] = avgtrip
  let c = c + 1
end

* STEPS, RANGE AND MONOTONICITY
let step = trip[1,63] - trip[0,62]
let direction = step[31] / abs(step[31])
let signed = step * direction
let trim_lsb_mv_max = 1000 * vecmax(abs(step))
let trim_lsb_mv_min = 1000 * vecmin(signed)
let trim_lsb_mv_mean = 1000 * abs(trip[63] - trip[0]) / 63
let trim_range_low_mv = 1000 * (trip[0] - trip[32])
let trim_range_high_mv = 1000 * (trip[63] - trip[32])
let trim_zero_mv = 1000 * trip[32]
let trim_monotonic = 0
if trim_lsb_mv_min > 0
  let trim_monotonic = 1
end
echo "trim_lsb_mv_max = $&trim_lsb_mv_max"
echo "trim_lsb_mv_min = $&trim_lsb_mv_min"
echo "trim_lsb_mv_mean = $&trim_lsb_mv_mean"
echo "trim_range_low_mv = $&trim_range_low_mv"
echo "trim_range_high_mv = $&trim_range_high_mv"
echo "trim_zero_mv = $&trim_zero_mv"
echo "trim_monotonic = $&trim_monotonic"
let c = 0
while c < 64
  let trip_mv = 1000 * trip[c]
  echo "code $&c trip $&trip_mv mV"
  let c = c + 1
end
.endc
.end
