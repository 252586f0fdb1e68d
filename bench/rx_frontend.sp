rx front end: pads, termination, preamp and both slicers

.param padcm=0.35
.param swing=0.08
.param step=0.03
.param step_small=0.002

* KLU factors this matrix faster than Sparse, and the deck runs no .noise.
.option klu

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vodd vodd 0 {vdd}
vclk vclk 0 {vdd}
ibias vdd bias 20u
vswing swing 0 {swing}

* PAD DRIVE
* Data 1100 at 500 ps a bit, so each slicer sees 1010. The pad difference is v(amp) times v(bit).
* v(bit) crosses zero rising at v(shift) and falling 1 ns later, every 2 ns; the first run of the
* control block measures the clock edges, and v(shift) then places the data against them.
vamp amp 0 dc {step/2}
vsmall small 0 dc {step_small/2}
vshift shift 0 dc 1.2n
bbit bit 0 v=pwl(time - v(shift) - 2n*floor((time - v(shift))/2n), 0, 0, 15p, 1, 985p, 1, 1.015n, -1, 1.985n, -1, 2n, 0)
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
* The odd slicer decides at the falling edge of cka, the even one at the falling edge of ckb,
* which is the rising edge of cka.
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
save v(vdd) v(small) v(bit) v(outp) v(outn) v(cka) v(ckb) v(qo) v(qe) i(vodd)
save v(xodd.oa) v(xodd.ob) v(xeven.oa) v(xeven.ob)
let size = 0

* CLOCK EDGES AND PREAMP DELAY
* A short run finds each slicer's decision edge between 1 and 2 ns at its own ck pin, and the
* delay from the pad source to the slicer input at the data crossing of 1.2 ns.
tran 10p 2n
let vsup = v(vdd)[0]
let half = vsup / 2
let input = v(outp) - v(outn)
meas tran oddfirst when v(cka)=$&half fall=1 td=1n > /dev/null
meas tran evenfirst when v(ckb)=$&half fall=1 td=1n > /dev/null
meas tran crossing when input=0 cross=1 td=1.1n > /dev/null
let delay = crossing - 1.2e-9
let spacing = evenfirst - oddfirst
if spacing < 0
  let spacing = spacing + 1e-9
end
let decision_spacing_ps = 1e12 * spacing
let preamp_delay_ps = 1e12 * delay
echo "decision_spacing_ps = $&decision_spacing_ps"
echo "preamp_delay_ps = $&preamp_delay_ps"

* DATA PLACEMENT
* Each data edge lies between an odd decision and the next even one, so it is made to reach the
* slicer input halfway between them: half a UI from each when the two phases are 500 ps apart.
let edge = oddfirst + spacing / 2 - delay
let start = edge - 2e-9 * floor(edge / 2e-9)
alter vshift dc = $&start
let tstop = oddfirst + 6.1e-9
if evenfirst > oddfirst
  let tstop = evenfirst + 6.1e-9
end

* Vectors stay with the run that made them, so the placement goes on in variables.
set evenfirst = "$&evenfirst"
set oddfirst = "$&oddfirst"
set delay = "$&delay"
set tstop = "$&tstop"

* PLACED RUNS
* Two pad amplitudes, the 30 mV step first. Decisions 0 to 5 of each slicer are timed from their
* own edges and 1 to 5 are checked. q is read 950 ps after its clock edge, just before that
* slicer's next decision, so a slow but right decision counts as right and shows in its clock to
* q; a wrong one counts 950 ps there. An evaluation whose oa and ob have not split by half the
* supply at the slicer's own reset is unresolved, and its margin is taken to the next decision
* edge, the earliest that its nodes can split again.
while size < 2
  tran 10p $tstop
  let vsup = v(vdd)[0]
  let half = vsup / 2
  let delay = $delay
  let first = vector(2)
  let first[0] = $evenfirst
  let first[1] = $oddfirst
  let input = v(outp) - v(outn)
  let splitodd = abs(v(xodd.oa) - v(xodd.ob))
  let spliteven = abs(v(xeven.oa) - v(xeven.ob))
  let errors = vector(2) * 0
  let worst = vector(2) * 0
  let margin = vector(2) * 0 + 1
  let unresolved = vector(2) * 0
  let distance = vector(2) * 0 + 1
  let side = 0
  while side < 2
    let last = 0
    let decision = 0
    while decision < 6
      let from = first[side] + decision * 1e-9 - 0.25e-9
      if side = 0
        meas tran tck when v(ckb)=$&half fall=1 td=$&from > /dev/null
        meas tran treset when v(ckb)=$&half rise=1 td=$&tck > /dev/null
      else
        meas tran tck when v(cka)=$&half fall=1 td=$&from > /dev/null
        meas tran treset when v(cka)=$&half rise=1 td=$&tck > /dev/null
      end
      let tread = tck + 0.95e-9
      let tsent = tck - delay
      meas tran sent find v(bit) at=$&tsent > /dev/null
      if side = 0
        meas tran level find v(qe) at=$&tread > /dev/null
      else
        meas tran level find v(qo) at=$&tread > /dev/null
      end
      let want = 0
      if sent > 0
        let want = 1
      end
      if decision > 0

        * clock to q
        let delay_q = 0
        if abs(level / vsup - want) > 0.2
          let errors[$&side] = errors[side] + 1
          let delay_q = 0.95e-9
        else
          if abs(level - last) > half
            if side = 0
              meas tran tq when v(qe)=$&half cross=1 td=$&tck > /dev/null
            else
              meas tran tq when v(qo)=$&half cross=1 td=$&tck > /dev/null
            end
            let delay_q = tq - tck
          end
        end
        if delay_q > worst[side]
          let worst[$&side] = delay_q
        end

        * resolution against the slicer's own reset
        if side = 0
          meas tran peak max spliteven from=$&tck to=$&treset > /dev/null
        else
          meas tran peak max splitodd from=$&tck to=$&treset > /dev/null
        end
        let tsplit = tck + 1e-9
        if peak > half
          if side = 0
            meas tran tsplit when spliteven=$&half rise=1 td=$&tck > /dev/null
          else
            meas tran tsplit when splitodd=$&half rise=1 td=$&tck > /dev/null
          end
        else
          let unresolved[$&side] = unresolved[side] + 1
        end
        if treset - tsplit < margin[side]
          let margin[$&side] = treset - tsplit
        end

        * slicer input crossing against the decision, at the 30 mV step
        if size = 0
          if side = 0
            let before = tck - 0.45e-9
            meas tran tinput when input=0 cross=1 td=$&before > /dev/null
            let gap = tck - tinput
          else
            meas tran tinput when input=0 cross=1 td=$&tck > /dev/null
            let gap = tinput - tck
          end
          if gap < distance[side]
            let distance[$&side] = gap
          end
        end
      end
      let last = level
      let decision = decision + 1
    end
    let side = side + 1
  end

  let errors_all = errors[0] + errors[1]
  let worst_all_ps = 1e12 * vecmax(worst)
  let even_errors = errors[0]
  let odd_errors = errors[1]
  let even_ck_to_q = 1e12 * worst[0]
  let odd_ck_to_q = 1e12 * worst[1]
  let even_margin = 1e12 * margin[0]
  let odd_margin = 1e12 * margin[1]
  let even_unresolved = unresolved[0]
  let odd_unresolved = unresolved[1]
  if size = 0
    let even_lead = 1e12 * distance[0]
    let odd_lag = 1e12 * distance[1]
    echo "slicer_errors = $&errors_all"
    echo "slicer_ck_to_q_ps = $&worst_all_ps"
    echo "even_errors = $&even_errors"
    echo "odd_errors = $&odd_errors"
    echo "even_ck_to_q_ps = $&even_ck_to_q"
    echo "odd_ck_to_q_ps = $&odd_ck_to_q"
    echo "even_resolve_margin_ps = $&even_margin"
    echo "odd_resolve_margin_ps = $&odd_margin"
    echo "even_unresolved = $&even_unresolved"
    echo "odd_unresolved = $&odd_unresolved"
    echo "even_input_lead_ps = $&even_lead"
    echo "odd_input_lag_ps = $&odd_lag"
    meas tran iodd avg i(vodd) from=1.5n to=7.5n > /dev/null
    let slicer_power_uw = -1e6 * vsup * iodd
    echo "slicer_power_uw = $&slicer_power_uw"
    let small_amp = v(small)[0]
    alter vamp dc = $&small_amp
  else
    echo "slicer_errors_small = $&errors_all"
    echo "slicer_ck_to_q_small_ps = $&worst_all_ps"
    echo "even_errors_small = $&even_errors"
    echo "odd_errors_small = $&odd_errors"
    echo "even_ck_to_q_small_ps = $&even_ck_to_q"
    echo "odd_ck_to_q_small_ps = $&odd_ck_to_q"
    echo "even_resolve_margin_small_ps = $&even_margin"
    echo "odd_resolve_margin_small_ps = $&odd_margin"
    echo "even_unresolved_small = $&even_unresolved"
    echo "odd_unresolved_small = $&odd_unresolved"
  end
  let size = size + 1
end
.endc
.end
