.subckt rx_deser de do ck ckb rst q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] ck250 vdd vss

* 500 MHZ PHASES
* even500 toggles on the falling edge of ck. Its synchronous reset is odd500, so within two ck
* periods even500 settles to odd500b delayed by half a ck period, whatever the reset release.
xodd500 ck rst odd500 odd500b vdd vss rx_divider
xeven500 ckb odd500 even500 even500b vdd vss rx_divider

* 250 MHZ PHASES
* odd250 is slaved to even250 the same way, so its inverse, ck250, lags even250 by half a ck period.
* The reset comes from the fast output (q) and the clock from qb to keep setup on this half-period path.
xeven250 even500b rst even250 even250b vdd vss rx_divider
xodd250 odd500b even250 odd250 ck250 vdd vss rx_divider

* 1:2 AT 500 MHZ
* de changes after a rising edge of ck and is taken on even500 edges, which follow falling edges.
* do changes after a falling edge and is taken on odd500 edges, which follow rising edges.
xeven1 de even500 evena evenb vdd vss rx_demux2
xodd1 do odd500 odda oddb vdd vss rx_demux2

* 1:2 AT 250 MHZ
* evena and evenb change after even500 rises and are taken on even250 edges, one ck period later.
* odda and oddb are taken on ck250 edges in the same way.
xeven2a evena even250 q[0] q[4] vdd vss rx_demux2
xeven2b evenb even250 q[2] q[6] vdd vss rx_demux2
xodd2a odda ck250 q[1] q[5] vdd vss rx_demux2
xodd2b oddb ck250 q[3] q[7] vdd vss rx_demux2

* WORD
* For slicer decisions e0 o0 e1 o1 e2 o2 e3 o3 in time order, q[2k] = ek and q[2k+1] = ok, so q[0] is
* the earliest bit. The boundary is set by the first rising edge of even500b after rst falls. rst is
* not synchronised, so the gearbox bit slip takes up a release that lands on that edge.
*
* q[0] q[2] q[4] q[6] change after even250 rises and q[1] q[3] q[5] q[7] half a ck period later, after
* ck250 rises. rx_gearbox must take q[7:0] on the falling edge of ck250 (its inverted clock), about
* 2 ns after the odd half and 1.5 ns before the next change of the even half. Margins at that edge
* from bench/rx_deser.sp with both slicers, worst of 60 mV and 2 mV, setup / hold:
*   tt_25C_1v80   1604 / 1662 ps
*   ss_125C_1v71  1507 / 1692 ps
*   ff_n40C_1v89  1661 / 1618 ps

* WIRE ESTIMATES
cwire_ck ck vss 4f
cwire_ckb ckb vss 4f
cwire_odd500 odd500 vss 5f
cwire_odd500b odd500b vss 3f
cwire_even500 even500 vss 4f
cwire_even500b even500b vss 3f
cwire_even250 even250 vss 5f
cwire_ck250 ck250 vss 5f
.ends
