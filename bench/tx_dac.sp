tx_dac: sink current over the 32 codes into an M4 copy

.param vbottom=0.22

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 20u

* CODES
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

xdac c4 c3 c2 c1 c0 iref ibias ipcopy vdd 0 tx_dac

* M4 COPY
* The sink drain is held where the bridge puts it at code 16 (0.2 to 0.27 V over the corners).
xsink bottom ibias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322
+ sa=0 sb=0 sd=0 mult=80 m=80
vbottom bottom 0 {vbottom}

* M1A AND TAIL COPIES
xsource top ipcopy vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
+ sa=0 sb=0 sd=0 mult=75 m=75
vtop top 0 0.45

.control
set num_threads=1
setplot const
let current = vector(32)
op
let supply = v(vdd)
set supply = "$&supply"
set code = 0
repeat 32
  let code = $code
  let supply = $supply
  let b4 = supply * (floor(code / 16) - 2 * floor(code / 32))
  let b3 = supply * (floor(code / 8) - 2 * floor(code / 16))
  let b2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let b1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let b0 = supply * (code - 2 * floor(code / 2))
  alter vc4 dc = $&b4
  alter vc3 dc = $&b3
  alter vc2 dc = $&b2
  alter vc1 dc = $&b1
  alter vc0 dc = $&b0
  op
  let value = -i(vbottom) * 1e6
  let const.current[$code] = value
  let supply = $supply
  let next = $code + 1
  set code = "$&next"
end
let current = const.current
let supply = $supply

* STEPS AND RANGE
let step = current[1] - current[0]
let lsb = step
let monotonic = 1
let code = 1
while code < 32
  let step = current[code] - current[code - 1]
  if step > lsb
    let lsb = step
  end
  if step <= 0
    let monotonic = 0
  end
  let code = code + 1
end
let first = current[0]
let last = current[31]
let mid = current[16]
let low = 100 * (current[0] / mid - 1)
let high = 100 * (current[31] / mid - 1)
let lsb_pct = 100 * lsb / 800
echo "dac_i0_ua = $&first"
echo "dac_i16_ua = $&mid"
echo "dac_i31_ua = $&last"
echo "dac_lsb_ua_max = $&lsb"
echo "dac_lsb_pct_max = $&lsb_pct"
echo "dac_range_low_pct = $&low"
echo "dac_range_high_pct = $&high"
echo "dac_monotonic = $&monotonic"

* SUPPLY CURRENT AT CODE 16
* The sink and source copies are loads, so only the DAC's own branches and iref count.
alter vc4 dc = $&supply
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
let supply = $supply
let power = 1000 * supply * (-i(vdd) - @m.xsource.msky130_fd_pr__pfet_01v8[id])
echo "dac_power_mw = $&power"
.endc
.end
