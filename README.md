# autswing

autswing is a low-swing, current-mode die-to-die PHY for chiplets on an organic package, in
SKY130 at 1.8 V. Eight data lanes run at 2 Gb/s NRZ beside a forwarded 1 GHz (half-rate) clock
lane, over 15 mm of package. Each transmitter is the full-bridge current switch with a
resistive-divider common-mode loop of a 0.18 um low-power I/O design, carried to SKY130 with a
split source: it drives 0.8 mA into the far-end 100 ohm termination for an 80 mV swing at a
350 mV common mode. The receiver terminates the line, amplifies it with a PMOS-input
preamplifier and samples it with two StrongARM slicers on the two edges of the forwarded clock,
which each lane delays through its own 6-bit delay line. There is no equaliser and no CDR.

This repository holds one data lane and the clock lane in transistors (xschem leaf cells and
hand-written SPICE levels) with the package model, the link logic in SystemVerilog, and a
real-number model of the lane on which the logic trains eight lanes. The codes that the logic
finds on model lane 0 are the codes of the transistor lane. The receiver front end is drawn in
Magic (`layout/`): the termination and the preamplifier return extracted to the lane, while the
drawn slicer still misses its hysteresis row, so the lane runs the slicer's schematic (see
`signoff/pending`). The logic has not been through the flow yet.

## Block diagram

```
 16b@125M -> tx_gearbox 16:8 --+                                             rx_gearbox 8:16, bit slip -> lane_fifo -> 16b@125M
                               v                                             ^ (rtl/, with calibration, deskew, bring-up, registers)
 TX                                                      package 15 mm            RX
 d[7:0] @250M -> tx_serializer 8:1 -> tx_splitter -> tx_bridge ==pad== channel4 ==pad== rx_term -> rx_preamp -> rx_slicer x2 -> rx_deser 1:8 -> q[7:0], ck250
                 (tx_mux2 x7,                        ^ tx_dac 5b  (aggressor        3b trim ^                 even/odd ^ 6b trim
                  tx_clkbuf x6 on their own supply)  ^ tx_vref     pair beside)                                         ^ tx_splitter (clock phases)
 clock lane: tx_clkbuf -> tx_splitter -> tx_bridge ==pad== channel2 ==pad== rx_term -> rx_preamp -> clk_buffer --(8 lanes)--> rx_delay 6b --^
```

| level | file | contents |
|---|---|---|
| leaf cells | `cells/*.sch`, `cells/*.sym` | tx_clkbuf, tx_mux2, tx_splitter, tx_bridge, tx_dac, tx_vref, pad_esd, rx_term, rx_preamp, rx_slicer, rx_demux2, rx_divider, rx_delay, clk_buffer |
| layouts | `layout/*.tcl` | Magic scripts that draw rx_term, rx_preamp and rx_slicer from the kit's device generators (`make layout`) |
| levels | `spice/*.spice` | tx_serializer, tx_driver and tx_lane, rx_deser, rx_lane, clock_tx and clock_rx |
| package | `autswing/channel.py` | generates `channel4` (victim and aggressor pairs) and `channel2` |
| logic | `rtl/*.sv` | gearboxes, lane FIFO, PRBS7/PRBS15, offset calibration, deskew, word alignment, bring-up, registers, eight-lane top |
| model | `model/*.sv` | one lane (`lane_model`), the statistical eye and waveform (`lane_eye`), its own checks (`lane_check`) |
| logic bench | `tb/tb_autswing.sv`, `tb/tb_reset.sv` | self-checking bench around eight model lanes (Verilator), reset test (Icarus) |
| benches | `bench/*.sp` | plain ngspice decks; `bench/lane.sp` is the whole lane, `bench/model_*.sp` measure the model's parameters |
| bench scripts | `autswing/bench.py`, `autswing/offset.py`, `autswing/logic.py` | the `blocks`, `lane`, `offset` and `logic` command benches of `signoff/autswing.toml` |
| model runs | `autswing/model_params.py`, `autswing/model_runs.py` | parameter measurement at the corner, training, statistical eye and waveform |
| measurements | `autswing/measure.py` | bit compare, eye, far-end levels, energy, delay steps |

## Layout

Each front-end cell is drawn by one Magic script from the kit's device generators, with wires
placed by hand. `make gds` writes the GDS files under `build/layout/`, and `make layout` also runs
Magic's full DRC on each cell, `signoff extract` for LVS, and KLayout for the pictures below.
Extraction is of capacitance only.

| cell | size (um) | area (um2) | how it is drawn |
|---|---|---|---|
| rx_term | 224.6 x 46.9 | 10,535 | the two legs mirrored about the centre tap in one row of 36 `res_high_po_5p73` strips (a dummy at each end), trim units next to the axis under their switches, pad straps on metal 3 along the pad edge, cm on metal 4 over both MIM capacitors |
| rx_preamp | 41.95 x 35.66 | 1,496 | input pair as one 18-finger row with drains in A B B A A B B A order and a dummy at each end, in its own well tied to the tail; tail row of 16 units with the replica unit in the middle; load and replica resistors in one row of 12 equal units, loads in the middle |
| rx_slicer | 39.2 x 116.7 | 4,575 | StrongARM, latch and output stage mirrored about the cell's axis, clock on the axis with a supply shield beside it; both R-2R ladders in one array of 40 strips with dummies |

![rx_term](doc/layout_rx_term.png)
![rx_preamp](doc/layout_rx_preamp.png)
![rx_slicer](doc/layout_rx_slicer.png)

`signoff run signoff/rx_frontend.toml` (kind analog) holds the three drawn cells to zero DRC
errors in the kit's KLayout deck and Magic's full rules, to an LVS match with their schematics,
and to one row each on the extracted netlist. The layout fault
(`tests/faults/layout_pair_order.patch`, the preamp pair's last two drain strips swapped) is
caught by LVS.

## Logic

The logic runs on the 125 MHz core clock, with `tx_gearbox` on the TX 250 MHz clock and each
`rx_gearbox` on its lane's inverted 250 MHz clock. The transmitter runs a fixed timeline from its
reset (idle to cycle 4,095, PRBS7 to 12,287, the framing word 16'h0F35 to 16,382, the marker
16'hF0CA at 16,383, then data), and the receiver trains against it from its own reset: offset
calibration by successive approximation on the idle line, a scan of the 64 delay codes on
PRBS7 with even and odd slicers kept apart and centred modulo one UI, bit slip on the framing
word, and lane-to-lane alignment on the marker with one common valid. A lane whose calibration,
scan or marker fails is flagged and masked.

| address | register |
|---|---|
| 0x00, 0x01, 0x02 | swing code (5 bits), termination code (3 bits), one UI in delay codes (per part, written once) |
| 0x03 | transmit and check patterns |
| 0x04 to 0x09 | link status, flags, ready, trained, receive and transmit cycle counts |
| 0x10 + 16 lane + 0 to 8 | even trim, odd trim, delay code, status, alignment, error count, transmit delay, even and odd centres |

`doc/model.rst` describes the model, its parameters and the training run.

## Results

Every figure below is from the schematic (transistor netlists from xschem, estimated wire loads,
no layout) or, where marked, from the model, as printed by the `blocks`, `lane`, `offset` and
`logic` benches in the clean-clone CI run of commit cf85c1b (`signoff run
signoff/autswing.toml`, which ended `SIGNOFF OPEN` with only the flow rows failing, all of them
on the pending list). The lane compares PRBS7 bits at the deserialiser's outputs after a 20 ns
preamble, on the codes that the logic found on model lane 0 at the same corner; a run of 152
bits proves no low error rate. A limit marked "plan" is a target of the architecture, and
"project" a row of `signoff/autswing.toml` beside the specification's.

### Lane (transistors, with the aggressor switching)

| figure | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | limit |
|---|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / 152 | 0 / 152 | 0 / 152 | 0 errors in at least 127 |
| eye at the receiver pads: height (mV) / width (UI) | 157.9 / 0.89 | 160.3 / 0.85 | 159.8 / 0.91 | 30 mV and 0.6 UI at ss |
| eye at the slicer input: height (mV) / width (UI) | 417.7 / 0.89 | 331.8 / 0.85 | 464.6 / 0.92 | |
| model's eye at the slicer input, same bits and window (mV / UI) | 402.4 / 0.90 | 344.3 / 0.84 | 442.3 / 0.92 | |
| model against transistors: height / width error (%) | 3.7 / 0.35 | 3.8 / 0.26 | 4.8 / 0.42 | 20 |
| codes from model lane 0: delay / even trim / odd trim | 34 / 32 / 32 | 11 / 32 / 32 | 58 / 32 / 32 | |
| slicer decisions from the eye centre (UI) | 0.038 | 0.022 | 0.076 | 0.1 (project) |
| energy per bit, data lane plus 1/8 clock lane (pJ/bit) | 3.04 | 2.69 | 3.52 | 16 at tt (stretch 10) |
| of which TX / TX clock buffers / RX / clock lane over 8 | 0.99 / 0.15 / 1.56 / 0.35 | 0.93 / 0.13 / 1.32 / 0.31 | 1.10 / 0.16 / 1.86 / 0.40 | |

The decision instant is the slicer's clock-pin falling edge plus its aperture offset measured
at the corner (69, 82 and 50 ps).

### Training and model

| figure | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | limit |
|---|---|---|---|---|
| training cycles of eight lanes (model) | 8,716 | 8,751 | 8,709 | 20,000 |
| eye width at 1e-12, estimate (model) | 0.878 | 0.821 | 0.908 | 0.5 (stretch) |
| noise / jitter the estimate assumes (mV rms at the slicer input / ps rms) | 0.78 / 0.42 | 0.86 / 0.60 | 0.71 / 0.31 | |
| one UI in delay codes (per-part register) | 36.7 | 32.4 | 40.7 | |
| TX edge shifts: rise against fall / edge after one UI / odd launch (ps) | -26.9 / -27.4 / -2.4 | -16.9 / -60.5 / -2.6 | -26.7 / -15.7 / -1.8 | |

The logic bench (`logic`, RTL around eight model lanes on the nominal parameters, and the reset
test in Icarus) ran 18 cases with 0 failures. The logic fault (`tests/faults/logic_wrap_rule.patch`,
the UI-wrap rule of deskew dropped) was caught by the same bench.

### Offset over mismatch (transistors, 30 fixed seeds at tt)

| figure | even slicer | odd slicer | limit |
|---|---|---|---|
| offset at the pads before trim: sigma / range (mV) | 8.34 / -19.1 to 17.1 | 7.78 / -15.3 to 13.1 | printed |
| offset at the pads after trim, worst (mV) | 1.73 | 2.36 | 8 |
| trim codes found | 17 to 45 | 20 to 42 | |
| samples whose decision changes between the final code and its neighbour | 27 of 30 | 23 of 30 | listed in pending |
| clock duty error: mean / sigma / worst (ps) | 2.1 / 4.2 / 11.0 | | 50 (project) |
| clock lane preamp DC offset at the pads, sigma (mV) | 2.92 | | 2 (plan), listed in pending |

### Blocks (transistors)

| figure | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | limit |
|---|---|---|---|---|
| far-end swing after trim (mV) | 79.1 | 80.1 | 80.2 | 70.4 to 89.6 |
| far-end common mode (mV) | 349.6 | 344.7 | 361.9 | 300 to 400 |
| trim codes: termination / DAC | 4 / 14 | 7 / 14 | 2 / 16 | |
| termination after trim (ohm) | 101.5 | 102.6 | 97.3 | |
| delay line: largest / smallest step (ps) | 19.8 / 10.7 | 21.8 / 10.8 | 17.1 / 9.2 | 25 at ss, 0 and above |
| delay line: range, code 0 to 63 (ps) | 858 | 973 | 774 | 500 at ff |
| CM loop phase margin, DAC code 0 / 31 (degrees) | 102 / 109 | 102 / 113 | 103 / 108 | 60 (plan) |
| CM power-up from 0 V, PRBS7: settling (ns) / error (mV) | not run | 191 / 2.9 | 168 / -0.9 | 2000 ns, 20 mV (plan) |
| serializer: errors in 128 bits / clock to q (ps) | 0 / 300 | 0 / 388 | 0 / 242 | |
| package loss at 1 GHz, channel alone / with a pad at each end (dB) | 4.00 / 4.03 | 4.00 / 4.04 | 4.00 / 4.03 | 4.0 fitted |
| clock buffer: duty (%) / power (mW) | 50.1 / 2.41 | 50.0 / 2.21 | 50.3 / 2.75 | |
| preamp gain at pad CM 300 / 400 mV | 2.62 / 2.66 | 2.27 / 2.36 | 2.84 / 2.89 | 2 (plan) |
| preamp bandwidth at pad CM 300 / 400 mV (GHz) | 1.92 / 1.90 | 1.60 / 1.56 | 2.37 / 2.35 | 1.5 at ss (plan) |
| slicer, 30 mV pad step: errors / clock to q (ps) | 0 / 459 | 0 / 597 | 0 / 360 | |
| slicer, 2 mV pad step at CM 300 / 400: wrong decisions of 10 | 0 / 0 | 0 / 0 | 0 / 0 | |
| slicer hysteresis (mV) | 0.70 | 0.75 | 0.35 | 1 (project) |
| slicer trim: largest step at the pads (mV) / range (mV) | 1.50 / +45, -43 | 1.76 / +48, -47 | 1.68 / +41, -42 | 2 mV step (plan) |
| deserialiser, 60 mV slicer input: errors / least setup / least hold slack (ps) | 0 / 266 / 210 | 0 / 196 / 278 | 0 / 316 / 166 | 50 ps slack (plan) |
| deserialiser, 2 mV slicer input: errors / least setup / least hold slack (ps) | 0 / 199 / 210 | 0 / 127 / 278 | 0 / 266 / 166 | 50 ps slack (plan) |

Rows of the specification that are not met or not built yet are listed, each with its reason,
in `signoff/pending`, which CI prints. `doc/sweeps.rst` holds the blocks bench at the crossed
corners and `doc/cpu_time.rst` the CPU time of each bench.

## Notes on the figures

- The package model loses 4.0 dB at 1 GHz (`bench/channel.sp`, `doc/channel_loss.png`), but
  about 3 dB of that is already present at low frequency: the fit puts 38 ohm of conductor
  resistance in each 15 mm line, as in a fine-line package. The current-mode driver does not see
  that resistance in the far-end swing, and the eye closes less than a skin-dominated line of the
  same 1 GHz loss would close it.
- The package model is the same at every corner: the specification fixes its loss, so it does
  not follow the kit's resistor and capacitor corners.
- The termination trim spans 0.85 to 1.38 times its mid-code value (84.6 to 137.9 ohm at tt)
  rather than +-20%, so that one code lands within 3% of 100 ohm at both resistor corners.
- With no clock at its input the clock buffer's self-biased inverters sit at their switching
  point and draw about 1.2 mA at tt.
- The two slicers share the preamp output. The reset of one used to kick the other's input by
  about 4 mV with the sign of its own last decision, and at ff both slicers then held one value
  on a 2 mV input. Half-size PMOS neutralisers from each input-pair drain to the opposite input
  cancel the kick (`doc/failures.rst`). The wider tail that the neutralisers needed leaves the
  preamp's bandwidth at ss at 1.56 GHz against 1.5, and the trim at ff has one backward step (the
  trim bench's monotonic flag is 0 there; 0.75 mV in a design run of `bench/rx_slicer_trim.sp`).
- The offset bench repeats offset_cal's search on transistors, where ngspice adds no noise. In 3
  even and 7 odd samples of 30 the decision did not change between the final code and its
  neighbour, which the logic's check would flag; the offset after trim is within the limit in
  every sample. This stays listed until it is understood.
- The model's slicer-input eye agrees with the transistors' within 5% because it carries three
  edge shifts of the transmitter measured at the corner; a plain pulse-response sum was 0.07 UI
  too wide (`doc/model.rst`).
- The clock lane's preamp keeps 2.92 mV sigma of DC offset against the plan's 2 mV. The clock
  buffer couples its input through capacitors, so the DC offset does not reach the clock, and
  the duty error is 11 ps at worst against the 50 ps budget.
- At the crossed corners (`doc/sweeps.rst`) the slicer's hysteresis at ss, -40 C, 1.71 V is
  about 12 mV and the deserialiser's 250 MHz clock stops there; these and the plan targets missed
  at other crossings are listed in `signoff/pending`.

## Sign-off

The project needs the `signoff` command (installed on the design machines); it runs the benches
at the typical, slow and fast corners and holds every figure to the locked limits in
`signoff/autswing.limits.toml` and the project's rows in `signoff/autswing.toml`. Only a run
whose last line is `SIGNOFF PASS` is signed off. Today's run ends `SIGNOFF OPEN`: everything
that fails is on the pending list.

## Set-up

The design machines carry ngspice, xschem, Magic, KLayout, Verilator, Icarus Verilog, the sky130A kit under
`$PDK_ROOT`, Python 3 with numpy and `signoff`. `.ci/run` installs the rest and runs the test
command.

```
make gds                        # the drawn front-end cells, from layout/*.tcl into build/layout/
make layout                     # the same, then Magic's DRC, signoff extract (LVS) and doc/layout_*.png
make model                      # Verilator builds of the model and the logic bench, the Icarus reset test
make logic                      # the logic bench and the reset test
make lane CORNER=tt_25C_1v80    # the transistor lane at one corner (about 20 CPU minutes)
make blocks CORNER=ss_125C_1v71 # trims, model parameters, block benches and training at one corner
make sweeps                     # the blocks bench at the crossed corners, into doc/sweeps.rst (outside CI)
make test                       # unit tests, then signoff run on both configurations
```

`python3 -m autswing.deck bench/NAME.sp --corner NAME` runs one deck while designing, with the
same model header and start-up file as sign-off's runs (`bench/rx_slicer_trim.sp` at ss gives
a largest trim step of 1.76184 mV both ways). `python3 -m autswing.plots` draws the eye or
bathtub plots from a bench folder of a signoff run, and `python3 -m autswing.cputime` the CPU
table.

## Documents

- `doc/design_note.rst`: each change from the 0.18 um original and why.
- `doc/design_review.rst`: the review's findings and the bench that covers each.
- `doc/model.rst`: the real-number model, its parameters and the training run.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/sweeps.rst`: the blocks bench at the crossed corners.
- `doc/cpu_time.rst`: CPU time of each bench at each corner.
- `doc/channel_loss.png`: package loss. `doc/eye_pads_tt.png`, `doc/eye_slicer_ss.png`: eyes at
  the receiver pads at tt and at the slicer input at ss. `doc/bathtub_ss.png`: the model's
  bathtub at ss. Each plot names the run that made it.
