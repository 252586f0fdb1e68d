.subckt clock_tx ck1g idle code[4] code[3] code[2] code[1] code[0] iref padp padn vdd vss
xbuf ck1g ckbuf vdd vss tx_clkbuf
xdrv ckbuf idle code[4] code[3] code[2] code[1] code[0] iref padp padn vdd vss tx_driver
cwire_ckbuf ckbuf vss 10f
.ends clock_tx

.subckt clock_rx padp padn term[2] term[1] term[0] ibias ckp ckn vdd vss
xpadp padp vdd vss pad_esd
xpadn padn vdd vss pad_esd
xterm padp padn cm term[2] term[1] term[0] vdd vss rx_term
xpre padp padn clp cln ibias vdd vss rx_preamp
xbuf clp cln ckp ckn vdd vss clk_buffer

* ESTIMATED WIRES
cwire_padp padp vss 15f
cwire_padn padn vss 15f
cwire_clp clp vss 8f
cwire_cln cln vss 8f
.ends clock_rx
