.subckt tx_driver d idle code[4] code[3] code[2] code[1] code[0] iref padp padn vdd vss
xsplit d idle inp inn vdd vss tx_splitter
xdac code[4] code[3] code[2] code[1] code[0] iref ibias ipcopy vdd vss tx_dac
xvref vref vdd vss tx_vref
xbridge inp inn padp padn ipcopy ibias vref vdd vss tx_bridge
xpadp padp vdd vss pad_esd
xpadn padn vdd vss pad_esd

* ESTIMATED WIRES
* splitter to bridge 40 um, bridge to pad 80 um of wide metal
cwire_inp inp vss 8f
cwire_inn inn vss 8f
cwire_padp padp vss 20f
cwire_padn padn vss 20f
.ends tx_driver

.subckt tx_lane d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] ck1g ck1gb ck500 ck500b ck250 ck250b
+ idle code[4] code[3] code[2] code[1] code[0] iref padp padn vdd vddck vss
xser d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] ck1g ck1gb ck500 ck500b ck250 ck250b serial vdd vddck vss tx_serializer
xdrv serial idle code[4] code[3] code[2] code[1] code[0] iref padp padn vdd vss tx_driver

* ESTIMATED WIRES
cwire_serial serial vss 10f
.ends tx_lane
