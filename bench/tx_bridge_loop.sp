tx_bridge: common-mode loop gain and static far-end levels with the channel and termination

.param code=0
.param term_code=4
.csparam code_under_test={code}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
iref vdd iref 20u
xvref vrefcell vdd 0 tx_vref
* The loop is driven at its reference and stays closed: v(cm)/v(vref) = T/(1+T).
vinject vrefcell vref dc 0 ac 1

* CODES
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vt2 t2 0 {vdd*(floor(term_code/4)-2*floor(term_code/8))}
vt1 t1 0 {vdd*(floor(term_code/2)-2*floor(term_code/4))}
vt0 t0 0 {vdd*(term_code-2*floor(term_code/2))}

* DATA AND IDLE
vdata datasource 0 {vdd}
rdata datasource d 50
vidle idlesource 0 0
ridle idlesource idle 50

* DRIVER
xsplit d idle inp inn vdd 0 tx_splitter
cwire_inp inp 0 8f
cwire_inn inn 0 8f
xdac c4 c3 c2 c1 c0 iref ibias ipcopy vdd 0 tx_dac
xbridge inp inn np nn ipcopy ibias vref vdd 0 tx_bridge
xpadnp np vdd 0 pad_esd
xpadnn nn vdd 0 pad_esd
cwire_np np 0 20f
cwire_nn nn 0 20f

* CHANNEL AND FAR END
xch np nn fp fn 0 channel2
xpadfp fp vdd 0 pad_esd
xpadfn fn vdd 0 pad_esd
xterm fp fn fcm t2 t1 t0 vdd 0 rx_term

.control
set num_threads=1

* STATIC LEVELS AT CODE 16
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
let supply = v(vdd)
set supply = "$&supply"
alter vc4 dc = $supply
op
let p1 = v(fp)
let n1 = v(fn)
let near1 = (v(np) + v(nn)) / 2
let bridge = 1000 * v(vdd) * (@m.xbridge.xm1a.msky130_fd_pr__pfet_01v8[id] + @m.xbridge.xm1b.msky130_fd_pr__pfet_01v8[id])
let amplifier = 1000 * v(vdd) * (@m.xbridge.xm5.msky130_fd_pr__pfet_01v8[id] + @m.xbridge.xm13.msky130_fd_pr__pfet_01v8[id])
let total = 1000 * v(vdd) * (-i(vdd))
set bridge = "$&bridge"
set amplifier = "$&amplifier"
set total = "$&total"
set p1 = "$&p1"
set n1 = "$&n1"
set near1 = "$&near1"
alter vdata dc = 0
op
let swing = 1000 * (($p1 - $n1) - (v(fp) - v(fn))) / 2
let common = 1000 * ($p1 + $n1 + v(fp) + v(fn)) / 4
let near = 1000 * ($near1 + (v(np) + v(nn)) / 2) / 2
let nearerror = near - 1000 * v(vref)
let vrefmv = 1000 * v(vref)
echo "swing_mv = $&swing"
echo "common_mode_mv = $&common"
echo "near_cm_mv = $&near"
echo "near_cm_error_mv = $&nearerror"
echo "vref_mv = $&vrefmv"
echo "bridge_power_mw = $bridge"
echo "loop_amp_power_mw = $amplifier"
echo "driver_power_mw = $total"

* LOOP GAIN AT THE CODE UNDER TEST, DATA HELD AT 1
alter vdata dc = $supply
let code = code_under_test
let b4 = $supply * (floor(code / 16) - 2 * floor(code / 32))
let b3 = $supply * (floor(code / 8) - 2 * floor(code / 16))
let b2 = $supply * (floor(code / 4) - 2 * floor(code / 8))
let b1 = $supply * (floor(code / 2) - 2 * floor(code / 4))
let b0 = $supply * (code - 2 * floor(code / 2))
alter vc4 dc = $&b4
alter vc3 dc = $&b3
alter vc2 dc = $&b2
alter vc1 dc = $&b1
alter vc0 dc = $&b0
ac dec 40 10k 10G
let closed = v(xbridge.cm) / v(vref)
let loop = closed / (1 - closed)
let magnitude = abs(loop)
let phase = 180 / pi * cph(loop)
let lowgain = magnitude[0]
echo "cm_loop_gain_low = $&lowgain"
* A loop whose gain never falls through 1 has no phase margin to print.
let unity = 0
meas ac unity when magnitude=1 fall=1
let found = 0
if unity > 0
  let found = 1
  meas ac phase_at_unity find phase at=unity
  let margin = 180 + phase_at_unity
  echo "cm_unity_hz = $&unity"
  echo "cm_phase_margin_deg = $&margin"
end
echo "cm_unity_found = $&found"

* SAME WITH THE BRIDGE IDLE (ALL FOUR SWITCHES ON)
alter vidle dc = $supply
ac dec 40 10k 10G
let closed = v(xbridge.cm) / v(vref)
let loop = closed / (1 - closed)
let magnitude = abs(loop)
let phase = 180 / pi * cph(loop)
let unity_idle = 0
meas ac unity_idle when magnitude=1 fall=1
if unity_idle > 0
  meas ac phase_idle find phase at=unity_idle
  let margin_idle = 180 + phase_idle
  echo "cm_unity_idle_hz = $&unity_idle"
  echo "cm_phase_margin_idle_deg = $&margin_idle"
end
.endc
.end
