clk_buffer from the clock lane's preamplifier to eight lanes

.param cm=0.5
.param amp=0.1
.param freq=1e9
.param code=0

* Sparse, because KLU warns of a singular matrix at the delay lines' segment nodes.

* SUPPLIES
* The delay lines that load the outputs have their own supply, so vbuf measures the buffer alone.
vbuf vdd 0 {vdd}
vld vddld 0 {vdd}
vhalf half 0 {vdd/2}

* INPUT
* the preamplifier's clock after the channel, amplitude per side, through 50 ohm
vinp srcp 0 dc {cm} sin({cm} {amp} {freq} 0 0 0)
vinn srcn 0 dc {cm} sin({cm} {amp} {freq} 0 0 180)
rinp srcp inp 50
rinn srcn inn 50
cwire_inp inp 0 8f
cwire_inn inn 0 8f

* DEVICE
xbuf inp inn ckp ckn vdd 0 clk_buffer

* LOADS
* ckp runs about 1 mm past the eight delay lines; ckn carries an equal dummy load
cwire_ckp ckp 0 200f
cwire_ckn ckn 0 200f
xp1 ckp op1 dc dc dc dc dc dc bp1 vddld 0 rx_delay
xp2 ckp op2 dc dc dc dc dc dc bp2 vddld 0 rx_delay
xp3 ckp op3 dc dc dc dc dc dc bp3 vddld 0 rx_delay
xp4 ckp op4 dc dc dc dc dc dc bp4 vddld 0 rx_delay
xp5 ckp op5 dc dc dc dc dc dc bp5 vddld 0 rx_delay
xp6 ckp op6 dc dc dc dc dc dc bp6 vddld 0 rx_delay
xp7 ckp op7 dc dc dc dc dc dc bp7 vddld 0 rx_delay
xp8 ckp op8 dc dc dc dc dc dc bp8 vddld 0 rx_delay
* ckn dummy: each delay line's input inverter and the gates of its first stage
xdn1 ckn vddld 0 clk_buffer_dummy_load
xdn2 ckn vddld 0 clk_buffer_dummy_load
xdn3 ckn vddld 0 clk_buffer_dummy_load
xdn4 ckn vddld 0 clk_buffer_dummy_load
xdn5 ckn vddld 0 clk_buffer_dummy_load
xdn6 ckn vddld 0 clk_buffer_dummy_load
xdn7 ckn vddld 0 clk_buffer_dummy_load
xdn8 ckn vddld 0 clk_buffer_dummy_load
.subckt clk_buffer_dummy_load in vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
.ends clk_buffer_dummy_load
vcode dc 0 {code*vdd}
ip1 vddld bp1 20u
ip2 vddld bp2 20u
ip3 vddld bp3 20u
ip4 vddld bp4 20u
ip5 vddld bp5 20u
ip6 vddld bp6 20u
ip7 vddld bp7 20u
ip8 vddld bp8 20u

.control
set num_threads=1
op
let level = v(half)
set vhs = "$&level"
* A 20 ps step bound moves the duty by at most 0.06% and the delay by 1.4 ps against 10 ps.
tran 20p 7.5n
let vh = $vhs
let vdiff = v(inp) - v(inn)

* MEASURES
* over cycles 5 to 7, after the outputs and the delay lines have settled
let unmeasured = 0
let tfrom = 4.5e-9
let period = 1e-9
let tin = -1
let tckp_rise = -1
let tckp_fall = -1
let tckp_next = -1
let tckn_fall = -1
meas tran tin when vdiff=0 rise=1 td=$&tfrom > /dev/null
meas tran tckp_rise when v(ckp)=$&vh rise=1 td=$&tin > /dev/null
meas tran tckp_fall when v(ckp)=$&vh fall=1 td=$&tckp_rise > /dev/null
meas tran tckp_next when v(ckp)=$&vh rise=1 td=$&tckp_fall > /dev/null
let tsearch = tckp_rise - 0.5*period
meas tran tckn_fall when v(ckn)=$&vh fall=1 td=$&tsearch > /dev/null
if tin < 0
  let unmeasured = unmeasured + 1
end
if tckp_next < tckp_fall
  let unmeasured = unmeasured + 1
end
if tckp_fall < tckp_rise
  let unmeasured = unmeasured + 1
end
if tckn_fall < 0
  let unmeasured = unmeasured + 1
end
let iavg = 1
let tto = tfrom + 3*period
meas tran iavg avg i(vbuf) from=$&tfrom to=$&tto > /dev/null
if iavg > 0
  let unmeasured = unmeasured + 1
end

* FIGURES
if unmeasured > 0
  echo "clk_buffer: $&unmeasured measures failed, no figures"
  quit 1
end
let ckp_duty_pct = 100*(tckp_fall - tckp_rise)/(tckp_next - tckp_rise)
let ck_skew_ps = 1e12*(tckp_rise - tckn_fall)
let clk_buffer_delay_ps = 1e12*(tckp_rise - tin)
let power_uw = -1e6*iavg*2*vh
echo "ckp_duty_pct = $&ckp_duty_pct"
echo "ck_skew_ps = $&ck_skew_ps"
echo "clk_buffer_delay_ps = $&clk_buffer_delay_ps"
echo "power_uw = $&power_uw"
.endc
.end
