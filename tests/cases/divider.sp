resistor divider for the deck runner
.param top=1k
v1 in 0 1.8
r1 in mid {top}
r2 mid 0 1k
.control
op
let half = v(mid)
echo "half_v = $&half"
echo "digits = $numdgt"
.endc
.end
