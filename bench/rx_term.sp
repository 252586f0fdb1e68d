rx_term differential resistance over the trim codes

.param vcm=0.35
.param vdiff=0.04

vdd vdd 0 {vdd}

* DC RESISTANCE, one instance per code
vp0 p0 0 {vcm + vdiff / 2}
vn0 n0 0 {vcm - vdiff / 2}
xterm0 p0 n0 cm0 0 0 0 vdd 0 rx_term
vp1 p1 0 {vcm + vdiff / 2}
vn1 n1 0 {vcm - vdiff / 2}
xterm1 p1 n1 cm1 0 0 vdd vdd 0 rx_term
vp2 p2 0 {vcm + vdiff / 2}
vn2 n2 0 {vcm - vdiff / 2}
xterm2 p2 n2 cm2 0 vdd 0 vdd 0 rx_term
vp3 p3 0 {vcm + vdiff / 2}
vn3 n3 0 {vcm - vdiff / 2}
xterm3 p3 n3 cm3 0 vdd vdd vdd 0 rx_term
vp4 p4 0 {vcm + vdiff / 2}
vn4 n4 0 {vcm - vdiff / 2}
xterm4 p4 n4 cm4 vdd 0 0 vdd 0 rx_term
vp5 p5 0 {vcm + vdiff / 2}
vn5 n5 0 {vcm - vdiff / 2}
xterm5 p5 n5 cm5 vdd 0 vdd vdd 0 rx_term
vp6 p6 0 {vcm + vdiff / 2}
vn6 n6 0 {vcm - vdiff / 2}
xterm6 p6 n6 cm6 vdd vdd 0 vdd 0 rx_term
vp7 p7 0 {vcm + vdiff / 2}
vn7 n7 0 {vcm - vdiff / 2}
xterm7 p7 n7 cm7 vdd vdd vdd vdd 0 rx_term

* CENTRE-TAP CAPACITANCE, pads left open
vcmac cmac 0 dc {vcm} ac 1
xtap tapp tapn cmac 0 0 0 vdd 0 rx_term

.control
set num_threads=1
op
let term_vdd_current_na = -i(vdd) * 1e9
echo "term_vdd_current_na = $&term_vdd_current_na"
let best_error = 1e9
let best_code = -1
let best_ohm = 0
let ohm = (v(p0) - v(n0)) / (-i(vp0))
echo "r_diff_code0 = $&ohm"
if abs(ohm - 100) < best_error
  let best_error = abs(ohm - 100)
  let best_code = 0
  let best_ohm = ohm
end
let ohm = (v(p1) - v(n1)) / (-i(vp1))
echo "r_diff_code1 = $&ohm"
if abs(ohm - 100) < best_error
  let best_error = abs(ohm - 100)
  let best_code = 1
  let best_ohm = ohm
end
let ohm = (v(p2) - v(n2)) / (-i(vp2))
echo "r_diff_code2 = $&ohm"
if abs(ohm - 100) < best_error
  let best_error = abs(ohm - 100)
  let best_code = 2
  let best_ohm = ohm
end
let ohm = (v(p3) - v(n3)) / (-i(vp3))
echo "r_diff_code3 = $&ohm"
if abs(ohm - 100) < best_error
  let best_error = abs(ohm - 100)
  let best_code = 3
  let best_ohm = ohm
end
let ohm = (v(p4) - v(n4)) / (-i(vp4))
echo "r_diff_code4 = $&ohm"
if abs(ohm - 100) < best_error
  let best_error = abs(ohm - 100)
  let best_code = 4
  let best_ohm = ohm
end
let ohm = (v(p5) - v(n5)) / (-i(vp5))
echo "r_diff_code5 = $&ohm"
if abs(ohm - 100) < best_error
  let best_error = abs(ohm - 100)
  let best_code = 5
  let best_ohm = ohm
end
let ohm = (v(p6) - v(n6)) / (-i(vp6))
echo "r_diff_code6 = $&ohm"
if abs(ohm - 100) < best_error
  let best_error = abs(ohm - 100)
  let best_code = 6
  let best_ohm = ohm
end
let ohm = (v(p7) - v(n7)) / (-i(vp7))
echo "r_diff_code7 = $&ohm"
if abs(ohm - 100) < best_error
  let best_error = abs(ohm - 100)
  let best_code = 7
  let best_ohm = ohm
end
echo "term_best_code = $&best_code"
echo "r_diff_trimmed_ohm = $&best_ohm"
let term_cm_v = v(cm4)
echo "term_cm_v = $&term_cm_v"

ac lin 1 10meg 10meg
let term_cm_cap_pf = -imag(i(vcmac)) / (2 * pi * 10e6) * 1e12
echo "term_cm_cap_pf = $&term_cm_cap_pf"
.endc
.end
