* Bench clocks: ck500 edges sit on the falling edges of ck1g, ck250 edges on the
* falling edges of ck500, and each complement is the exact inverse of its phase.
* ck1g rising selects d0 of the last stage and falling selects its latched d1.
* d[7:0] must change 0.2 to 2.5 ns after a falling edge of ck250 (1 ns nominal).
* The word then leaves q in order d[0] to d[7], d[0] at the ck1g rising edge
* 3.5 ns after that ck250 falling edge.
.subckt tx_serializer d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] ck1g ck1gb ck500 ck500b ck250 ck250b
+ q vdd vddck vss

* CLOCK BUFFERS
xbuf1g ck1g c1g vddck vss tx_clkbuf
xbuf1gb ck1gb c1gb vddck vss tx_clkbuf
xbuf500 ck500 c500 vddck vss tx_clkbuf
xbuf500b ck500b c500b vddck vss tx_clkbuf
xbuf250 ck250 c250 vddck vss tx_clkbuf
xbuf250b ck250b c250b vddck vss tx_clkbuf

* 250 MHZ STAGE
xmux04 d[0] d[4] c250 c250b bits04 vdd vss tx_mux2
xmux26 d[2] d[6] c250 c250b bits26 vdd vss tx_mux2
xmux15 d[1] d[5] c250 c250b bits15 vdd vss tx_mux2
xmux37 d[3] d[7] c250 c250b bits37 vdd vss tx_mux2

* 500 MHZ STAGE
xmuxeven bits04 bits26 c500 c500b even vdd vss tx_mux2
xmuxodd bits15 bits37 c500 c500b odd vdd vss tx_mux2

* 1 GHZ STAGE
xmuxout even odd c1g c1gb q vdd vss tx_mux2

* ESTIMATED WIRES
* clock nets by fan-out: four, two and one tx_mux2 within 60, 40 and 20 um
cwire_c250 c250 vss 30f
cwire_c250b c250b vss 30f
cwire_c500 c500 vss 20f
cwire_c500b c500b vss 20f
cwire_c1g c1g vss 10f
cwire_c1gb c1gb vss 10f
cwire_bits04 bits04 vss 3f
cwire_bits26 bits26 vss 3f
cwire_bits15 bits15 vss 3f
cwire_bits37 bits37 vss 3f
cwire_even even vss 3f
cwire_odd odd vss 3f
.ends tx_serializer
