rx front end: pads, termination, preamp and both slicers

.param padcm=0.35
.param swing=0.08
.param step=0.03
.param step_small=0.002

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vodd vodd 0 {vdd}
vclk vclk 0 {vdd}
ibias vdd bias 20u
vswing swing 0 {swing}

* PAD DRIVE
* Data 1100 at 500 ps a bit, so each slicer sees 1010. The pad difference is v(amp) times v(bit).
vamp amp 0 dc {step/2}
vsmall small 0 dc {step_small/2}
vbit bit 0 pulse(1 -1 1.2n 30p 30p 970p 2n)
bsrcp srcp 0 v = {padcm} + v(amp) * v(bit)
bsrcn srcn 0 v = {padcm} - v(amp) * v(bit)
rsrcp srcp padp 50
rsrcn srcn padn 50

* FRONT END
xesdp padp vdd 0 pad_esd
xesdn padn vdd 0 pad_esd
xterm padp padn cm vdd 0 0 vdd 0 rx_term
xpre padp padn outp outn bias vdd 0 rx_preamp
* Wires as in the lane level: pads to preamp 60 um, preamp to slicers 30 um.
cwire_padp padp 0 15f
cwire_padn padn 0 15f
cwire_outp outp 0 8f
cwire_outn outn 0 8f

* SLICER CLOCKS
* The odd slicer decides at the falling edge of cka, the even one at the falling edge of ckb.
vck cksrc 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rck cksrc ckin 50
xphase ckin 0 cka ckb vclk 0 tx_splitter
cwire_cka cka 0 12f
cwire_ckb ckb 0 12f

* SLICERS, TRIM AT CODE 32
xodd outp outn cka qo qbo vodd 0 0 0 0 0 vodd 0 rx_slicer
xeven outp outn ckb qe qbe vdd 0 0 0 0 0 vdd 0 rx_slicer

* DESERIALISER FIRST LATCHES AS LOAD
xdemo qo cka do0 do1 vdd 0 rx_demux2
xdemob qbo cka dob0 dob1 vdd 0 rx_demux2
xdeme qe ckb de0 de1 vdd 0 rx_demux2
xdemeb qbe ckb deb0 deb1 vdd 0 rx_demux2
cwire_qo qo 0 10f
cwire_qbo qbo 0 10f
cwire_qe qe 0 10f
cwire_qbe qbe 0 10f

.control
set num_threads=1
let size = 0

* Two pad amplitudes, the 30 mV step first
while size < 2
  tran 10p 10n
  let vsup = v(vdd)[0]
  let half = vsup / 2
  set half = "$&half"
  let errors = 0
  let worst = 0

  * Decisions 3 to 7 of each slicer. Both see the level sent from k + 0.2 ns to k + 1.2 ns, which is 1 for
  * even k; the even slicer decides near k + 0.55 ns and the odd one near k + 1.05 ns, and q is read 0.9 ns later.
  let k = 3
  while k < 8
    let sign = 1 - 2 * (k % 2)
    let todd = (k + 1.95) * 1e-9
    let teven = (k + 1.45) * 1e-9
    meas tran qodd find v(qo) at=$&todd
    meas tran qeven find v(qe) at=$&teven
    let wantodd = (1 + sign) / 2
    let wanteven = (1 + sign) / 2
    if abs(qodd / vsup - wantodd) > 0.2
      let errors = errors + 1
    end
    if abs(qeven / vsup - wanteven) > 0.2
      let errors = errors + 1
    end

    * clock to q of the odd slicer, from the falling clock to q at half supply, where q toggled
    if k > 3
      if abs(qodd - lastodd) > half
        let tfrom = (k + 0.8) * 1e-9
        meas tran tck when v(cka)=$half fall=1 td=$&tfrom
        meas tran tq when v(qo)=$half cross=1 td=$&tck
        let delay = tq - tck
        if delay > worst
          let worst = delay
        end
      end
    end
    let lastodd = qodd
    let k = k + 1
  end

  let ck_to_q_ps = 1e12 * worst
  if size = 0
    echo "slicer_errors = $&errors"
    echo "slicer_ck_to_q_ps = $&ck_to_q_ps"
    meas tran iodd avg i(vodd) from=3n to=9n
    let slicer_power_uw = -1e6 * vsup * iodd
    echo "slicer_power_uw = $&slicer_power_uw"
    let small_amp = v(small)[0]
    alter vamp dc = $&small_amp
  else
    echo "slicer_errors_small = $&errors"
    echo "slicer_ck_to_q_small_ps = $&ck_to_q_ps"
  end
  let size = size + 1
end
.endc
.end
