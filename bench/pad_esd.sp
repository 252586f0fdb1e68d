pad_esd capacitance at the pad common mode

.param vpad=0.35

vdd vdd 0 {vdd}
vpad pad 0 dc {vpad} ac 1
xpad pad vdd 0 pad_esd

.control
set num_threads=1
op
let pad_vdd_leak_na = -i(vdd) * 1e9
echo "pad_vdd_leak_na = $&pad_vdd_leak_na"
ac lin 1 1e9 1e9
let cpad = -imag(i(vpad)) / (2 * pi * frequency)
let pad_cap_ff = cpad * 1e15
echo "pad_cap_ff = $&pad_cap_ff"
.endc
.end
