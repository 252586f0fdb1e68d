model slicer trim step at the slicer input, codes 24 and 40
.option klu

.param padcm=0.35
.param track=0.25m
.param slot=16n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ibias vdd bias 20u

* TRIP-POINT TRACKING LOOP
* The pad difference vint steps down by track after each decision of 1 and up after each 0, in a
* 200 ps window before the next decision, so it settles into a two-level cycle around the trip
* point. Steps are ten times larger in the first 10 ns of each code's slot. The run starts from the
* operating point (vint at zero): a start from zero initial conditions leaves the preamp unsettled
* for tens of nanoseconds.
cint vint 0 1p
rint vint 0 1g
vwin win 0 pulse(0 1 1.75n 20p 20p 160p 1n)
vfast fast 0 pwl(0 10 10n 10 10.05n 1 {slot} 1 {slot + 50p} 10 {slot + 10n} 10 {slot + 10.05n} 1)
bint vint 0 i = {track * 1p / 180p / vdd} * (v(qo) - v(qbo)) * v(win) * v(fast)

* PADS, DRIVEN AS IDEAL SOURCES
vcm cm 0 {padcm}
epadp padp cm vint 0 0.5
epadn padn cm vint 0 -0.5
xpre padp padn outp outn bias vdd 0 rx_preamp
cwire_outp outp 0 8f
cwire_outn outn 0 8f

* CLOCK AND SLICER
vck cksrc 0 pulse({vdd} 0 1n 30p 30p 470p 1n)
rck cksrc ck 50
xodd outp outn ck qo qbo t5 t4 t3 t2 t1 t0 vdd 0 rx_slicer
cwire_qo qo 0 10f
cwire_qbo qbo 0 10f

* TRIM CODES
* 24 (011000) in the first slot, 40 (101000) in the second
vt5 t5 0 pwl(0 0 {slot} 0 {slot + 50p} {vdd})
vt4 t4 0 pwl(0 {vdd} {slot} {vdd} {slot + 50p} 0)
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vslot slotlen 0 {slot}

.control
set num_threads=1
op
let length = v(slotlen)
set length = "$&length"
let stop = 2 * length
set stop = "$&stop"
tran 20p $stop 0 20p
let length = $length
let sdiff = v(outp) - v(outn)

* TRIPS, AVERAGED OVER THE LAST TWO CLOCK PERIODS OF EACH SLOT
let tfrom = length - 2e-9
let tto = length
let pads24 = 1
let input24 = 1
meas tran pads24 avg v(vint) from=$&tfrom to=$&tto
meas tran input24 avg sdiff from=$&tfrom to=$&tto
let tfrom = 2 * length - 2e-9
let tto = 2 * length
let pads40 = 1
let input40 = 1
meas tran pads40 avg v(vint) from=$&tfrom to=$&tto
meas tran input40 avg sdiff from=$&tfrom to=$&tto
let trim_step_mv = 1000 * (input24 - input40) / 16
let trim_step_pads_mv = 1000 * (pads24 - pads40) / 16
let trip24_mv = 1000 * input24
let trip40_mv = 1000 * input40
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_pads_mv = $&trim_step_pads_mv"
echo "trip24_mv = $&trip24_mv"
echo "trip40_mv = $&trip40_mv"
.endc
.end
