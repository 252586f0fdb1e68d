resistor divider whose measure fails
v1 in 0 1.8
r1 in mid 1k
r2 mid 0 1k
.tran 1n 10n
.meas tran never when v(mid)=5
.end
