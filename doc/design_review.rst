Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were
given only the specification and the plan. Their figures were hand estimates from the kit's
model files and Liberty; nothing was simulated in the review. Each finding below changed the
plan, and no requirement was eased. The last column names the bench or run that covers the
finding in this repository, or the part that will bring it where that part is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The transmit CM loop had no phase margin. The CM node (about 3.6 pF of line even mode
       and pads, no DC path) and a full-size M1 gate behind a 0.2 mW amplifier gave two poles
       within a decade, and M1 could charge the node far faster than the amplifier could follow
       at power-up.
     - binding rows 1, 2
     - M1 is split into M1a, a PMOS copy of the DAC current (about 85%), and M1b, a small loop
       leg under a low-gain wide-band amplifier, so the CM node is the only dominant pole.
     - ``bench/tx_bridge_loop.sp`` (loop gain with the channel's CM path, pads and far-end MIM,
       DAC codes 0 and 31, every corner) and ``bench/tx_bridge_powerup.sp`` (power-up from 0 V,
       idle and data, and a reference step), both run by the blocks bench.
   * - 2
     - Deskew would scan an idle line. The receiver would finish training while the
       transmitter still idles, and a self-synchronising checker passes a constant stream.
     - binding row 8
     - Fixed receive timeline with a guard for reset skew; the checker counts a run of more
       than 15 equal bits as an error; a code passes only with 256 bits checked.
     - Logic bench cases ``reset_skew_0``, ``reset_skew_p1024`` and ``reset_skew_m1024``
       (train), ``reset_skew_p1536`` and ``reset_skew_m1536`` (flag, no code reported ready),
       ``tx_idle``, ``stuck_0``, ``stuck_1`` and ``no_lane_clock``, and the run-length rule in
       case ``prbs``.
   * - 3
     - Word alignment had nothing to align on, because every shift of PRBS7 is PRBS7.
     - alignment case
     - Framing word 16'h0F35 after the PRBS7 window, aligned on eight matching words.
     - Logic bench cases ``train`` and ``latency_align``, which compare the data words with
       those sent at bit slips 0 to 15.
   * - 4
     - Offset calibration could not report failure: a fixed successive approximation always
       finishes, even at the end of the trim range.
     - failed-calibration case
     - After the search, the count of ones must cross one half between the final code and its
       neighbour, else the lane is flagged and masked.
     - Logic bench cases ``offset_over_range``, ``stuck_0`` and ``stuck_1`` (flag, other lanes
       train) and ``offset_in_range`` (0.9 times the range, at most one step left).
   * - 5
     - The model's codes would miss the transistor eye's phase, because the model lacked the
       data lane's mux delay and the slicer's sampling instant.
     - binding row 1
     - The blocks bench measures the data and clock paths at the corner; lane 0 of the model
       has no seeded skew or offset and gives the transistor lane its codes.
     - ``bench/model_clock.sp`` and ``bench/model_aperture.sp`` measure the clock paths and the
       slicer's aperture offset at each corner; the lane takes lane 0's codes from the logic's
       registers after training on the model, and the project row ``centring_error`` holds the
       decisions (clock-pin edge plus aperture) within 0.1 UI of the transistor eye's centre.
   * - 6
     - The deserialiser sampled on its own data edge: both 1:4 trees took their 500 MHz phase
       from one rising-edge divider.
     - binding row 1
     - The even tree's 500 MHz phase comes from a falling-edge flop, and every 1:2 stage is
       clocked on the phase opposite its launch.
     - ``bench/rx_deser.sp`` with both slicers at slicer inputs of 60 mV and 2 mV at every
       corner, printing setup and hold slack at every stage.
   * - 7
     - The preamplifier's output CM had no window for an NMOS StrongARM over the resistor
       spread.
     - binding rows 1, 4
     - PMOS-input StrongARM, with the preamplifier's output CM near 0.5 V.
     - ``bench/rx_frontend.sp`` at pad CM of 300 and 400 mV at every corner.
   * - 8
     - Delay-line step and range could not both hold with MIM loads, whose corner moves the
       delay ratio between ss and ff to about 3.
     - binding row 5
     - MOS-gate loads or stages starved from the reference, with thermometer-coded top bits.
     - ``bench/rx_delay.sp`` over all 64 codes, run by the blocks bench at every corner.
   * - 9
     - The unit-interval budget undercounted even/odd duty error and centring error.
     - costs margin
     - Duty budget of 50 ps with three sigma of clock-path offset; clock-path input pairs sized
       for 2 mV sigma; deskew centres modulo one UI with even and odd runs kept apart.
     - ``bench/clk_buffer.sp`` prints the duty cycle; the offset bench prints the clock's duty
       error over 30 seeds (project row ``clock_duty_error``, 50 ps); logic cases
       ``wrap_centres`` and ``fast_step``. The clock lane's preamp keeps its pairs at 2.97 mV
       sigma of DC offset, because the clock buffer couples its input through capacitors and
       the DC offset does not reach the duty (listed in ``signoff/pending``).
   * - 10
     - The clock energy was budgeted at about half of its loads, and the TX clock phases were
       left out.
     - costs margin
     - TX clock phases are buffered on the lane supply (``tx_clkbuf``); budgets restated.
     - The lane bench prints energy per supply: data TX, TX clock buffers, data RX and one
       eighth of the clock lane.

Second review
-------------

A second reading of the plan and the specification found three cases in the training logic.
Nothing was simulated for them. Each rule below is part of the logic, and each case is
covered by a directed case of the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Rule for the logic
     - Covered by
   * - 11
     - The midpoint of the even and odd eye centres lands on the data edge when the two centres
       straddle the UI wrap (even centre at 10 ps, odd centre at 480 ps gives 245 ps, where
       495 ps is right). With 50 ps of duty error about one skew in ten is affected, and a lane
       without seeded skew never shows it.
     - binding row 1 at bring-up
     - When the centres differ by more than half a UI, one UI is added to the smaller before
       the average is taken, and the result is brought back into the code range.
     - Logic bench case ``wrap_centres``, and the logic fault that drops the rule.
   * - 12
     - Nothing aligns words between the eight lanes or marks the first data word. Each lane
       aligns its own framing word, so two lanes can deliver words of one transmit cycle one
       core cycle apart, and the first payload word may itself equal the framing word.
     - core data integrity
     - The framing phase ends with one inverted framing word on all lanes. Early lanes are
       delayed until the markers line up, and one common valid is asserted with the next word.
     - Logic bench case ``latency_align``.
   * - 13
     - Deskew needs one UI in delay codes, which a clipped scan cannot show at the fast corner
       (52 codes at ff, 23 at ss). A fixed typical value joins the runs wrongly, 0.17 UI off
       in the worked case.
     - binding row 1
     - A per-part register holds one UI in delay codes, measured with the other trims, and
       deskew uses it to join clipped runs. The blocks bench prints this count at each corner
       (``blocks.delay_codes_per_ui``).
     - Logic bench case ``fast_step`` (9.5 ps a code, 53 codes a UI).

Third review
------------

The revised logic, model and benches were read again after the first lane, against the
specification, the locked rows and the first lane's figures. The arithmetic was done by hand
with one pointer count in Python, and nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - CI could not finish in 30 minutes. The first lane took 125 CPU minutes, with the lane
       transient at 4.7 CPU seconds a bit, and the plan added the block figures in the lane
       bench, the model runs, 30 offset samples, the logic bench, the flow and a fault at three
       corners, about 375 CPU minutes against 240 on 8 cores.
     - CI time
     - The lane bench runs no block figures, the transient carries its preamble and at least
       140 compared bits near a CPU second a bit, the blocks bench runs its decks side by side,
       and faults are aimed at short benches.
     - The clean-clone CI run and the CPU-time table in ``doc/cpu_time.rst``.
   * - 15
     - A 4-entry ``lane_fifo`` could not hold an early lane back. With two-flop Gray
       synchronisers each way about three entries are always in flight, so a hold of one core
       cycle for the marker drops a word.
     - logic failures, rows 1 and 8
     - ``lane_fifo`` has 8 entries and holds a lane for up to two core cycles.
     - Logic case ``latency_align``, which holds one lane two core cycles and compares every
       word.
   * - 16
     - Row 8 could not fail. The fixed TX timeline bounds the training figure near 7,700
       cycles and at most 11,264, so even a reversed trim that flags every lane passes the row.
     - row 8
     - ``training_cycles`` is the cycle at which all eight lanes hold trained codes with no
       flag, and the whole model run's length (above 20,000) when any lane flags or times out.
     - Logic case ``offset_over_range``, which checks that the figure is the run's length.
   * - 17
     - The model could not represent the idle line that offset calibration runs on. With
       b(k) = +-1 only, a held zero puts -80 mV on every slicer, beyond the trim range.
     - rows 1 and 8
     - b(k) takes -1, 0 and +1, with 0 while the TX idles, plus the bridge's residual idle
       differential measured on transistors.
     - Logic case ``tx_idle``, offset calibration on the model in every training run, and the
       idle residual printed by the blocks bench (``blocks.model_v_idle_mv``).
   * - 18
     - A reset skew of 1,536 cycles could not flag. A receiver that late sees what it expects
       in every phase, and calibration running to cycle 3,072 counts PRBS7 as idle.
     - logic failures, silent mistraining
     - Calibration is done by cycle 1,024 after the receiver's reset, and the marker must
       arrive at the receiver's own cycle 16,383 within the guard plus the pipeline latency,
       else the lane flags.
     - Logic cases ``reset_skew_p1536`` and ``reset_skew_m1536``, and the marker window of
       finding 26.

Findings from simulation
------------------------

These were found in simulation, not in a review (D1 to D3 when the drawn cells were extracted
and simulated, D4 at a crossing of supply and temperature), and they changed the plan in the
same way as the findings above. They are numbered D1 to D4 to keep them apart from the review
findings that follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The block benches put a 20 fF wire estimate on each preamp output, which also stood for
       the cell's own output wiring. Drawn, that wiring is extracted on top, and the drawn
       preamp with the drawn slicers gave 1.50 GHz at ss against 1.5 GHz.
     - preamp bandwidth row
     - The benches carry the lane level's 8 fF route alone. The preamp's load and replica units
       are 4.4 um instead of 6.8 um (1.26 kohm), and the replica loop raises the tail current to
       about 0.72 mA at tt. The drawn preamp gives 1.74 GHz at ss with a gain of 2.01 (clean-clone
       CI run of commit 5a8780d, every front-end cell extracted).
     - ``preamp.bandwidth_ghz`` of ``signoff/rx_frontend.toml`` at every corner, extracted.
   * - D2
     - The slicer's schematic carried no wiring. Drawn, its internal nodes carry 5.5 to 8 fF, a
       small input resolves after the 460 ps evaluation phase, and the SR latch keeps its last
       state: 15.6 mV of hysteresis at tt and no decision within +-20 mV at ss.
     - slicer hysteresis row, every small-input decision
     - The core is drawn full-custom: each side's PMOS devices in one column of shared
       diffusion and the NMOS devices in a second, with the inverter, latch and driver in two
       strips below, which brings pa to 1.4 fF, oa to 2.85 fF and the latch nodes to 2.5 fF. The
       tail is 18 um, the cross-coupled devices 1.5 times their first size, and each trim gate
       carries about 100 fF, because 34 fF let the trim pair's kick reach the next decisions.
       The drawn slicer gives 0.40, 0.65 and 0.25 mV at tt, ss and ff (``signoff run
       signoff/rx_frontend.toml`` in the clean-clone CI run of commit 8baa380), and the lane,
       blocks and offset benches now simulate it extracted.
     - ``slicer.hysteresis_mv`` of ``signoff/rx_frontend.toml`` at every corner, extracted.
   * - D3
     - The drawn slicer resolves later than its schematic. At ss its clock to q on a 30 mV pad
       step is 722 ps against 600 ps. The front-end bench, which reads q 0.9 ns after each
       decision, finds 2 of 10 decisions wrong on that step and 5 of 10 on a 2 mV step, and the
       deserialiser bench at a 2 mV slicer input has 31 ps of setup slack (50 ps asked by
       finding 6) and 24 wrong bits of 136.
     - review cases of findings 6 and 7 at ss
     - Open. Doubling the isolating inverters and the NAND latch in the extracted netlist brings
       the 30 mV case to 656 ps with no error, but not the 2 mV cases (design run at ss), where
       the other slicer's kick on the shared preamp output appears to cancel the input. The lane
       itself carries PRBS7 with no error at every corner with the whole front end drawn, and tt
       and ff show none of these errors (clean-clone CI run of commit 8baa380).
     - margins bench decks frontend300, frontend400 and deser2 (rows ``slicer_errors_small_*``,
       ``slicer_resolve_*``, ``deser_errors_2mv`` and ``deser_setup_margin_*``), listed in
       ``signoff/pending``; see findings 19 to 22.
   * - D4
     - At ss, -40 C, 1.71 V the clock lane sent the clock 310 ps high and rx_delay lost 20 codes.
     - rows 1, 5
     - Pseudo-differential clock transmitter; rx_delay of 24 wider-starved stages.
     - ``clock_path_*`` rows at every crossing.

Fourth review
-------------

Four reviewers each read one part of the built lane with the drawn front end (the front end,
the transmitter and clocking, the logic and model, the benches and CI cost), and ran one deck
at one corner where a run settled a question. Each finding was shown on the design. Findings
20 to 22 are mended in the slicer and divider work that follows, and their rows are on the
pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The front-end deck timed the odd slicer on the data edge at ss. Its clock falls 0.17 ns
       later than the deck assumed, so q was read 729 ps after the real edge, and the wrong
       decisions on 30 mV and three of five on 2 mV were the bench, not the slicer.
     - pending reasons untrue, real margin hidden
     - ``bench/rx_frontend.sp`` measures each slicer's own clock edge at the corner in a first
       run, places the pad data half a UI from each decision, reads q 950 ps after the
       measured edge and prints each slicer's clock to q and the core's resolution time
       against its own reset.
     - margins rows ``slicer_errors_cm300``/``cm400``, ``slicer_errors_small_cm300``/``cm400``
       and ``slicer_resolve_*``, every corner, front end extracted.
   * - 20
     - The drawn slicer's back end is slow: 722 ps clock to q at ss on a 30 mV pad step, of
       which the isolating inverter, two NAND stages and the driver take 404 ps, and the trim
       pair takes about 30% of the tail for no gain.
     - rows 1 and 4, margin at ss
     - Not built yet: a latch whose outputs switch together, skewed isolating inverters, a
       local clock buffer and a smaller trim pair with a wider span.
     - margins rows ``slicer_resolve_*`` and ``deser_setup_margin_2mv`` (on the pending
       list at ss).
   * - 21
     - The other slicer's reset kicks the shared preamp output while a slicer integrates a
       small input at ss.
     - 2 mV errors at ss
     - Not built yet (see finding 25 for the rule).
     - margins rows ``slicer_errors_small_cm300``/``cm400`` (on the pending list at ss).
   * - 22
     - A divider stays in reset at ss, -40 C, 1.71 V. Its reset comes from another divider's
       edge 311 ps after its own clock's, and the master's three-high PMOS stack then misses
       the next clock edge, so the lane clock never toggles. The deck's setup slack was the
       pin separation, not a margin against the receiving cell.
     - the part is dead at a legal condition
     - ``bench/rx_deser.sp`` now sweeps rx_demux2's and rx_divider's own setup and hold at the
       corner in the same transient and prints every stage's margin against them. The
       divider's reset path is not mended yet, and the crossing is not rerun.
     - margins rows ``deser_setup_margin_60mv``/``2mv`` and ``deser_hold_margin_60mv``/``2mv``,
       every corner; the crossings belong to ``make sweeps``.
   * - 23
     - Reset skew just beyond the guard was taken. The marker window allowed a fixed 32-cycle
       pipeline where the measured latency was a few cycles, so a receiver released 1,044 to
       1,046 cycles first saw idle in its scan on every lane, moved lane 0 from code 1 to 9
       and reported every lane ready with no flag.
     - silent mistraining
     - The window and the scan are set from the lanes' latency measured at zero skew (see
       finding 26).
     - Logic bench case ``scan_on_idle`` (1,044, 1,045 and 1,046 cycles early, every lane
       must flag) and ``reset_skew_0``, which prints every lane's latency and fails when it
       differs from the numbers in ``rtl/autswing_pkg.sv``.

The smaller findings of this round, each with its part:

- The Icarus reset test sampled once a core cycle and stopped before the release. It now
  samples every output on every edge of the core, TX and eight lane clocks, runs through
  training to data words and reads every register address (``tb/tb_reset.sv``, case ``reset``
  of the logic bench).
- The logic bench ran the TX clock crossing at zero phase. Its TX clock now rises half a core
  clock period after each core edge, as ``tx_gearbox`` assumes, in both benches.
- ``rx_lane`` decoded its FIFO and lane resets from a binary state. They are now registers.
- The model seeded lanes 1 to 7 with 9 mV at the slicer input, where the offset bench measures
  about 19 mV. See finding 28.
- The eye test would pass a sign error in the eye centre, and the centring, decision and
  energy helpers had no test. ``tests/test_measure.py`` and ``tests/test_bench.py`` now hold
  known answers (crossings at 0.3 UI with the centre at 0.8 UI, unequal even and odd offsets in
  both orders) and garbled inputs that must fail.
- ``.ci/run`` did not install g++. It does now.
- The lane transient ran the Sparse solver. The lane and every transient deck that runs no
  ``.noise`` and meets no singular matrix at ss and ff now use KLU.
- The CM loop's DC gain of 2.3 to 5.9 leaves the far-end CM at 314.5 mV at ss, -40 C, 1.71 V.
  Not mended yet (crossings).
- The delay line's steps were checked on rising edges only. ``bench/rx_delay.sp`` now prints
  the falling edge's delays too. The clock-buffer deck is still driven from 50 ohm. Not mended
  yet.
- The README's opening said the slicer runs as its schematic. It is extracted in every bench.

Fifth review
------------

One reviewer read the plan as revised for the fourth review, with no simulation. Its slicer
time constants are estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - A clock-to-q bound at 30 mV leaves small inputs undecided. A slicer that just meets
       500 ps on 30 mV resolves a 2 mV step about 108 ps later, after its own reset.
     - rows 1 and 3 at ss
     - The bound is set at a 2 mV pad step: the core resolves at least 50 ps before its own
       reset, and q reaches the first 1:2 latch with 50 ps of setup margin. Not met yet.
     - margins rows ``slicer_resolve_*`` and ``deser_setup_margin_2mv`` (on the pending list
       at ss).
   * - 25
     - A kick that is over before the other slicer integrates cannot be built, since one
       slicer's reset and the other's tail switch on the same edge.
     - rows 1, 3 and 7
     - A measured rule: each slicer's threshold at the pads moves at most 1 mV between the
       other slicer's previous decisions 0 and 1, else a buffer per slicer or neutralisation,
       and the measured term in the model.
     - Not built yet: the front-end deck does not set the other slicer's previous decision.
   * - 26
     - A window widened by the latency spread cannot flag at G + 1.
     - logic failures
     - The marker window is the intersection over the lanes, from 16,383 + L_max - G to
       16,383 + L_min + G, and the scan runs from 4,096 + G + L_max to 12,288 - G + L_min.
       L_min, L_max and dL are parameters of ``rtl/autswing_pkg.sv``.
     - Logic bench cases ``reset_skew_p1024`` and ``reset_skew_m1024`` (G - dL, every lane
       trains to the zero-skew codes within one code), ``reset_skew_p1025``,
       ``reset_skew_m1025``, ``reset_skew_p1536`` and ``reset_skew_m1536`` (every lane flags).
   * - 27
     - A CPU budget set on the faster host overruns the slower one (310 and 129 CPU minutes
       for one commit on two hosts).
     - CI time
     - 150 CPU minutes with the flow and four faults. blocks keeps the trims, the delay table,
       the model's parameters and the training; the block-margin decks form the margins
       bench; the CM fault runs the short cmloop bench.
     - The CPU table in ``doc/cpu_time.rst``, which names its host. Not met yet: the benches
       print more than 150 CPU minutes without the flow, and the flow does not fit at all
       (``ci-time`` and ``flow`` in ``signoff/pending``).
   * - 28
     - Seeding the model from the offset bench would make benches share results.
     - row 8 not reproducible
     - The model seeds lanes 1 to 7 with a nominal 10 mV of untrimmed sigma at the pads,
       referred to the slicer input by the corner's measured preamp gain
       (``OFFSET_SIGMA_PADS_MV`` in ``model/lane_pkg.sv``).
     - offset rows ``offset_even_untrimmed`` and ``offset_odd_untrimmed`` (sigma at most
       10 mV over 30 samples).
