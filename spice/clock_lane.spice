.subckt clock_tx ck1g ck1gb idle code[4] code[3] code[2] code[1] code[0] iref padp padn vdd vss

* PSEUDO-DIFFERENTIAL CLOCK
* Each bridge input is the outp arm of its own splitter, fed from its own phase of the TX clock,
* so the two inputs are mirror images and the pad clock keeps the phases' 50% duty whatever the
* arms' rise and fall delays are. The outn arms are left open.
xbufp ck1g ckbufp vdd vss tx_clkbuf
xbufn ck1gb ckbufn vdd vss tx_clkbuf
xsplitp ckbufp idle inp sparep vdd vss tx_splitter
xsplitn ckbufn idle inn sparen vdd vss tx_splitter

* DRIVER
xdac code[4] code[3] code[2] code[1] code[0] iref ibias ipcopy vdd vss tx_dac
xvref vref vdd vss tx_vref
xbridge inp inn padp padn ipcopy ibias vref vdd vss tx_bridge
xpadp padp vdd vss pad_esd
xpadn padn vdd vss pad_esd

* ESTIMATED WIRES
cwire_ckbufp ckbufp vss 10f
cwire_ckbufn ckbufn vss 10f
cwire_inp inp vss 8f
cwire_inn inn vss 8f
cwire_padp padp vss 20f
cwire_padn padn vss 20f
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
