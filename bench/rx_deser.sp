deserialiser behind both slicers, PRBS7 at 2 Gb/s

.param amp=60m
.param trim_code=32
.param tstop=76n
.param tcheck=10n
.param inhigh={0.5+amp/2}
.param inlow={0.5-amp/2}

* SUPPLY
vdd vdd 0 {vdd}
vdeser vdd vdd_deser 0

* CLOCKS
vck cksource 0 pulse(0 {vdd} 235p 30p 30p 470p 1n)
vckb ckbsource 0 pulse({vdd} 0 235p 30p 30p 470p 1n)
rck cksource ck 50
rckb ckbsource ckb 50
cwire_ck ck 0 15f
cwire_ckb ckb 0 15f

* RESET
vrst rstsource 0 pwl(0 {vdd} 2.85n {vdd} 2.95n 0)
rrst rstsource rst 50

* DATA
* Bit n is sampled at 0.25 + 0.5n ns, so the even slicer takes the even bits.
vinp inpsource 0 pwl(
+ 0 {inhigh} 3.475n {inhigh} 3.525n {inlow} 6.475n {inlow} 6.525n {inhigh} 6.975n {inhigh}
+ 7.025n {inlow} 9.475n {inlow} 9.525n {inhigh} 10.475n {inhigh} 10.525n {inlow} 12.475n {inlow}
+ 12.525n {inhigh} 12.975n {inhigh} 13.025n {inlow} 13.475n {inlow} 13.525n {inhigh} 13.975n {inhigh}
+ 14.025n {inlow} 15.475n {inlow} 15.525n {inhigh} 17.475n {inhigh} 17.525n {inlow} 18.475n {inlow}
+ 18.525n {inhigh} 18.975n {inhigh} 19.025n {inlow} 20.475n {inlow} 20.525n {inhigh} 20.975n {inhigh}
+ 21.025n {inlow} 21.475n {inlow} 21.525n {inhigh} 22.475n {inhigh} 22.525n {inlow} 23.475n {inlow}
+ 23.525n {inhigh} 24.975n {inhigh} 25.025n {inlow} 25.475n {inlow} 25.525n {inhigh} 25.975n {inhigh}
+ 26.025n {inlow} 26.475n {inlow} 26.525n {inhigh} 26.975n {inhigh} 27.025n {inlow} 27.975n {inlow}
+ 28.025n {inhigh} 30.475n {inhigh} 30.525n {inlow} 30.975n {inlow} 31.025n {inhigh} 31.475n {inhigh}
+ 31.525n {inlow} 33.475n {inlow} 33.525n {inhigh} 34.975n {inhigh} 35.025n {inlow} 36.475n {inlow}
+ 36.525n {inhigh} 36.975n {inhigh} 37.025n {inlow} 37.975n {inlow} 38.025n {inhigh} 38.475n {inhigh}
+ 38.525n {inlow} 39.475n {inlow} 39.525n {inhigh} 40.475n {inhigh} 40.525n {inlow} 40.975n {inlow}
+ 41.025n {inhigh} 41.975n {inhigh} 42.025n {inlow} 42.475n {inlow} 42.525n {inhigh} 42.975n {inhigh}
+ 43.025n {inlow} 43.475n {inlow} 43.525n {inhigh} 44.475n {inhigh} 44.525n {inlow} 44.975n {inlow}
+ 45.025n {inhigh} 46.975n {inhigh} 47.025n {inlow} 47.475n {inlow} 47.525n {inhigh} 48.475n {inhigh}
+ 48.525n {inlow} 49.975n {inlow} 50.025n {inhigh} 50.975n {inhigh} 51.025n {inlow} 51.475n {inlow}
+ 51.525n {inhigh} 51.975n {inhigh} 52.025n {inlow} 52.975n {inlow} 53.025n {inhigh} 53.475n {inhigh}
+ 53.525n {inlow} 53.975n {inlow} 54.025n {inhigh} 55.475n {inhigh} 55.525n {inlow} 55.975n {inlow}
+ 56.025n {inhigh} 57.475n {inhigh} 57.525n {inlow} 58.475n {inlow} 58.525n {inhigh} 59.475n {inhigh}
+ 59.525n {inlow} 60.475n {inlow} 60.525n {inhigh} 60.975n {inhigh} 61.025n {inlow} 61.475n {inlow}
+ 61.525n {inhigh} 61.975n {inhigh} 62.025n {inlow} 62.475n {inlow} 62.525n {inhigh} 62.975n {inhigh}
+ 63.025n {inlow} 63.475n {inlow} 63.525n {inhigh} 66.975n {inhigh} 67.025n {inlow} 69.975n {inlow}
+ 70.025n {inhigh} 70.475n {inhigh} 70.525n {inlow} 72.975n {inlow} 73.025n {inhigh} 73.975n {inhigh}
+ 74.025n {inlow}
+ )
vinn innsource 0 pwl(
+ 0 {inlow} 3.475n {inlow} 3.525n {inhigh} 6.475n {inhigh} 6.525n {inlow} 6.975n {inlow}
+ 7.025n {inhigh} 9.475n {inhigh} 9.525n {inlow} 10.475n {inlow} 10.525n {inhigh} 12.475n {inhigh}
+ 12.525n {inlow} 12.975n {inlow} 13.025n {inhigh} 13.475n {inhigh} 13.525n {inlow} 13.975n {inlow}
+ 14.025n {inhigh} 15.475n {inhigh} 15.525n {inlow} 17.475n {inlow} 17.525n {inhigh} 18.475n {inhigh}
+ 18.525n {inlow} 18.975n {inlow} 19.025n {inhigh} 20.475n {inhigh} 20.525n {inlow} 20.975n {inlow}
+ 21.025n {inhigh} 21.475n {inhigh} 21.525n {inlow} 22.475n {inlow} 22.525n {inhigh} 23.475n {inhigh}
+ 23.525n {inlow} 24.975n {inlow} 25.025n {inhigh} 25.475n {inhigh} 25.525n {inlow} 25.975n {inlow}
+ 26.025n {inhigh} 26.475n {inhigh} 26.525n {inlow} 26.975n {inlow} 27.025n {inhigh} 27.975n {inhigh}
+ 28.025n {inlow} 30.475n {inlow} 30.525n {inhigh} 30.975n {inhigh} 31.025n {inlow} 31.475n {inlow}
+ 31.525n {inhigh} 33.475n {inhigh} 33.525n {inlow} 34.975n {inlow} 35.025n {inhigh} 36.475n {inhigh}
+ 36.525n {inlow} 36.975n {inlow} 37.025n {inhigh} 37.975n {inhigh} 38.025n {inlow} 38.475n {inlow}
+ 38.525n {inhigh} 39.475n {inhigh} 39.525n {inlow} 40.475n {inlow} 40.525n {inhigh} 40.975n {inhigh}
+ 41.025n {inlow} 41.975n {inlow} 42.025n {inhigh} 42.475n {inhigh} 42.525n {inlow} 42.975n {inlow}
+ 43.025n {inhigh} 43.475n {inhigh} 43.525n {inlow} 44.475n {inlow} 44.525n {inhigh} 44.975n {inhigh}
+ 45.025n {inlow} 46.975n {inlow} 47.025n {inhigh} 47.475n {inhigh} 47.525n {inlow} 48.475n {inlow}
+ 48.525n {inhigh} 49.975n {inhigh} 50.025n {inlow} 50.975n {inlow} 51.025n {inhigh} 51.475n {inhigh}
+ 51.525n {inlow} 51.975n {inlow} 52.025n {inhigh} 52.975n {inhigh} 53.025n {inlow} 53.475n {inlow}
+ 53.525n {inhigh} 53.975n {inhigh} 54.025n {inlow} 55.475n {inlow} 55.525n {inhigh} 55.975n {inhigh}
+ 56.025n {inlow} 57.475n {inlow} 57.525n {inhigh} 58.475n {inhigh} 58.525n {inlow} 59.475n {inlow}
+ 59.525n {inhigh} 60.475n {inhigh} 60.525n {inlow} 60.975n {inlow} 61.025n {inhigh} 61.475n {inhigh}
+ 61.525n {inlow} 61.975n {inlow} 62.025n {inhigh} 62.475n {inhigh} 62.525n {inlow} 62.975n {inlow}
+ 63.025n {inhigh} 63.475n {inhigh} 63.525n {inlow} 66.975n {inlow} 67.025n {inhigh} 69.975n {inhigh}
+ 70.025n {inlow} 70.475n {inlow} 70.525n {inhigh} 72.975n {inhigh} 73.025n {inlow} 73.975n {inlow}
+ 74.025n {inhigh}
+ )
rinp inpsource inp 50
rinn innsource inn 50
cwire_inp inp 0 10f
cwire_inn inn 0 10f

* SLICERS
vtrim5 trim5 0 {vdd*(floor(trim_code/32)-2*floor(trim_code/64))}
vtrim4 trim4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
vtrim3 trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
xeven inp inn ckb de deb trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 rx_slicer
xodd inp inn ck do dob trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 rx_slicer

* DESERIALISER
xdeser de do ck ckb rst q7 q6 q5 q4 q3 q2 q1 q0 ck250 vdd_deser 0 rx_deser
cwire_de de 0 5f
cwire_do do 0 5f

* GEARBOX LOAD
* Each output sees a flop input of the gearbox, ck250 the input of its clock tree.
xloadp0 loadout0 q0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.9 ps=1.9 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
xloadn0 loadout0 q0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
cwire_q0 q0 0 10f
xloadp1 loadout1 q1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.9 ps=1.9 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
xloadn1 loadout1 q1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
cwire_q1 q1 0 10f
xloadp2 loadout2 q2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.9 ps=1.9 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
xloadn2 loadout2 q2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
cwire_q2 q2 0 10f
xloadp3 loadout3 q3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.9 ps=1.9 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
xloadn3 loadout3 q3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
cwire_q3 q3 0 10f
xloadp4 loadout4 q4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.9 ps=1.9 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
xloadn4 loadout4 q4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
cwire_q4 q4 0 10f
xloadp5 loadout5 q5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.9 ps=1.9 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
xloadn5 loadout5 q5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
cwire_q5 q5 0 10f
xloadp6 loadout6 q6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.9 ps=1.9 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
xloadn6 loadout6 q6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
cwire_q6 q6 0 10f
xloadp7 loadout7 q7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.19 as=0.19 pd=1.9 ps=1.9 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
xloadn7 loadout7 q7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
cwire_q7 q7 0 10f
xloadpck loadck ck250 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 nrd=0.15 nrs=0.15 sa=0 sb=0 sd=0 mult=1 m=1
xloadnck loadck ck250 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cwire_ck250 ck250 0 20f

.csparam tstop={tstop}
.csparam tcheck={tcheck}
.csparam supply={vdd}

.control
set num_threads=1
save v(ck) v(ckb) v(de) v(do) v(ck250) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdeser)
save v(xdeser.odd500) v(xdeser.odd500b) v(xdeser.even500) v(xdeser.even500b) v(xdeser.even250) v(xdeser.even250b)
save v(xdeser.evena) v(xdeser.evenb) v(xdeser.odda) v(xdeser.oddb)
save v(xdeser.xodd500.state) v(xdeser.xeven500.state) v(xdeser.xeven250.state) v(xdeser.xodd250.state)
* A 40 ps step decides a 2 mV input wrongly; 10 ps gives the figures of a 5 ps step.
tran 10p $&tstop

let half = supply / 2
let tend = tstop - 1e-9

* STAGES
* Each stage is timed at its own pins: the data input against every capturing edge of its clock.
set names = ( even500 odd500 even250a even250b odd250a odd250b evenphase500 oddphase250 divider_odd500 divider_even500 divider_even250 divider_odd250 gearbox0 gearbox1 gearbox2 gearbox3 gearbox4 gearbox5 gearbox6 gearbox7 )
set datas = ( de do xdeser.evena xdeser.evenb xdeser.odda xdeser.oddb xdeser.odd500 xdeser.even250 xdeser.xodd500.state xdeser.xeven500.state xdeser.xeven250.state xdeser.xodd250.state q0 q1 q2 q3 q4 q5 q6 q7 )
set clocks = ( xdeser.even500 xdeser.odd500 xdeser.even250 xdeser.even250 ck250 ck250 ckb xdeser.odd500b ck ckb xdeser.even500b xdeser.odd500b ck250 ck250 ck250 ck250 ck250 ck250 ck250 ck250 )
set edges = ( cross cross cross cross cross cross rise rise rise rise rise rise fall fall fall fall fall fall fall fall )

let setup_slack = 1
let hold_slack = 1
let gearbox_setup = 1
let gearbox_hold = 1
let unmeasured = 0
let stage = 1
foreach name $names
  set data = $datas[$&stage]
  set clock = $clocks[$&stage]
  set edge = $edges[$&stage]
  let setup = 1
  let hold = 1
  let dataprev = -1
  let datanext = -1
  let datalast = -1
  let clocklast = -1
  if vecmax(v($data)) > half
    if vecmin(v($data)) < half
      meas tran datalast when v($data)=$&half cross=last > /dev/null
    end
  end
  if vecmax(v($clock)) > half
    if vecmin(v($clock)) < half
      meas tran clocklast when v($clock)=$&half $edge=last > /dev/null
    end
  end
  if datalast > tcheck
    meas tran datanext when v($data)=$&half cross=1 td=$&tcheck > /dev/null
    if datanext < tcheck
      meas tran datanext when v($data)=$&half cross=2 td=$&tcheck > /dev/null
    end
  end
  let edgetime = tcheck
* A crossing in the time step that straddles td comes back first, even when it lies before td,
* so such a result is replaced by the next crossing.
  while edgetime < clocklast
    let from = edgetime + 1e-12
    meas tran edgetime when v($clock)=$&half $edge=1 td=$&from > /dev/null
    if edgetime < from
      meas tran edgetime when v($clock)=$&half $edge=2 td=$&from > /dev/null
    end
    if edgetime < from
      let edgetime = clocklast
      let unmeasured = unmeasured + 1
    end
    let more = 1
    while more > 0
      let more = 0
      if datanext > 0
        if datanext < edgetime
          let more = 1
          let dataprev = datanext
          let datanext = -1
          if dataprev < datalast
            let from = dataprev + 1e-12
            meas tran datanext when v($data)=$&half cross=1 td=$&from > /dev/null
            if datanext < from
              let datanext = -1
              if from < datalast
                meas tran datanext when v($data)=$&half cross=2 td=$&from > /dev/null
              end
            end
            if datanext < from
              let datanext = -1
            end
          end
        end
      end
    end
    if dataprev > 0
      if edgetime - dataprev < setup
        let setup = edgetime - dataprev
      end
    end
    if datanext > 0
      if datanext - edgetime < hold
        let hold = datanext - edgetime
      end
    end
  end
  let setup_ps = 1e12 * setup
  let hold_ps = 1e12 * hold
* A stage whose input never moved after tcheck has no slack to report.
  if setup < 1
    echo "setup_ps_$name = $&setup_ps"
  else
    let unmeasured = unmeasured + 1
  end
  if hold < 1
    echo "hold_ps_$name = $&hold_ps"
  else
    let unmeasured = unmeasured + 1
  end
* gearbox0 to gearbox7 are the gearbox margin, kept apart from the stage minimum
  if stage < 13
    if setup < setup_slack
      let setup_slack = setup
    end
    if hold < hold_slack
      let hold_slack = hold
    end
  else
    if setup < gearbox_setup
      let gearbox_setup = setup
    end
    if hold < gearbox_hold
      let gearbox_hold = hold
    end
  end
  let stage = stage + 1
end

* WORDS AT THE GEARBOX
* The gearbox takes q[7:0] on the falling edge of ck250.
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0
let words = vector(512)
let count = 0
meas tran clocklast when v(ck250)=$&half fall=last > /dev/null
let edgetime = tcheck
while edgetime < clocklast
  let from = edgetime + 1e-12
  meas tran edgetime when v(ck250)=$&half fall=1 td=$&from > /dev/null
  if edgetime < from
    meas tran edgetime when v(ck250)=$&half fall=2 td=$&from > /dev/null
  end
  if edgetime < from
    let edgetime = clocklast
  end
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(q$bit) at=$&edgetime > /dev/null
    let index = count + $bit
    let words[$&index] = 0
    if level > half
      let words[$&index] = 1
    end
  end
  let count = count + 8
end

* SLICER DECISIONS
* Each decision is read just before the same slicer's next one.
let decisions = vector(152)
let index = 0
while index < 152
  let when = 0.25e-9 + 0.5e-9 * index + 0.99e-9
  let decisions[$&index] = sent[index]
  if when < tend
    let parity = index - 2 * floor(index / 2)
    if parity = 0
      meas tran level find v(de) at=$&when > /dev/null
    else
      meas tran level find v(do) at=$&when > /dev/null
    end
    let decisions[$&index] = 0
    if level > half
      let decisions[$&index] = 1
    end
  end
  let index = index + 1
end

* WORD BOUNDARY
* Every even bit offset is tried, against the sent bits and against the slicer decisions, and the one
* with the fewest errors is kept. The second search tells deserialiser errors from slicer errors.
let errors = count
let errors_against_slicers = count
let boundary = -1
let offset = 0
while offset + count <= 152
  let wrong = 0
  let wrong_against_slicers = 0
  let position = 0
  while position < count
    let index = offset + position
    if words[position] <> sent[index]
      let wrong = wrong + 1
    end
    if words[position] <> decisions[index]
      let wrong_against_slicers = wrong_against_slicers + 1
    end
    let position = position + 1
  end
  if wrong < errors
    let errors = wrong
    let boundary = offset
  end
  if wrong_against_slicers < errors_against_slicers
    let errors_against_slicers = wrong_against_slicers
  end
  let offset = offset + 2
end

* SLICER ERRORS
let slicer_errors = 0
let slicer_bits = 0
let index = 0
while index < 152
  let when = 0.25e-9 + 0.5e-9 * index
  if when > tcheck
    if when + 1e-9 < tend
      let slicer_bits = slicer_bits + 1
      if decisions[index] <> sent[index]
        let slicer_errors = slicer_errors + 1
      end
    end
  end
  let index = index + 1
end

* POWER
meas tran current avg i(vdeser) from=$&tcheck to=$&tend > /dev/null
let power = 1e6 * supply * current

let setup_slack_ps = 1e12 * setup_slack
let hold_slack_ps = 1e12 * hold_slack
let gearbox_setup_ps = 1e12 * gearbox_setup
let gearbox_hold_ps = 1e12 * gearbox_hold
echo "deser_errors = $&errors"
echo "deser_bits_compared = $&count"
echo "deser_boundary_bit = $&boundary"
echo "deser_errors_against_slicers = $&errors_against_slicers"
echo "slicer_errors = $&slicer_errors"
echo "slicer_bits_compared = $&slicer_bits"
echo "setup_slack_ps_min = $&setup_slack_ps"
echo "hold_slack_ps_min = $&hold_slack_ps"
echo "gearbox_setup_ps = $&gearbox_setup_ps"
echo "gearbox_hold_ps = $&gearbox_hold_ps"
echo "stage_checks_unmeasured = $&unmeasured"
echo "power_uw = $&power"
.endc
.end
