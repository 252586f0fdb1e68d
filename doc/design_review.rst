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
     - Logic cases ``reset_skew_p1536`` and ``reset_skew_m1536``.

Findings from the drawn front end
---------------------------------

These were found when the drawn cells were extracted and simulated, not in a review, and they
changed the plan's front end in the same way as the findings above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The block benches put a 20 fF wire estimate on each preamp output, which also stood for
       the cell's own output wiring. Drawn, that wiring is extracted on top, and the drawn
       preamp with the drawn slicers gave 1.50 GHz at ss against 1.5 GHz.
     - preamp bandwidth row
     - The benches carry the lane level's 8 fF route alone. The preamp's load and replica units
       are 4.4 um instead of 6.8 um (1.26 kohm), and the replica loop raises the tail current to
       about 0.72 mA at tt. The drawn preamp gives 1.74 GHz at ss with a gain of 2.01 (clean-clone
       CI run of commit 5a8780d, every front-end cell extracted).
     - ``preamp.bandwidth_ghz`` of ``signoff/rx_frontend.toml`` at every corner, extracted.
   * - 20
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
   * - 21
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
     - blocks bench decks frontend300, frontend400 and deser2, listed in ``signoff/pending``.
