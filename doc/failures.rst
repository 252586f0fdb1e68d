Design failures
===============

Each failure met while the blocks and the lane were first built, with its cause and the fix.
They are kept so that the same trap is not walked into twice.

Termination and channel
-----------------------

- **Termination read 18 times too high.** A leg built as one ``res_high_po_5p73`` instance with
  ``m=14`` measured 899 ohm instead of 64 ohm. ngspice dropped the multiplier on the kit's
  fixed-width resistor subcircuit when it was nested in a cell. Each unit is now its own
  instance with ``m=1`` (vectored instance names in the schematic).
- **Skin model too inductive at low frequency.** The first fit used a square-root-of-frequency
  shape from 30 MHz, which gave an internal inductance two to three times the external one
  below 1 GHz. The skin branches now stay flat below their onset, and the DC resistance is the
  fitted value.

Transmit serial path
--------------------

- **Uneven mux output edges (75 ps at tt).** The select stage's weak PMOS stack drove a larger
  output inverter. Widening the select PMOS and data NMOS balanced the edges to within 3 ps at
  tt and ss without widening the clocked devices.
- **Splitter matching depended on the input edge.** A change in the mux output stage moved the
  splitter mismatch at ss from 4 ps to 19 ps. Both arms were resized against the real mux as
  their driver. A variant with an extra input inverter reached only 14 ps and was dropped.
- **Splitter outputs held by the cross-couple.** At 0.84 um the cross-coupled inverters
  latched the outputs. They stay at 0.42 um, which aligns the crossing without holding it.
- **Serializer bench too slow.** A 2 ps maximum step cost about two minutes a corner. A 10 ps
  step gives the same delays within 0.1 ps in about 28 s.
- **Clock buffer edges against power.** One buffer cell sized for the 0.3 mW budget at tt gives
  10-90% edges of about 380 ps on the 250 MHz net at ss. The 250 MHz stage tolerates this, and
  a faster buffer would cost about 20 uW more.

Transmit bridge and bias
------------------------

- **Pads broke Kirchhoff's current law.** The kit's plain junction diodes carry an internal
  series resistance of about 1 nano-ohm. With them on the pads, ngspice converged to solutions
  in which microamperes went missing at the pad node (2.5 uA through a 1 k source at 350 mV,
  0.1 mA at ff in the bridge), the bridge CM read up to 79 mV low, and the lane transient
  stopped at its first steps with "timestep too small". pad_esd now uses the kit's ESD diode
  models, which carry a 1.1 ohm series resistor and no internal one.
- **Bias start-up order.** M1a first took its gate from the DAC's summing node, so it turned on
  long before M4's large gate had charged from the 20 uA reference. The CM ran to 0.85 V or to
  0 V and the transient stopped. The PMOS copy (ipcopy) is now made from the M4 bias, so M1a
  cannot turn on before M4 can sink.
- **M4 replica at the wrong drain voltage.** A plain diode replica (drain at Vgs) made M4, whose
  drain sits near 0.2 V, run 6 to 10% low, and the CM erred by up to 56 mV at ss and code 31.
  The replica now has a wide low-Vt device stacked on it that holds its drain near 0.2 V.
- **Data edges lift the CM.** The transitions put 38 to 44 mV peak-to-peak of CM spikes on the
  pads, and the loop regulates the time average, so the CM at the bit centres sits 8 to 15 mV
  higher in data mode than idle. Before the pads were moved to the ESD diode models, this and a
  static offset of 14 mV kept the power-up case with PRBS7 at ss outside 20 mV of vref. With the
  corrected pads the same case settles in 191 ns to 2.9 mV of vref (blocks bench of ``signoff run`` at ss, schematic).
- **Bench sources.** A PWL source with ``r=`` and ``td=`` repeat stopped the power-up transient
  with "timestep too small"; the deck now carries an explicit PRBS7 PWL. Vectors made by ``let``
  in an ngspice control loop do not survive the next ``op``, so the swing search runs one
  operating point per deck.

Receive clock path
------------------

- **Junction capacitance swamped short MOS loads.** Delay-line loads with source and drain on
  the stage node carried about 0.7 fF of junction each even when off, and at code 63 the line
  swallowed the clock. The loads now put their gate on the node and take their channel from the
  code line.
- **Mixed NMOS and PMOS loads skewed the duty cycle** by about 4 ps a stage pair (54% at code 63).
  PMOS gate loads alone give about 51.5% at tt.
- **Segment lines bounced.** The thermometer segment lines carry 32 gates, bounced more than the
  binary lines, and made the 47 to 48 step 20 to 22 ps. Stiffer line drivers brought it to 15 ps.
- **Bench artefact after a code change.** The first edge after a code change came 4 or 22 ps
  off, because the shared starving bias takes about 1 ns to recover. The bench now idles one
  window and lets 1 ns pass before the measured edge.
- **Forwarded clock lost at ss, -40 C, 1.71 V.** The clock lane's single splitter and
  tx_clkbuf (rising edge 251 ps, falling 137 ps there) sent the clock 310 ps high of each
  1,000 ps, clk_buffer handed 575 ps to the delay lines, and rx_delay's 18 starved stages, whose
  nodes ended each swing with a slow tail at 1.71 V, shrank or widened the pulse further at
  every stage, so 20 codes lost periods. The delay-line deck drove an ideal 50% clock and the
  lane ran only at the locked corners, where ckp stayed near 50%. The clock lane now drives each
  bridge input from its own splitter arm and TX clock phase, tx_clkbuf's rise and fall are
  within 15 ps, and rx_delay has 24 stages at 100 uA with starving devices eight times wider.
- **Delay-line cures that did not work.** Doubling or tripling current and loads left the
  1.68 um switches unable to pass the current at ss, 125 C; scaling switches too only made a
  parallel copy; a restoring inverter after every starved stage or every second one still lost
  the clock at code 63; 28 and 32 stages gained little; a line with fewer loads met the duty
  but had 361 ps of range at ff.
- **tx_clkbuf sizes that did not work.** Scaling both stages by 1.5 at the same ratio still
  left a 5.5 ps gap at ss, -40 C; a long first stage or a weak first pull-up moved the skew at
  every corner alike and overlapped the bridge inputs by up to 232 ps when hot; full equal
  fan-out cost 18 to 27% more than the 0.3 mW budget.
- **PMOS input pair starved at 0.5 V.** pfet_01v8 at L = 0.5 um needs about 1.2 V of source-gate
  voltage at 20 uA, and pfet_01v8_lvt needs L of at least 0.35 um, so the first clock buffer
  draft had 625 ps of delay and 53 to 58% duty. The buffer now AC-couples each input through a
  MIM capacitor into an inverter held at its own switching point by a poly resistor.
- **Slow first inverters.** With L = 0.5 um the first inverters had a gain near one at 1 GHz and
  the cross-coupled pair latched. They are now at L = 0.15 um.

Receiver front end
------------------

- **Resistor multiplier ignored.** ``m`` on the kit's poly resistors did nothing in ngspice
  (``m=4`` simulated as one unit), because the kit's resistor subcircuit uses its multiplier for
  mismatch only. Resistors are built from wider bodies or separate instances.
- **Offset of the CM replica amplifier.** Its output and mirror nodes sat at different drain
  voltages, so DIBL gave about 35 mV of systematic offset and an output CM of 407 mV at ss.
  Long (2 um) input devices and a wider mirror that sits near the bias fixed it.
- **First slicer trim.** Binary current units from the tail gave more than 250 mV of offset at
  mid-code, because long-channel scaling did not track, and put about 600 fF of gate on the tail.
  Two R-2R ladders driving a small trim pair replaced them; mid-code is balanced by construction.
- **Slicer stuck at ss.** An SR latch placed straight behind the slow StrongARM did not flip
  before reset, and q sat at mid-rail. Isolating inverters and output drivers were added; the
  slicer is still slow (clock to q of 0.6 ns at ss with a 30 mV pad input).
- **Trim bench slot too short.** An 8 ns slot per code was too short for the bench's tracking
  loop and gave a false zero step. Slots are 10 ns.

Deserialiser
------------

- **Slow divider output.** The divider's q came two small inverters behind its slave latch,
  359 ps after the clock at tt, which left 141 ps of setup where the even 500 MHz phase samples
  the odd one, and less at ss. The master is now a clocked NOR with the reset, so q is one
  inverter behind the slave (200 ps) and that setup is 222 ps at ss.
- **Odd 250 MHz reset from the slow output.** Resetting the odd 250 MHz divider from the even
  divider's qb put two divider delays into half a clock period (setup about 20 ps at ss by
  estimate). It now resets from the fast q, and the lane clock is taken from its qb (192 ps of
  setup at ss).
- **Bench loop hung at ss.** ngspice's ``meas ... when ... td=`` can return a crossing inside the
  time step that straddles ``td``, before ``td`` itself, so the bench's loop never advanced. It
  now retries with the next crossing and stops if time still does not advance.
- **Slicers locked each other through the shared preamp output.** With a 2 mV input at ff the front-end
  bench decided 3 of 10 pad steps wrongly. The slicer alone has no memory to speak of (the
  hysteresis deck gives 0.50, 0.20 and 0.20 mV at tt, ss and ff). The cause is the other slicer
  on the same preamp output: its reset discharges its input-pair drains unequally and kicks
  about -4 mV onto the shared node, with the sign of its own last decision, just as the first
  slicer starts to integrate. At ff, pad CM 300 mV, that exceeded the 2.6 mV signal and both
  slicers held one value whatever the data. A delayed reset through two series NMOS devices
  cured ff but made ss fail a 2 mV step, and was dropped. Half-size PMOS neutralisers from each
  input-pair drain to the opposite input now cancel the kick.
- **Slow decision at ss after neutralising.** The neutralisers' drain load left a 2 mV decision
  at ss unresolved when reset began. The tail went from 6 to 12 um.
- **Trim range lost with the wider tail.** The trim gain fell by about 20%, below +-40 mV. The
  trim devices went from 1.55 to 1.8 um, which raised the hysteresis at ss to 0.75 mV.
- **Deserialiser bench time step.** The 61 of 136 wrong bits at ff with a 2 mV slicer input came
  from the deck's 40 ps maximum step, which cannot resolve a 2 mV regeneration. At 10 ps the same
  slicer gives 0 of 136 (design run at ff, schematic). The deck's step is now bounded accordingly.
- **Deserialiser deck cost.** Its clocks and data were PULSE and PWL sources, whose corners cut
  the step. They are now behavioural sources behind the same 50 ohm, and the solver is KLU, for
  about 28% less CPU with every stage's slack within 0.7 ps. Behavioural pwl() takes literal
  points only, so the data are written as the low level plus the amplitude times a 0/1 pwl().

Bench speed and design runs
---------------------------

- **Decks that need their breakpoints.** Behavioural clocks moved the delay line's delays by
  1.8 ps at ff and scaled the trim bench's trip points by 1.5%, and KLU reports a singular matrix
  at the trim gates, so those decks keep PULSE sources and the default solver.
- **Design runs disagreed with sign-off.** Design runs read no start-up file, while sign-off's
  runs read one with ``ngbehavior=hsa`` and more, and the ss trim step read 2.01 mV where
  sign-off gave 1.76 mV. Design runs now write exactly sign-off's header and start-up file, and
  ``bench/rx_slicer_trim.sp`` at ss gives 1.76184 mV both ways.
- **Stimulus breakpoints cost a third of the lane's steps.** At every corner of a PULSE or PWL
  edge ngspice cuts the next step to a tenth and the order to one. The lane's clocks, data and
  aggressor are behavioural ``pwl(time)`` sources behind the same 50 ohm, which set no
  breakpoints. The lane went from about 4.3 to 2.2 to 2.8 CPU seconds a bit
  (``signoff sim`` of the lane bench at tt and ss, schematic).
- **Behavioural pwl() runs on.** It extrapolates its last segment, so data inputs ramped to tens
  of volts after their last edge and the pad eye read -29 mV. Each source holds its last level.
- **Larger steps move the clock.** At a 50 or 100 ps maximum step the delayed slicer clock moved
  by 30 to 45 ps, so the step bound stays at 25 ps.
- **Shorter delay-table windows.** A 4 ns window and 0.6 ns of settling a code at ss moved the
  rising delays by up to 1.26 ps and the falling ones by up to 9.6 ps, because the line's bias is
  still settling more than 4 ns after a code change. The deck keeps 5 ns and 1 ns a code.
- **Device bypass moved the figures.** ``option bypass=1`` moved the delay of code 1 from
  1555.11 to 1553.32 ps, and in the hysteresis deck the fine falling ramp's hold no longer set q,
  so the deck failed. It is not used.
- **Hysteresis ramps depend on their start.** Three passes (2, 0.25 and 0.05 mV) in place of the
  deck's ramps moved both thresholds at ss by one fine step and read 0.55 mV of hysteresis against
  0.65; a 20 ps step bound did the same. The slicer's threshold depends on how long the ramp has
  run, so the deck keeps its ramps and 10 ps bound.
- **Aperture at a 10 ps step.** Rise and fall each moved one bisection step (90.43 to 89.26 and
  79.88 to 81.05 ps), so the deck keeps 5 ps.
- **Source stepping is not cheaper everywhere.** In the clock-path and aperture decks it gave
  singular-matrix warnings at ff, which the log check fails; in the swing deck it cost 14 to 21%
  more at ss and tt; in the trim deck it moved the ss trim step by 0.0012 mV. Only the preamp deck
  uses it (fewer Newton iterations at tt and ff, more at ss).
- **Clock-path windows shorter than the line.** With 2 ns a code the period that a code owns
  left the line after the next change, and the steps read -15 to -91 ps. The window now holds
  the line's longest delay, and the bench fails if an owned edge leaves after the next change.
  At ss, -40 C, KLU printed a singular matrix at rx_delay's segment node seg2 at the operating
  point; ``rshunt=1e12`` removed it without moving a figure.
- **KLU in the clock-buffer deck.** Every run printed a singular matrix at rx_delay's segment
  node ``xp8.seg2``, which the deck check fails; the figures alone had looked the same. The deck
  keeps the default solver, at a 20 ps step bound, which moves the duty cycle by at most 0.06%.
- **An offset search tuned on the schematic slicer.** A start from the trim code with a typical
  slope used fewer runs in design runs, which simulate the schematic slicer (about 1,700 of
  distance a volt), but more under sign-off, which extracts it (130 to 180 a volt). The search
  was left as it was.
- **A node hint in the front-end deck** changed which DC solution the latches start from and
  flipped the 2 mV decision at ss, and saved no CPU. It is not used.
- **Margins decks at their floor.** The deserialiser decks take about 18,400 Newton steps at their
  20 ps bound over 76 ns, of which reading costs 1.3 of 146 CPU s at ss; a 30 ps bound saved 13%
  and moved the 60 mV setup margin from 6.99 to 2.32 ps, and one deck for both amplitudes cost
  more than two. A 100 ps bound on the CM power-up moved its CM error from 2.74 to 4.91 mV.
- **The lane transient near its floor.** Against the run's length of 20 ns of preamble, the
  slicer clocks are still 4 to 14 ps early before 20 ns (later at ff), because the clock buffer
  is AC-coupled, so the preamble stays. A 30 ps step bound, ``reltol=2e-3``, ``vntol=1e-5`` and
  gear integration each moved single clock edges by 4.6 to 15 ps. The run keeps 144 compared
  bits, the least whole number of words at or above 140, and saves only the vectors it reads.
- **CPU time depends on the load.** In the clean-clone CI run of commit fc82845 the blocks decks
  printed 31.0 CPU minutes in the sign-off stage, where eight benches run at once with up to four
  decks each, and 21.1 in the fault stage after it, on the same decks; the delay deck printed
  155 s at tt against about 100 s when fewer runs shared the machine. CI now runs two decks a
  bench: the run of commit 2dbbe9e printed 186 CPU minutes against 204, with the same figures to
  the digit, but took 34.1 minutes against 32.4, because the last benches ran alone for longer.
  The CPU table of one run is compared with another only on the same load.

Offset bench
------------

- **Trip point off by 2 mV.** A 50 ps transient step put the even trip 2 mV off. Steps are at
  most 20 ps, which agrees with 10 ps within one bisection step.
- **First decision after the operating point.** It depends on the latch's starting state, so the
  bench reads the second decision of each slicer.
- **Crossed trip points.** Bisecting both slicers at once, by switching the pad input between
  their decisions, moved the input before the slicers had decided. The two bisections now run
  one after the other.
- **Search state lost.** ngspice ``let`` vectors vanish when an analysis starts a new plot, so the
  search state is kept in shell variables.
- **Deserialiser loads tripled the run time.** Four rx_demux2 cells on each slicer made a sample
  three times slower; a deserialiser latch input load stands in, as in the trim bench.
- **Operating points by gmin stepping.** In 2 of 4 mismatch samples Newton stalled on the
  preamp's bias loop, and every operating point of the front-end deck fell back to gmin stepping,
  about 40% of the run. A nodeset on the preamp's bias and output nodes makes it converge in 30 to
  40 iterations.
- **Trip points moved in one long run.** Reading several decisions in one transient moved the trip
  points by up to four bisection steps, because the trim gates settle for about 10 ns after the
  clock starts. Each decision keeps its own run from an operating point, and one run now serves
  the even and odd searches while their next inputs agree (26 to 36 runs a sample instead of 40,
  half the CPU time, the same figures on 4 seeds, design runs on the slicer before it was
  resized). The offset after trim is thus the value about 1 ns after the clock starts. On seed 2
  the odd slicer read 1.41 mV after 20 to 35 ns of running against 0.16 mV at start.
- **Smooth clock changed the codes.** A tanh clock with the same edge slope cut the time points by
  22% but changed two seeds' codes, because the slicer's offset depends on the edge's shape. The
  pulse clock stays.

Model parameters
----------------

- **Trim step of the wrong sign.** A tracking-loop trim deck started with ``uic`` read -0.4 mV a
  code at the slicer input instead of +3.5 mV, because the preamp had not settled. The deck
  starts from the operating point.
- **Aperture read after the end of the run at ss**, where clock to q is 604 ps. The decision is
  read during reset, where the SR latch holds it.
- **Kickback ripple on the pulse.** Clocked slicers loaded the preamp differently after a 1 and a
  0 and left +-9 mV on the pulse's tail (4% of its peak). The pulse run holds the slicers as
  loads, one in evaluation and one in reset.
- **Model eye 0.07 UI too wide.** The pulse was the mean of one rising and one falling step,
  both launched on ck1g rising edges, so it lost the transmitter's rise/fall skew (-25 to -27 ps
  at tt and ff, -17 ps at ss) and the early departure of an edge one UI after another (-27,
  -60 and -16 ps). The even/odd launch skew itself is only about 2 ps. The pulse run now steps
  on both ck1g edges and in both directions, and the model applies the three measured edge
  shifts to each edge. At ff the too-wide eye had left one lane with no failing code in its
  whole scan, and training flagged it.
- **Stage edges missed in the clock path.** The clock TX and package take about 590 ps at tt, so
  a half-period search for each stage's edge found none. Each stage's edge is searched within
  one period for its own polarity.

Logic and model
---------------

- **Calibration flagged a good lane.** With a slicer's trip inside the noise of a trim code the
  count at the final code came out 127 and then 136 of 256, and a fixed up-neighbour check
  failed. The final code is measured again, the neighbour is taken on the side its count points
  to, and a count within 64 of 128 at either code counts as a crossing.
- **Deskew on the longest run chose wrong centres.** The model's open eye fails at only about one
  code a UI, so a run could be longer than one UI, and clipped runs put even and odd 9 codes
  apart. The scan is folded modulo the per-part UI register before the centre is taken.
- **Slips were not repeatable.** Stepping back from code 63 to the final code swallows a lane
  clock period, which moves the word boundary by 2 bits. The deserialiser, gearbox and FIFO
  restart after the final code.
- **A slicer with no failing code.** On the measured tt parameters one lane's even slicer passed
  at every code, because its failing gap fell between two codes, and deskew flagged the lane.
  Both slicers share the lane clock, so such a slicer now takes the other's centre; a slicer
  that fails at every code still flags the lane.
- **Verilator's $sscanf.** It returns -1 when a trailing ``%s`` finds nothing, even after a good
  number, and keeps the old value on a bad number. The parameter reader splits lines into words
  and checks each number's characters first.
- **Reserved words.** ``edge`` and ``bins`` are SystemVerilog keywords and broke the parse.

Drawn front end
---------------

- **Device generators under a null display.** ``magic::gencell`` reported that the box tool must
  be present and placed nothing in the top cell. The generators need a loaded cell and a box even
  without a display. The scripts create and load the top cell and set a box first, build each
  device with ``gencell_makecell`` and place it with ``getcell``.
- **Via1 on narrow first metal (rx_term, 592 hits of via.5a).** The generators' 0.23 um source,
  drain and gate metal is narrower than a via1 with its enclosure. Each via now sits on a first
  metal patch 0.05 um wider than the via, and gate bars reach 0.2 um past the end pads.
- **Guard-ring corner contacts (rx_term, mcon.2 and met1.1).** Contacts on all four sides of a
  generator's ring collided at the corners. The rings carry metal on their top and bottom sides
  only, and the dummy strips tie to those sides.
- **Preamp outputs shorted to the substrate.** A first-metal bar meant to join the pair's
  substrate ring to the resistor array's ring started at the far side of the pair's ring and
  crossed every drain and tail strip. LVS reported outp and outn on the substrate's net. The bar
  now runs only between the two facing ring sides.
- **Preamp via pads too close (met1.2, met2.2).** The pair's tail strips and the tail row's drains
  landed their via pads 0.06 um apart on the same rail. The pair's tail strips now end on their
  well ring under a second-metal bar that climbs to a wider tail rail at both ends.
- **Preamp output coupling to the tail.** Full-length first metal on the pair's drain and tail
  strips put 8.6 fF between outn and tail, and the first clean layout gave 1.15 GHz at ss with a
  20 fF wire estimate on each output. Drain metal now covers only the top of each strip and the
  tail strips stop at the ring (4.8 fF), and the output rails are narrow and far apart.
- **Preamp bandwidth on the drawn cell.** The block benches had put a 20 fF estimate on each
  preamp output, meant for the cell's own output wiring and the route to the slicers together.
  Drawn, the cell's own wiring is extracted, so the benches now carry the lane level's 8 fF route
  alone. The drawn preamp still gave 1.52 GHz at ss with schematic slicers and 1.50 GHz with the
  drawn slicers (1.5 GHz required), because its extracted drain and rail capacitance is about
  14 fF a side and each drawn slicer input adds about 6 fF. The load and replica units were
  shortened from 6.8 to 5.2 um and then to 4.4 um (1.8 to 1.26 kohm), and the replica loop raises
  the tail current to keep the output CM at 0.45 V. With every cell drawn the preamp now gives
  1.74 GHz at ss with a gain of 2.01 (``signoff run signoff/rx_frontend.toml`` in the
  clean-clone CI run of commit 5a8780d).
- **Drawn slicer holds its last decision.** The slicer's schematic carried no wiring, and the
  drawn cell has 5.5 to 8 fF on pa, pb, oa, ob and the latch nodes. The StrongARM's outputs then
  rise only after the input pair has stopped integrating, and a small input resolves after the
  460 ps evaluation phase, so the SR latch keeps its last state. The drawn slicer shows 15.6 mV
  of hysteresis at tt, 0.15 mV at ff, and no flip of q within +-20 mV at ss. In simulations of
  the extracted netlist with its devices and capacitors scaled, doubling the StrongARM, the latch
  and its inverters and halving the wiring gave 0.15 mV at ss, but doubling the input pair took
  the preamp's bandwidth at ss to 1.37 GHz, and a pair of 1.5 times gave 1.35 to 2.6 mV.
- **Redrawn slicer, doubled core.** A second layout of the doubled slicer with the core drawn
  compactly gave 0.70 mV at tt, 12.2 mV at ss and 1.15 mV at ff (extracted). Its wiring barely
  fell (pa 5.7, oa 8.1, latch 7.2, tail 8.6 fF), because most of it is coupling between the
  columns of each device, which grows with its width, and the one-finger cross-coupled devices
  put twice the schematic's drain area on oa. The doubled schematic itself shows 2.0 mV at ss.
  Two faults outside the wiring were found. The trim gates vtrima and vtrimb hang on a ladder of
  tens of kohm with a small gate capacitor, so the kick from pa and pb through the trim pair is
  still there at the next decision. And the extraction gives a device whose drain and source are
  one net (the neutralisers) the whole diffusion of that net as its source area (4.58 um2 on one
  finger), which adds junction capacitance on pa and pb. As diagnostics, not designs, 10 pF on
  each trim gate took the doubled schematic at ss from 2.0 to 0.2 mV, while on the first drawn
  slicer the same 10 pF and the neutraliser area set back to the schematic's took tt only from
  15.6 to 12.6 mV, so there the wiring dominates. The second layout and its resized schematic
  were not committed; the figures are from ``signoff sim`` runs on them.
- **What the slicer's wiring may cost.** Lumped capacitors of the first drawing's sizes (pa, pb
  5.5, oa, ob 7.8, sa, sb 4.1, latch, latchb 6.8, tail 8.1 fF) on the slicer's schematic
  reproduce the drawn failure: no flip within +-20 mV at ss. At ss the extracted StrongARM
  resolved a 20 mV input only at the end of the evaluation phase, with oa near 1.25 V, and its
  isolating inverter had not pulled sa low before reset. The same model showed two faults of the
  schematic itself. The trim gates' 34 fF caps let the kick from pa through the trim pair carry
  over to the next decisions, which is most of the schematic's 0.75 mV at ss (1 pF there gives
  0.15 mV). And at zero wiring the design sat near the row's edge. With the tail at 18 um, the
  cross-coupled devices at 1.5 times and about 100 fF on each trim gate, 30% of the first
  drawing's wiring gave 0.15 to 0.55 mV at ss and tt, and 50% still failed (design runs of
  ``bench/rx_slicer_hyst.sp`` through ``signoff sim`` on scaled netlists).
- **Third drawing, a full-custom core.** Both earlier layouts placed each generator device in its
  own guard ring and joined them with metal, and that metal was most of each node's load. The
  third draws each side's PMOS devices as one column of shared diffusion (tail, input pair, pa,
  neutraliser, cross-coupled PMOS, oa), the NMOS devices as a second column below, and the
  inverter, NAND latch and driver as one NMOS and one PMOS strip under the core, with short
  local-interconnect links. Extracted wiring fell to pa 1.4, oa 2.85, sa 0.9, latch 2.45 to 2.5
  and tail 4.0 fF, and the hysteresis to 0.65, 0.40 and 0.25 mV at ss, tt and ff (clean-clone
  CI run of commit 8baa380). The input pair
  is mirror-symmetric in the two columns rather than interdigitated, there are no end dummies,
  and no tap ring runs between the PMOS and NMOS cores, because each would lengthen pa or oa.
- **Third drawing's offset.** The first clean version of the third drawing had a 9.4 mV threshold
  at ss against 0.95 mV in the schematic (design runs of the hysteresis deck). inp and inn ran on metal 3 at different heights (0.23
  against 0.14 fF to ck), and the reset clock's metal 3 ran under ob's crossing wire (0.25
  against 0.20 fF to ob). The inputs now cross on metal 3 and metal 4 alike, and the reset clock
  runs clear of the crossing; the threshold is 0.1 mV at ss.
- **Third drawing's rule errors.** Drawing diffusion, poly and local interconnect by hand met
  rules that the generators had kept: contact rows without their li overhang (li.5), link ends
  that stopped at a stub's centre line (li.1, li.3), gate contacts facing a wider neighbouring
  diffusion (poly.4, licon.14), second-metal crossings too close to the other side's via2
  landing, tap strips meeting first metal off-grid, hand-painted via2 and via3 short of their
  enclosure (now the kit's via generators), and two trim-cap gates too close to the poly joining
  them (now one poly shape).
- **A double-tail latch, not adopted.** Before the third drawing we tried a double-tail latch
  (input stage integrating onto its own reset nodes, latch stage with its own tail), which ends
  each decision with both input-pair drains near vdd, so neither the other slicer nor the trim
  gates see a kick carrying the last decision. Drawn and extracted it gave 0.05 mV at tt and ff
  with 5 to 7 fF on its nodes, but at ss its q came 1.03 ns after the decision, late for the
  hysteresis deck. The specification asks for StrongARM slicers, so the cell stays
  a StrongARM.
- **Generator cells shared by equal devices.** In the second slicer layout two devices had the
  same parameters, the generator returned the same cell, and the second placement moved the
  first, so two output devices were never placed (LVS: 22 against 24 nfets). Giving each device
  its own key in its parameter list gives it its own cell.
- **Slicer layout slips caught by the checks.** In the first layout the B side's cross-coupled
  gate line overlapped its drain line on metal 3 and shorted oa to ob (LVS), unused gate contacts
  of the 0.42 um devices were below the first-metal minimum area (126 places in Magic's flat run,
  although the script's own hierarchical check showed none), n-well drawn in the top cell to
  merge device wells had no tap of its own (nwell.4), and second metal painted over a via cut
  it and lost one source of the tail switch (LVS). A clock riser that ended closer to inp than to
  inn (0.072 against 0.024 fF) offset the threshold by several mV at ff; the clock now climbs
  on metal 3 behind a supply shield (0.030 against 0.028 fF). In the second layout swapped
  source and drain via coverage left the straps off the first metal (LVS: 32 against 25 pfets),
  and removing the input row's well taps brought back nwell.4.
- **Hysteresis deck outside its ramp.** The drawn slicer's threshold sits 6 to 7 mV off zero, which
  the fixed +-3 mV ramp of the first deck could not reach. The deck now finds both thresholds with
  a coarse pass of 2 mV a decision and centres the 0.05 mV pass between them, wide enough to
  cover both.

Timed benches and margins
-------------------------

- **Front-end errors that were the bench's own.** The front-end deck placed its data and read
  q at typed-in times. At ss the odd slicer's clock falls 0.17 ns later than assumed, so its
  decision fell on the data's own crossing and q was read 729 ps after the real edge. The deck
  now measures each slicer's edge in a first run and places data and reads from it. A
  decision whose q never toggled used to print a clock to q of 0 ps. It now counts the full
  read time.
- **ngspice vectors lost between runs.** Values made by ``let`` belong to the run that made
  them and are gone after the next ``tran`` ("RHS invalid"). They are carried across runs in
  ``set`` variables.
- **Differential measure.** ``meas ... when v(a,b)=0`` fails with "no such vector". The deck
  measures on a ``let`` difference vector.
- **Setup sweep start state.** The first trial of a setup sweep depended on the state the
  cell started in, because q could already hold the new value. Warm-up trials now run before
  the reference trial.
- **Setup-sweep cells without their load.** The deserialiser deck's swept rx_demux2 and
  rx_divider first drove nothing, where the tree's cells drive the next stage's input. Each now
  drives a copy of its next stage and the wire estimate. The least setup margin at ss moved from
  -8.2 to -4.2 ps at 60 mV and from -114 to -96 ps at 2 mV, because the loaded cell's reference
  delay is longer and its swept setup time shorter (design runs of the margins bench).
- **Singular matrix under KLU.** ``bench/model_clock.sp`` at tt (at a delay-line node) and
  ``bench/clk_buffer.sp`` at ss stopped at the operating point with a singular matrix.
  ngspice recovered with gmin stepping, but the log check failed the run. Both decks stay on
  the Sparse solver.
- **CM decks crashed when the loop never settled.** A loop that never crosses unity gain or
  never settles made ``meas`` fail, so a wrong loop ended the bench instead of failing its
  row. Those measures may now find nothing, and the decks print a 0/1 flag for what they
  found and no margin or settling time.
- **The model refused a negative trim step.** A trim wired backwards measures a negative step,
  and the model stopped on it, so the lane could not show what such a part would do. The
  model now takes the step with its measured sign and refuses only zero.

- **Trim step read by a slew-limited loop.** The slicer trim deck tracked the trip point at
  0.25 mV a decision over 10 decisions a code, so it could not read a step above about 2.5 mV,
  and a code stepped in a running transient left the trim gates unsettled for up to 15 ns (code
  31 to 32 read 2.49 mV against 1.04 mV settled). Each code's trip is now found from rest by a
  bracketed secant search, and the largest step reads 1.79, 1.62 and 1.60 mV at ss, tt and ff.
- **Setup sweep at too coarse a step.** Sweeping rx_demux2 and rx_divider at a 20 ps step moved
  the demux2 setup by 12 ps and the divider's assert times by 17 to 18 ps against a 5 ps run.
  The cells are now swept once a corner at 10 ps in their own deck, which agrees with 5 ps
  within 0.7 ps, and both deserialiser decks take the times from it.
- **Breakpoints from an idle source.** The CM power-up deck's PWL data source set breakpoints
  even in the idle run, 45% of its time. The data is a behavioural source of time.
- **A behavioural clock that moved a decision.** A behavioural slicer clock halved the
  front-end deck's cost, but at ss and pad CM 300 mV it turned the marginal 2 mV decision right
  and moved the even resolve margin from 15 to 52 ps, and in the offset deck it moved one trim
  decision on sample 27. Both decks keep their PULSE clocks.
- **Non-monotonic decision at the final trim code.** On sample 10 the odd slicer's decision
  against the pad difference at its final code reads 0 up to 0.6 mV, 1 at 0.7 and 0.8 mV, 0 from
  0.9 to 1.4 mV and 1 from 1.5 mV. A bisection and a secant search stop at different crossings,
  0.6 to 0.7 mV apart on samples 10, 21 and 30, so the offset after trim is uncertain by that
  much. The other slicer's kick on the preamp output is the likely cause (review findings 21
  and 25) and was not checked.
- **Hysteresis deck with an odd decision count.** The fine pass ended with 121 decisions in the
  configuration of signoff/rx_frontend.toml, which put its levels half a step off. The deck
  now runs four short ramps (coarse and fine, rising and falling), each stopped at its flip,
  with an even count, and both configurations print the same figures (0.65, 0.45 and 0.30 mV
  at ss, tt and ff).
- **gmin stepping in the pulse deck.** Both operating points of the pulse deck took 3,916
  Newton iterations at ss by gmin stepping and 571 by source stepping, with the same waveforms.
- **Stopped runs and ``meas``.** After a transient stopped by ``stop when``, its last point is
  outside the interval that ``meas`` accepts. The hysteresis deck reads q there by index.
- **A coarser step in the delay table.** At a 20 ps step bound single delays moved by up to
  5.45 ps and the range by 1.3 ps, so the delay deck keeps its 10 ps bound.

Logic
-----

- **TX clock at zero phase in the logic bench.** A ``forever #d`` loop toggles first after
  ``2d``, so the TX clock rose with the core clock, not half a core period after it. Both
  benches now toggle first and then wait.
- **Skewed runs see other noise.** The model's noise and jitter streams run on from one case
  to the next, so a run with reset skew scans other noise samples than the zero-skew run. At
  -1,024 cycles lane 0 came out at delay code 2 against 1. The skew cases compare every code
  with the zero-skew run within one code (delay codes modulo one UI).
- **A failing reset test took 6.5 minutes.** It named every unknown bit of every sample. It
  now names them for the first 1,000 unknown samples only.
- **Quiet values on garbled waveforms.** ``measure.crossings`` took NaN as below the
  threshold and accepted empty or one-point arrays, and the lane's analysis helpers returned
  empty or NaN results. They now raise an error.

- **Logic too large to route in CI's budget.** The 60,576-cell logic spent most of its area in
  deskew, with two centre finders and two full PRBS checkers a lane reading 64-bit pass maps by
  index. One centre finder now serves both slicers, the pass maps are shift registers read by
  rotation, deskew checks each slicer with a PRBS7 lock and first-error check, and the training
  engines read a registered FIFO head. The stock flow's synthesis gives 38,925 cells.
- **A fault patch that no longer applied.** The deskew rewrite left the wrap-rule fault's patch
  without its context. The patch is written again at each deskew change and applied to a copy.
- **Sums that ripple at ss.** With ABC's 4 ns target at tt, an 8-bit add mapped to a majority
  ripple of 6.2 ns at ss_100C_1v60. Sums are split at bit 4 with a carry-select upper half
  (3.1 ns), and offset_cal's final compare is split over two registered cycles.
- **Release logic in the checker's lock path.** The PRBS checker read the FIFO head, which put
  the all-lane release into its lock path (7.6 ns). It reads rx_data one cycle later.
- **One case that depends on the noise before it.** The model's noise streams run on from case
  to case, so a bench change that only made the PRBS case drain two more cycles put lanes 4 and
  6 of the fast-step case on code 4, 1.5 codes from the 5.5 centre, with the same logic. That
  change was not kept, and the case passes as the bench stands; seeding the model for each case
  would make the cases independent.

- **A unit test that failed once.** In the clean-clone CI run of commit 0b8f772 the deck-file
  test's own signoff run exited 1, and the same test passed every time it was repeated in that
  clone, from an empty build folder and an empty home too. Its output had been captured and
  dropped, so the cause is not known. The test now prints the run's output when it fails, and
  each corner copies the ngspice start-up file to a file of its own, where the three corners
  had written one file at the same time.

Flow
----

- **ABC had no delay target.** The flow read the SDC's ``-period $core_period`` as a literal and
  gave ABC no period. ``ABC_CLOCK_PERIOD_IN_PS`` is set in ``flow/config.mk``.
- **Chained full adders at ss.** The kit's full-adder cells take about 1 ns each at
  ss_100C_1v60, and the training counters chained them into 24 ns paths. With
  ``ADDER_MAP_FILE`` empty, ABC maps the adders itself and the worst path before repair fell to
  12.4 ns.
- **TX clock tree shorter than the core's.** CTS does not balance between clocks, and tx_clk's
  registers had 0.67 ns of latency against 2.33 ns for the core registers at ss.
  ``flow/post_cts.tcl`` adds delay cells on tx_clk after the tree is built.
- **insert_buffer on a clock net crashed OpenROAD** while naming the new instance.
  ``-load_pins`` with ``-buffer_name`` works.
- **Sizing before placement took over 10 minutes** on about 5,000 failing endpoints. ABC's
  buffers are removed and the placed netlist is repaired instead.
- **Long paths in the lanes' logic.** ``tx_gearbox``'s byte shifter sat in the 2 ns window from
  clk to tx_clk, ``rx_gearbox``'s slip shifter had half a lane-clock period, and
  ``prbs_check`` counted runs and errors through a 16-stage serial chain (27 ns at ss). The TX
  bytes now leave the shifter on the core clock, rx_word and the slip are registered before the
  shifter (one lane clock more of latency, so the marker window's latency is 9 cycles), and the
  checker's counts are worked out in parallel. Paths from ``lane_fifo``'s combinational head into
  deskew, offset calibration and the checker still miss setup by up to 5.97 ns at ss.
- **The route does not finish in CI's budget.** The 60,901-cell logic took about 145 CPU
  minutes up to the second detailed-route pass, which still had 39,279 violations after the
  first. Pin access alone ran for 12 minutes in global and 14 in detailed routing, and
  routability-driven placement had been turned off for speed. The flow bench stays out of the
  configuration until the logic is pipelined and smaller.
- **Port buffers were delay cells.** The flow buffered every port of the lane block with
  ``clkdlybuf4s15_1``, about 0.8 ns at ss. ``BUFFER_PORTS_ARGS`` gives ``buf_4``.
- **The slip shifter had a full lane-clock period, not half.** rx_gearbox's two 4:1 multiplexers in
  series took 4.3 ns of its 4 ns at ss_100C_1v60. The slip is now held one-hot and each word bit
  is one AND-OR (+0.117 ns in the routed lane block at ss).
- **A narrow channel between the lanes.** With 160 um between the two rows of four lanes, about 700
  nets between the lanes and phy_regs and the ports left 24% of the global-routing tiles over
  capacity and global placement diverged. The channel is 400 um and the ports sit on the side
  edges.
- **The black box took the lane's parameters.** With rx_lane.sv among the top's sources, the
  front end gave the black-box rx_lane the lane's local parameters and synthesis failed; the top
  reads the block's netlist alone.
- **The top's antenna repair routes the whole top again.** After a first detailed route clean of
  route violations, each repair pass rerouted the whole top (87, 47, 26 and 21 nets in four passes,
  9,909 CPU s), and the run was stopped. Not mended.
