far-end swing and common mode over the DAC codes

.param term_code=4
.param dac_code=16

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
iref_high vdd iref_high 20u
iref_low vdd iref_low 20u
iref_aggr vdd iref_aggr 20u
iref_laggr vdd iref_laggr 20u

* CODES
vc4 c4 0 {vdd*(floor(dac_code/16)-2*floor(dac_code/32))}
vc3 c3 0 {vdd*(floor(dac_code/8)-2*floor(dac_code/16))}
vc2 c2 0 {vdd*(floor(dac_code/4)-2*floor(dac_code/8))}
vc1 c1 0 {vdd*(floor(dac_code/2)-2*floor(dac_code/4))}
vc0 c0 0 {vdd*(dac_code-2*floor(dac_code/2))}
vt2 t2 0 {vdd*(floor(term_code/4)-2*floor(term_code/8))}
vt1 t1 0 {vdd*(floor(term_code/2)-2*floor(term_code/4))}
vt0 t0 0 {vdd*(term_code-2*floor(term_code/2))}

* ONE LANE SENDING 1, ONE SENDING 0
* Each has its aggressor pair idle beside it and terminated at the far end.
xhigh vdd 0 c4 c3 c2 c1 c0 iref_high hnp hnn vdd 0 tx_driver
xhaggr 0 vdd c4 c3 c2 c1 c0 iref_aggr hap han vdd 0 tx_driver
xhch hnp hnn hap han hfp hfn hfap hfan 0 channel4
xhpadp hfp vdd 0 pad_esd
xhpadn hfn vdd 0 pad_esd
xhterm hfp hfn hcm t2 t1 t0 vdd 0 rx_term
xhapadp hfap vdd 0 pad_esd
xhapadn hfan vdd 0 pad_esd
xhaterm hfap hfan hacm t2 t1 t0 vdd 0 rx_term

xlow 0 0 c4 c3 c2 c1 c0 iref_low lnp lnn vdd 0 tx_driver
xlaggr 0 vdd c4 c3 c2 c1 c0 iref_laggr lap lan vdd 0 tx_driver
xlch lnp lnn lap lan lfp lfn lfap lfan 0 channel4
xlpadp lfp vdd 0 pad_esd
xlpadn lfn vdd 0 pad_esd
xlterm lfp lfn lcm t2 t1 t0 vdd 0 rx_term
xlapadp lfap vdd 0 pad_esd
xlapadn lfan vdd 0 pad_esd
xlaterm lfap lfan lacm t2 t1 t0 vdd 0 rx_term

.control
set num_threads=1
op
let swing = 1000 * ((v(hfp) - v(hfn)) - (v(lfp) - v(lfn))) / 2
let cm = 1000 * (v(hfp) + v(hfn) + v(lfp) + v(lfn)) / 4
let near = 1000 * (v(hnp) + v(hnn) + v(lnp) + v(lnn)) / 4
let lowest = 1000 * v(hnn)
echo "swing_mv = $&swing"
echo "common_mode_mv = $&cm"
echo "near_common_mode_mv = $&near"
echo "near_low_pad_mv = $&lowest"
.endc
.end
