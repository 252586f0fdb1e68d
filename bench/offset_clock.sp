clock lane front end and clk_buffer over mismatch: preamp offset and duty of the buffered clock
.option klu

.param padcm=0.35
.param term_code=4
.param amplitude=0.08
.param freq=1e9
.param stop=12n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vld vddld 0 {vdd}
ibias vdd bias 20u
vt2 t2 0 {vdd * (floor(term_code / 4) - 2 * floor(term_code / 8))}
vt1 t1 0 {vdd * (floor(term_code / 2) - 2 * floor(term_code / 4))}
vt0 t0 0 {vdd * (term_code - 2 * floor(term_code / 2))}
vstop stop 0 {stop}

* PADS
* The far-end terminated line looks like 50 ohm from each pad; the open-circuit difference of
* twice the amplitude gives about the amplitude across the pads. vx offsets the sine for the
* preamp's DC transfer.
vx x 0 0
vclock clock 0 dc 0 sin(0 {amplitude} {freq} 0 0 0)
vpadcm padcm 0 {padcm}
bsrcp srcp 0 v = v(padcm) + v(clock) + v(x)
bsrcn srcn 0 v = v(padcm) - v(clock) - v(x)
rsrcp srcp padp 50
rsrcn srcn padn 50

* CLOCK LANE RECEIVER
xcrx padp padn t2 t1 t0 bias ckp ckn vdd 0 clock_rx

* EIGHT LANES
* Each is the input stage of its delay line (the same devices as rx_delay's first inverter)
* with that stage's own load; the clock runs about 1 mm past eight lanes.
.subckt delay_input in vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 m=1
xmn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
cload out vss 4f
.ends delay_input
xload1 ckp vddld 0 delay_input
xload2 ckp vddld 0 delay_input
xload3 ckp vddld 0 delay_input
xload4 ckp vddld 0 delay_input
xload5 ckp vddld 0 delay_input
xload6 ckp vddld 0 delay_input
xload7 ckp vddld 0 delay_input
xload8 ckp vddld 0 delay_input
cwire_ckp ckp 0 200f
cwire_ckn ckn 0 200f

.control
set num_threads=1

* PREAMP DC OFFSET AT THE PADS
op
let out_zero = v(xcrx.clp) - v(xcrx.cln)
let pads_zero = v(padp) - v(padn)
set out_zero = "$&out_zero"
set pads_zero = "$&pads_zero"
alter vx dc = 0.005
op
let gain = (v(xcrx.clp) - v(xcrx.cln) - $out_zero) / (v(padp) - v(padn) - $pads_zero)
let clock_preamp_offset_mv = -1000 * $out_zero / gain
let clock_preamp_dc_gain = gain
echo "clock_preamp_dc_gain = $&clock_preamp_dc_gain"
echo "clock_preamp_offset_mv = $&clock_preamp_offset_mv"
alter vx dc = 0

* CLOCK AT THE PADS
let stop = v(stop)
set stop = "$&stop"
* A 10 ps step bound moves the duty error by at most 0.1 ps against 5 ps.
tran 10p $stop
let pads = v(padp) - v(padn)
let pad_peak_mv = 1000 * vecmax(pads)
echo "clock_pad_peak_mv = $&pad_peak_mv"
wrdata clock.txt v(ckp) pads
.endc
.end
