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
finds on model lane 0 are the codes of the transistor lane. The receiver front end (rx_term,
rx_preamp and both rx_slicers) is drawn in Magic (`layout/`) and returns extracted to every
bench of the lane; the other cells are simulated as their schematics. The logic has a flow
configuration for the stock OpenROAD flow (`flow/`), which does not yet route within CI's
budget (see Flow below and `signoff/pending`).

## Block diagram

```
 16b@125M -> tx_gearbox 16:8 --+                                             rx_gearbox 8:16, bit slip -> lane_fifo -> 16b@125M
                               v                                             ^ (rtl/, with calibration, deskew, bring-up, registers)
 TX                                                      package 15 mm            RX
 d[7:0] @250M -> tx_serializer 8:1 -> tx_splitter -> tx_bridge ==pad== channel4 ==pad== rx_term -> rx_preamp -> rx_slicer x2 -> rx_deser 1:8 -> q[7:0], ck250
                 (tx_mux2 x7,                        ^ tx_dac 5b  (aggressor        3b trim ^                 even/odd ^ 6b trim
                  tx_clkbuf x6 on their own supply)  ^ tx_vref     pair beside)                                         ^ tx_splitter (clock phases)
 clock lane: tx_clkbuf x2 -> tx_splitter x2 -> tx_bridge ==pad== channel2 ==pad== rx_term -> rx_preamp -> clk_buffer --(8 lanes)--> rx_delay 6b --^
             (ck1g and ck1gb, one outp arm to each bridge input)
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
| bench scripts | `autswing/bench.py`, `autswing/clock_path.py`, `autswing/offset.py`, `autswing/logic.py` | the `blocks`, `lane`, `margins`, `cmloop`, `clockpath`, `offset` and `logic` command benches of `signoff/autswing.toml` |
| model runs | `autswing/model_params.py`, `autswing/model_runs.py` | parameter measurement at the corner, training, statistical eye and waveform |
| measurements | `autswing/measure.py` | bit compare, eye, far-end levels, energy, delay steps |

## Layout

Each front-end cell is drawn by one Magic script from the kit's device generators, with wires
placed by hand; the slicer's core is drawn in diffusion, poly and local interconnect directly. `make gds` writes the GDS files under `build/layout/`, and `make layout` also runs
Magic's full DRC on each cell, `signoff extract` for LVS, and KLayout for the pictures below.
Extraction is of capacitance only.

| cell | size (um) | area (um2) | how it is drawn |
|---|---|---|---|
| rx_term | 224.6 x 46.9 | 10,535 | the two legs mirrored about the centre tap in one row of 36 `res_high_po_5p73` strips (a dummy at each end), trim units next to the axis under their switches, pad straps on metal 3 along the pad edge, cm on metal 4 over both MIM capacitors |
| rx_preamp | 41.95 x 35.66 | 1,496 | input pair as one 18-finger row with drains in A B B A A B B A order and a dummy at each end, in its own well tied to the tail; tail row of 16 units with the replica unit in the middle; load and replica resistors in one row of 12 equal units, loads in the middle |
| rx_slicer | 39.2 x 108.71 | 4,261 | StrongARM core drawn full-custom and mirrored about the cell's axis: each side's PMOS devices in one column of shared diffusion (tail, input pair, neutraliser, cross-coupled PMOS), the NMOS devices in a second column, the inverter, latch and driver in two strips below; inputs cross on metal 3 and metal 4 alike; both R-2R ladders in one array of 40 strips with dummies |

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

The receiver's timeline allows a reset skew of up to G = 1,024 core cycles against the
transmitter. The pipeline latency from the transmitter's marker cycle to the receiver cycle that
takes it was measured as 9 cycles on nominal model lanes at zero skew (logic bench case
`reset_skew_0`), and the logic takes L_min = L_max = 9, so its spread dL is 0. The marker must
arrive at the receiver's own cycle between 16,383 + L_max - G and 16,383 + L_min + G, and the
delay-code scan runs from 4,096 + G + L_max to 12,288 - G + L_min, so no code is scanned on idle
or framing words at any skew that is taken. A lane that takes the marker a word or two later
than that, because of its skew, its delay code or the deserialiser's phase after reset, is
flagged at a reset skew of G. The skew that every lane takes is therefore G less the lanes' real
latency spread, not G itself.

| address | register |
|---|---|
| 0x00, 0x01, 0x02 | swing code (5 bits), termination code (3 bits), one UI in delay codes (per part); the swing row is met with swing and termination codes found at the temperature and supply where the part runs (see Bias and trim) |
| 0x03 | transmit and check patterns |
| 0x04 to 0x09 | link status, flags, ready, trained, receive and transmit cycle counts |
| 0x10 + 16 lane + 0 to 8 | even trim, odd trim, delay code, status, alignment, error count, transmit delay, even and odd centres |

`doc/model.rst` describes the model, its parameters and the training run.

### Bias and trim

Each block takes its bias from a reference current into one pin:

| pin | block | sets | current |
|---|---|---|---|
| iref | tx_lane, clock_tx | the bridge current through tx_dac, so the swing scales with it | 20 uA into the pin from the block's supply, constant over temperature and supply, as every bench applies it |
| ibias | rx_lane, clock_rx | rx_preamp's bias | 20 uA into the pin from the block's supply, constant over temperature and supply, as every bench applies it |
| dbias | rx_lane | rx_delay's starving current, and so its step and range | 20 uA into the pin from the block's supply, constant over temperature and supply, as every bench applies it |

The swing and termination codes are trimmed at each corner and crossing where a bench runs:
the termination code nearest 100 ohm, then the DAC code nearest 80 mV at the far-end pads. The
swing row is met with codes found at the temperature and supply where the part runs. Codes found
once at 25 C, 1.80 V and then held do not meet it: at tt the codes found there (termination 4,
DAC 15, 80.7 mV) give 90.0 mV at 125 C, 1.89 V with a constant 20 uA reference, above the
specification's 89.6 mV (design runs of `bench/swing.sp` with sign-off's header and the extracted
rx_term at commit 7eadc00). The project has no run of a trim rule that holds over temperature
and supply.

## Flow

`make flow` takes the logic (`autswing_top`, all eight lanes) through the stock OpenROAD flow
on sky130hd in two levels: `rx_lane` is hardened once as a block (`flow/rx_lane/`, its own SDC
with the lane clock and the `lane_fifo` crossing, a met1 and met4 grid whose stripes are its power
pins) and placed eight times in the top (`flow/config.mk`, `flow/constraint.sdc`,
`flow/macro_place.tcl`). Both levels repair at the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty,
and `autswing/flow.py` times the routed block with its own parasitics and the routed top with the
block's timing models, each corner alone under a 5% derate, and prints the worse of the two for
setup and hold slack, the derate, the sum of route and antenna violations, area, cell count and
power.

| clock | period | note |
|---|---|---|
| clk | 8 ns | core, 125 MHz |
| tx_clk | 4 ns, rising 2 ns after clk | TX word clock, mesochronous, at the phase `tx_gearbox` assumes; tx_word must change 0.2 to 2.5 ns after its rising edge, taken as the falling edge of the serialiser's ck250 (the phase is not stated in the architecture; see `signoff/pending`, tx-clock-phase) |
| rx_clk0 to rx_clk7 | 4 ns | lane clocks; each `lane_fifo` crossing is bounded by one capture period with hold not checked |

The flow does not yet fit CI, and its bench is not in `signoff/autswing.toml`. The last run
(design run of `python3 -m autswing.flow` at commit f50af05) was stopped in the top's
detailed-route antenna repair:

| figure | block (one lane, routed) | top (global route, lane timing models) |
|---|---|---|
| cells / area | 4,543 cells and 1,414 taps, 54,461 um2 in 340 x 340 um | about 72,000 um2 of cells outside the lanes, 1,680 x 1,164 um die |
| setup slack ss / ff | -1.533 / +0.364 ns (routed parasitics) | -2.127 / -0.219 ns |
| hold slack ss / ff | +0.101 / +0.059 ns | +0.166 / +0.141 ns |
| route violations | 0 | 0 after the first detailed route; 9 in the fifth pass when stopped |
| antenna violations | 0 | 2 at global route, 87 after the first detailed route, then 47, 26, 21 |
| power (final report, a lane) | 13.4 mW slow / 19.6 mW fast | not reached |
| CPU / wall | 1,583 s / 632 s | 596 s / 253 s to global route; 9,909 s / 4,037 s of detailed route in five passes |

In all 201 CPU minutes and 83 wall minutes up to the stop. Without the antenna passes the flow
would take about 60 CPU minutes (an estimate from the steps that ran, not a run). The setup
misses are the top's clk tree, about 2.2 ns at ss across 1.66 mm, against port budgets counted
from the ideal edge (`registers.read_data` -2.13 ns, the `lane_ready` and `lane_trained` outputs
-1.95 ns, `tx_idle` and `tx_word` -1.72 ns), and the block's budgeted outputs (`active` -1.53 ns).
The earlier flat run of all 38,355 cells (commit f1e0f53) took about 196 CPU minutes before its
antenna repair stopped it, 8,937 of them in detailed routing. All five flow rows and the flow
row are on the pending list.

## Results

The figures below are as printed by the `lane`, `blocks`, `margins`, `cmloop`, `offset` and
`logic` benches and by `signoff/rx_frontend.toml`'s decks in the clean-clone CI run of commit 37e5d49 (`make test`), unless a
table or row says otherwise. Rows whose decks or logic changed since are from the clean-clone CI
run of commit 172db53 and name it; that run ended the same way, with 47 of 59 rows met. `autswing` ended `SIGNOFF OPEN`: what failed is the flow rows, whose bench
is not in the configuration yet, and the margin rows of the slicer and the deserialiser at ss
(and one at tt), all on the pending list. The three faults of that configuration were caught,
and `rx_frontend` ended `SIGNOFF PASS` with its layout fault caught by LVS. In that run every
bench simulates rx_term, rx_preamp and rx_slicer extracted from their layouts and every other
cell as its schematic (xschem netlists with junction areas, and estimated wire loads between
the cells). Figures marked "model" come from the real-number model.
The lane compares PRBS7 bits at the deserialiser's outputs after a 20 ns preamble, on the codes
that the logic found on model lane 0 at the same corner; a run of 144 bits proves no low error
rate. A limit marked "plan" is a target of the architecture, and "project" a row of
`signoff/autswing.toml` beside the specification's.

### Drawn front end (signoff/rx_frontend.toml, every cell extracted)

`signoff run signoff/rx_frontend.toml` in the clean-clone CI run of commit 37e5d49 ends
`SIGNOFF PASS`: DRC and LVS clean on all three cells and every row met at every corner.

| row | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | limit |
|---|---|---|---|---|
| rx_term differential resistance at the trim code nearest 100 ohm (ohm) | 101.13 (code 4) | 102.22 (code 7) | 97.06 (code 2) | 95 to 105 |
| rx_preamp -3 dB bandwidth, lower of pad CM 300 and 400 mV (GHz) | 2.20 | 1.83 | 2.68 | 1.5 |
| rx_preamp gain at pad CM 300 / 400 mV, same deck | 2.32 / 2.36 | 2.01 / 2.08 | 2.53 / 2.56 | 2 (plan) |
| rx_slicer hysteresis, trim at code 32 (mV), run of 172db53 | 0.45 | 0.65 | 0.30 | 1 |
| rx_slicer input threshold (mV) | 0.00 | 0.10 | -0.03 | |

### Extracted against schematic

The extracted column is the clean-clone CI run of commit 8baa380, with all three cells drawn in
every bench. In the schematic column, the termination and preamp rows are design runs of the
same decks on the current schematics (`signoff sim signoff/rx_frontend.toml BENCH --corner C
--schematic`), the hysteresis row is the same command on the resized slicer's schematic, and the
ss clock to q is a design run of the front-end deck on the extracted netlist with the slicer's
schematic put back. The rest of the schematic column is the clean-clone CI run of commit
cf85c1b, before the preamp's load units were shortened and before the slicer was resized and
drawn, so those rows compare two designs as well as two netlists. This table was not rerun for
commit 37e5d49, whose lane and margin figures are in the tables below; its front-end clock to q
was read by the front-end deck before that deck timed itself from the measured clock edges.

| figure | tt extracted / schematic | ss extracted / schematic | ff extracted / schematic |
|---|---|---|---|
| termination after trim (ohm) | 101.13 / 101.46 | 102.22 / 102.59 | 97.06 / 97.29 |
| preamp gain at pad CM 300 mV | 2.32 / 2.30 | 2.01 / 2.00 | 2.53 / 2.50 |
| preamp bandwidth, both slicers as load (GHz) | 2.20 / 4.11 | 1.83 / 3.46 | 2.68 / 5.04 |
| slicer hysteresis (mV) | 0.40 / 0.40 | 0.65 / 0.55 | 0.25 / 0.25 |
| slicer clock to q, 30 mV pad step (ps) | 535 / 459 (cf85c1b) | 722 / 600 | 409 / 360 (cf85c1b) |
| eye at the pads: height (mV) / width (UI), lane | 161.2 / 0.89 against 157.9 / 0.89 | 159.7 / 0.85 against 160.3 / 0.85 | 159.4 / 0.91 against 159.8 / 0.91 |
| eye at the slicer input: height (mV) / width (UI), lane | 363.6 / 0.89 against 417.7 / 0.89 | 293.0 / 0.84 against 331.8 / 0.85 | 400.3 / 0.91 against 464.6 / 0.92 |
| PRBS7 bit errors / bits compared, lane | 0 / 152 against 0 / 152 | 0 / 152 against 0 / 152 | 0 / 152 against 0 / 152 |
| energy per bit (pJ/bit), lane | 3.39 against 3.04 | 2.95 against 2.69 | 3.92 against 3.52 |
| offset after trim, worst of 30 samples even / odd (mV), at tt only | 1.73 / 2.04 against 1.73 / 2.36 | | |

The preamp's bandwidth halves when drawn: its own drain and rail wiring (about 14 fF a side)
and the drawn slicers' inputs (about 5 fF each) load its outputs, and the schematic deck carries
only the 8 fF route between the cells. The drawn slicer meets its hysteresis row, but at ss it
resolves later than its schematic, which the front-end and deserialiser decks show at ss
(`signoff/pending`, rows slicer-drawn-speed and slicer-small-step).

### Lane (transistors, with the aggressor switching)

The clean-clone CI run of commit 7ba85e8, with rx_term, rx_preamp and rx_slicer extracted. The transient runs the KLU solver.

| figure | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | limit |
|---|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / 144 | 0 / 144 | 0 / 144 | 0 errors in at least 127 |
| eye at the receiver pads: height (mV) / width (UI) | 161.2 / 0.85 | 159.7 / 0.81 | 159.3 / 0.88 | 30 mV and 0.6 UI at ss |
| eye at the slicer input: height (mV) / width (UI) | 354.4 / 0.85 | 291.2 / 0.80 | 406.2 / 0.88 | |
| model's eye at the slicer input, same bits and window (mV / UI) | 362.6 / 0.85 | 293.8 / 0.81 | 394.0 / 0.88 | |
| model against transistors: height / width error (%) | 2.3 / 0.07 | 0.89 / 0.75 | 3.0 / 0.38 | 20 |
| codes from model lane 0: delay / even trim / odd trim | 10 / 32 / 32 | 14 / 32 / 32 | 48 / 32 / 32 | |
| slicer decisions from the eye centre (UI) | 0.026 | 0.032 | 0.021 | 0.1 (project) |
| energy per bit, data lane plus 1/8 clock lane (pJ/bit) | 3.46 | 3.07 | 4.08 | 16 at tt (stretch 10) |
| of which TX / TX clock buffers / RX / clock lane over 8 | 1.01 / 0.16 / 1.91 / 0.39 | 0.93 / 0.15 / 1.66 / 0.34 | 1.10 / 0.17 / 2.35 / 0.45 | |

The decision instant is the slicer's clock-pin falling edge plus its aperture offset measured
at the corner (78, 85 and 59 ps). The pad eye is 0.04 UI narrower at every corner than in the
run of 2dbbe9e, because tx_clkbuf, resized for the clock lane, also clocks the serializer, whose
rising edges now come 47 ps ahead of its falling ones at tt against 27 ps before (the model's TX
edge shift below; listed in `signoff/pending`, row tx-clkbuf-shared).

### Forwarded clock through the delay line (transistors, at every crossing)

The `clockpath` bench sends the 1 GHz clock from clock_tx (ck1g and ck1gb through 50 ohm, 40 ps
edges) through channel2 and clock_rx, with the swing and termination trimmed at the condition,
into one lane's rx_delay and tx_splitter (the slicer phases, each loaded by a lumped 57 fF for
the slicer clock pin, first divider and wire) and seven delay-line input stages on ckp. The codes
change at fixed instants; the periods each code owns are picked from the measured ckp edges, and
the bench fails if one leaves the line after the next change. After a 20 ns preamble it steps the code from 0 to 63, 5 ns a code, and
takes the clock period that enters the line 1 ns after each change. A code is lost when that
period does not reach ckd, cka and ckb as one pulse each. The delays are those of ckd against
ckp on each edge; at this 20 ps step bound single steps read within about 5 ps of a 10 ps run
(design runs at ss, -40 C, 1.71 V), so the bench holds monotonicity and range but not the step.
Clean-clone CI run of commit 7ba85e8, schematic clock path with the extracted front end:

| condition | termination / DAC code | codes lost | TX pads / ckp high (ps) | ckd high (ps) | range rise / fall (ps) | monotonic | delay at code 0 (ps) | decision spacing error (ps) |
|---|---|---|---|---|---|---|---|---|
| tt, 25 C, 1.80 V | 4 / 15 | 0 | 500 / 505 | 495 to 505 | 723 / 729 | yes | 1219 | 8 |
| tt, -40 C, 1.71 V | 4 / 18 | 0 | 500 / 499 | 484 to 492 | 714 / 716 | yes | 1365 | 20 |
| tt, -40 C, 1.89 V | 4 / 16 | 0 | 500 / 507 | 493 to 508 | 669 / 667 | yes | 1118 | 11 |
| tt, 125 C, 1.71 V | 5 / 14 | 0 | 500 / 507 | 501 to 508 | 809 / 813 | yes | 1313 | 10 |
| tt, 125 C, 1.89 V | 5 / 13 | 0 | 500 / 510 | 504 to 512 | 751 / 755 | yes | 1138 | 16 |
| ss, -40 C, 1.71 V | 6 / 18 | 0 | 500 / 494 | 473 to 482 | 827 / 829 | yes | 1603 | 34 |
| ss, -40 C, 1.89 V | 6 / 16 | 0 | 500 / 505 | 489 to 504 | 760 / 770 | yes | 1293 | 8 |
| ss, 125 C, 1.71 V | 7 / 14 | 0 | 500 / 504 | 498 to 506 | 924 / 932 | yes | 1522 | 12 |
| ss, 125 C, 1.89 V | 7 / 13 | 0 | 500 / 507 | 504 to 512 | 851 / 859 | yes | 1308 | 19 |
| ff, -40 C, 1.71 V | 2 / 18 | 0 | 500 / 503 | 493 to 501 | 639 / 643 | yes | 1179 | 8 |
| ff, -40 C, 1.89 V | 2 / 16 | 0 | 500 / 506 | 497 to 510 | 603 / 606 | yes | 992 | 14 |
| ff, 125 C, 1.71 V | 3 / 15 | 0 | 500 / 512 | 506 to 514 | 729 / 732 | yes | 1148 | 14 |
| ff, 125 C, 1.89 V | 3 / 13 | 0 | 500 / 513 | 509 to 518 | 680 / 688 | yes | 2010 | 21 |
| limit | | 0 (project) | | | 500 (project) | yes (project) | | 10 (plan), listed in pending |

ss and ff carry their resistor and capacitor corners (high and low). The decision spacing error
is the odd slicer's decision (cka falling) less the even one's (ckb falling) less 500 ps; the
phases still come from a transmitter splitter (row decision-spacing in `signoff/pending`). At
ss, -40 C, 1.71 V the design before this clock_tx and rx_delay lost 20 of the 64 codes on the
same bench, with the TX pads 310 ps and ckp 575 ps high (design run of `signoff sim` at commit
70caa7a). rx_delay alone, from an ideal 1 GHz clock through 50 ohm with 350 or 650 ps of high time,
passes codes 0, 31, 32 and 63 at these 13 conditions, and every code in stepped runs at ss,
125 C and -40 C, 1.71 V and at ff, -40 C, 1.89 V (design runs on the cell of commit fbb4411);
at code 63 at ss it widens a duty error by up to 1.6 times.

### Training and model

The clean-clone CI run of commit 7ba85e8 (blocks bench, model parameters from the transistor
decks at each corner).

| figure | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | limit |
|---|---|---|---|---|
| training cycles of eight lanes (model) | 8,925 | 8,869 | 9,046 | 20,000 |
| eye width at 1e-12, estimate (model) | 0.835 | 0.782 | 0.863 | 0.5 (stretch) |
| noise / jitter the estimate assumes (mV rms at the slicer input / ps rms) | 0.60 / 0.37 | 0.66 / 0.59 | 0.54 / 0.27 | |
| one UI in delay codes (per-part register) | 43.4 | 33.9 | 51.9 | |
| TX edge shifts: rise against fall / edge after one UI / odd launch (ps) | -47.0 / -29.2 / -1.9 | -32.3 / -65.0 / -1.8 | -47.4 / -17.2 / -1.8 | |

Lanes 1 to 7 of the training run carry offsets of a nominal 10 mV sigma at the pads, times the
corner's preamp gain, and skews within +-150 ps. The logic bench (`logic`, RTL around eight model
lanes on the nominal parameters, and the reset test in Icarus) ran 21 cases with 0 failures,
among them the reset skews of 0, +-1,024 (train to the zero-skew codes), +-1,025 and +-1,536
(every lane flags) and a receiver released 1,044 to 1,046 cycles first (every lane flags).

| fault (patch applied to a copy) | slip | caught by |
|---|---|---|
| `tests/faults/logic_wrap_rule.patch` | deskew's UI-wrap rule dropped | logic bench, case `wrap_centres` (1 failure) |
| `tests/faults/slicer_trim_reversed.patch` | the drawn slicer's trim bits enter the trim inverters on the A side instead of the B side, so the trim moves the threshold the wrong way | `training_cycles` 20,480 at every corner, every lane flagged |
| `tests/faults/cm_amplifier_inputs.patch` | the CM loop's error amplifier inputs swapped in tx_bridge | cmloop's idle power-up error -250, -211 and -276 mV at tt, ss and ff |
| `tests/faults/layout_pair_order.patch` | the preamp pair's last two drain strips drawn A B instead of B A | LVS of `signoff/rx_frontend.toml` |

### Offset over mismatch (transistors, 30 fixed seeds at tt)

| figure | even slicer | odd slicer | limit |
|---|---|---|---|
| offset at the pads before trim: sigma / range (mV) | 8.40 / -18.1 to 14.3 | 6.61 / -13.4 to 11.8 | printed |
| offset at the pads after trim, worst (mV), run of 172db53 | 1.66 | 1.82 | 8 |
| trim codes found | 19 to 41 | 22 to 39 | |
| samples whose decision changes between the final code and its neighbour | 26 of 30 | 26 of 30 | listed in pending |
| untrimmed sigma held to the model's nominal (mV) | 8.40 | 6.61 | 10 (project) |
| clock duty error: mean / sigma / worst (ps), 10 ps step bound, run of 2dbbe9e | 2.2 / 4.2 / 9.4 | | 50 (project) |
| clock lane preamp DC offset at the pads, sigma (mV) | 4.24 | | 2 (plan), listed in pending |

The bench reads each decision about 1 ns after its run's clock starts, so these are start-up
offsets; the trim gates settle for about 10 ns, and the offset in operation is not measured
(listed in pending).

### Blocks, margins and CM loop (transistors)

The `blocks` bench holds the trims, the delay table, the model's parameters and the training;
`margins` runs the block-margin decks and `cmloop` the CM loop's .ac run and idle power-up. All
figures are from the clean-clone CI run of commit 37e5d49, with the three front-end cells extracted.

| blocks | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | limit |
|---|---|---|---|---|
| far-end swing after trim (mV) | 80.7 | 79.8 | 80.0 | 70.4 to 89.6 |
| far-end common mode (mV) | 349.5 | 344.6 | 361.9 | 300 to 400 |
| trim codes: termination / DAC | 4 / 15 | 7 / 14 | 2 / 16 | |
| termination after trim (ohm) | 101.1 | 102.2 | 97.1 | |
| delay line, rising edge: largest / smallest step (ps), run of 7ba85e8 | 12.9 / 10.7 | 17.3 / 13.7 | 12.1 / 8.2 | 25 at ss, 0 and above |
| delay line, rising edge: range, code 0 to 63 (ps), run of 7ba85e8 | 726 | 929 | 607 | 500 at ff |
| delay line, falling edge: largest / smallest step / range (ps), run of 7ba85e8 | 12.4 / 10.5 / 732 | 15.7 / 13.7 / 935 | 10.7 / 7.8 / 612 | |
| slicer hysteresis, drawn (model parameter, mV), run of 172db53 | 0.45 | 0.65 | 0.30 | 1 |

| margins | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | limit |
|---|---|---|---|---|
| slicer, 30 mV pad step at CM 300 mV: errors / clock to q even, odd (ps) | 0 / 531, 530 | 0 / 691, 688 | 0 / 410, 409 | 0 errors (project) |
| slicer, 2 mV pad step: wrong decisions of 10 at CM 300 / 400 mV | 0 / 0 | 1 / 0 | 0 / 0 | 0 (project), listed in pending |
| slicer, 2 mV pad step: clock to q even, odd at CM 300 mV (ps) | 586, 592 | 950 (the wrong one), 785 | 447, 451 | |
| slicer, 2 mV pad step: core resolved before its own reset, even / odd at CM 300, then 400 mV (ps) | 196 / 156, 196 / 157 | 15 / 32, 59 / 32 | 287 / 253, 287 / 253 | 50 (project), listed in pending |
| slicer trim: largest step at the pads (mV) / range (mV), run of 172db53 | 1.62 / +50, -49 | 1.79 / +54, -53 | 1.59 / +49, -48 | 2 mV step (plan) |
| deserialiser, 60 mV slicer input: errors / least setup / hold margin against the cells' own (ps), run of 172db53 | 0 / 102 / 294 | 0 / 7 / 393 | 0 / 181 / 236 | 50 ps (project), listed in pending |
| deserialiser, 2 mV slicer input: errors / least setup / hold margin (ps), run of 172db53 | 0 / 38 / 294 | 24 / -94 / 393 | 0 / 156 / 236 | 50 ps (project), listed in pending |
| deserialiser, 60 / 2 mV: least setup slack as pin separation (ps), run of 172db53 | 212 / 138 | 136 / 33 | 276 / 230 | |
| CM power-up from 0 V, PRBS7: settling (ns) / error (mV), run of 172db53 | not run | 191 / 2.7 | 168 / -1.3 | 2000 ns, 20 mV (plan) |
| serializer: errors in 128 bits / clock to q (ps), run of 7ba85e8 | 0 / 292 | 0 / 378 | 0 / 235 | 0 errors (project) |
| package loss at 1 GHz, channel alone / with a pad at each end (dB) | 4.00 / 4.03 | 4.00 / 4.04 | 4.00 / 4.03 | 4.0 fitted |
| clock buffer: duty (%) / power (mW), 20 ps step bound, run of 2dbbe9e | 50.1 / 2.43 | 49.9 / 2.21 | 50.3 / 2.76 | 45 to 55 % (project) |
| preamp gain at pad CM 300 / 400 mV, drawn slicers as load | 2.32 / 2.36 | 2.01 / 2.08 | 2.53 / 2.56 | 2 (plan) |
| preamp bandwidth at pad CM 300 / 400 mV, drawn slicers as load (GHz) | 2.22 / 2.20 | 1.87 / 1.83 | 2.70 / 2.68 | |

| cmloop | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | limit |
|---|---|---|---|---|
| CM loop phase margin, DAC code 0 / 31 (degrees) | 101 / 108 | 101 / 113 | 103 / 108 | 60 (plan) |
| CM loop low-frequency gain, DAC code 0 / 31 | 5.5 / 3.5 | 4.9 / 2.3 | 5.9 / 4.4 | |
| CM power-up from 0 V, idle: settling (ns) / error (mV) | 163 / -8.4 | 173 / 2.0 | 155 / -12.0 | 2000 ns, 20 mV (plan) |

The front-end deck measures each slicer's clock edge at its own pin in a first run, places the
pad data half a UI from each decision and reads q 950 ps after the measured edge; a decision
whose q never toggles counts 950 ps. `bench/rx_deser_cells.sp` sweeps rx_demux2's and
rx_divider's own setup and hold times once at the corner, each swept cell loaded by the next
stage as in the tree, and the deserialiser decks at 60 mV and 2 mV take every stage's margin as
its pin separation less the receiving cell's swept time. The cells are swept at a 10 ps step, which agrees with a 5 ps sweep within 0.7 ps;
the 20 ps sweep of the runs before moved the demux2 setup by 12 ps. The CI run of 37e5d49 swept
the cells unloaded and gave -8 and -114 ps at ss and 98 and 44 ps at tt. The slicer trim deck
finds each code's trip from rest by a bracketed secant search; the tracking loop before it could
not read a step above 2.5 mV.

Rows of the specification that are not met or not built yet are listed, each with its reason,
in `signoff/pending`, which CI prints. `doc/sweeps.rst` holds the blocks bench at the crossed
corners (run before the front end was drawn, and before rx_delay was rebuilt, so its delay rows
are the old line's with an ideal clock; the rebuilt line at every crossing is in the clockpath
table above) and `doc/cpu_time.rst` the CPU time of each bench.
The clean-clone CI run of commit 7ba85e8 passed in 22.8 minutes on 8 cores (AMD EPYC) with
nothing else running, and its benches, fault reruns included, printed 128 CPU minutes, of which
the clockpath bench's 13 runs took 37.5; the flow is not in it (listed in `signoff/pending`, row
ci-time). The other benches printed 91 CPU minutes, against 186 in 34.1 minutes for the
run of 2dbbe9e with much the same decks, so this host ran about twice as fast as that one, as
hosts did in review finding 40. The printed CPU time also grows when
more runs than cores share the machine: in the run of fc82845, with four decks a bench, the
blocks decks printed 31.0 CPU minutes in the sign-off stage, where eight benches run at once, and
21.1 in the fault stage after it. CI runs two decks a bench.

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
  cancel the kick (`doc/failures.rst`).
- Drawn, the preamp's load units are 4.4 um long (1.26 kohm) instead of 6.8 um, so that it keeps
  its bandwidth with its own wiring and the drawn slicers as load; its gain at ss fell from 2.27
  to 2.01. The drawn slicer resolves later than its schematic at ss. With the front-end deck
  timed from the slicers' own clock edges, no 30 mV decision is wrong at any corner, but on a
  2 mV pad step at ss the cores resolve only 15 to 59 ps before their own resets and one
  decision of ten is wrong, and the deserialiser's first 1:2 latches miss their own setup time
  by up to 94 ps with 2 mV at the slicer inputs. These are the slicer and
  divider work still to come, and each is listed in `signoff/pending`.
- The offset bench repeats offset_cal's search on transistors, where ngspice adds no noise. In 4
  even and 4 odd samples of 30 the decision did not change between the final code and its
  neighbour, which the logic's check would flag; the offset after trim is within the limit in
  every sample. This stays listed until it is understood.
- The model's slicer-input eye agrees with the transistors' within 3% because it carries three
  edge shifts of the transmitter measured at the corner; a plain pulse-response sum was 0.07 UI
  too wide (`doc/model.rst`).
- The clock lane's preamp keeps 4.24 mV sigma of DC offset against the plan's 2 mV (2.92 mV
  before its load units were shortened). The clock buffer couples its input through capacitors,
  so the DC offset does not reach the clock, and the duty error is 9.4 ps at worst against the
  50 ps budget (offset bench, clean-clone CI run of 2dbbe9e).
- At the crossed corners (`doc/sweeps.rst`) the slicer's hysteresis at ss, -40 C, 1.71 V is
  about 12 mV and the deserialiser's 250 MHz clock stops there; these and the plan targets missed
  at other crossings are listed in `signoff/pending`. The crossings were run before the front end
  was drawn and have not been repeated since.

## Sign-off

The project needs the `signoff` command (installed on the design machines); it runs the benches
at the typical, slow and fast corners and holds every figure to the locked limits in
`signoff/autswing.limits.toml` and the project's rows in `signoff/autswing.toml`, and the drawn
cells to DRC, LVS and `signoff/rx_frontend.limits.toml` through `signoff/rx_frontend.toml`. Only
a run whose last line is `SIGNOFF PASS` is signed off. Today `signoff/rx_frontend.toml` ends
`SIGNOFF PASS` and `signoff/autswing.toml` ends `SIGNOFF OPEN`: everything that fails is on the
pending list.

## Set-up

The design machines carry ngspice, xschem, Magic, KLayout, Verilator, Icarus Verilog, Yosys,
OpenROAD with the stock flow under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, Python 3 and
`signoff`. `.ci/run` installs make, g++ and the Python packages, takes `$FLOW_HOME` from a login
shell where it is unset, and runs the test command.

```
make gds                         # the drawn front-end cells, from layout/*.tcl into build/layout/
make layout                      # the same, then Magic's DRC, signoff extract (LVS) and doc/layout_*.png
make model                       # Verilator builds of the model and the logic bench, the Icarus reset test
make logic                       # the logic bench and the reset test
make lane CORNER=tt_25C_1v80     # the transistor lane at one corner (about 14 CPU minutes)
make blocks CORNER=ss_125C_1v71  # trims, delay table, model parameters and training at one corner
make margins CORNER=ss_125C_1v71 # the block-margin decks at one corner
make cmloop CORNER=ff_n40C_1v89  # the CM loop's .ac run and idle power-up at one corner
signoff sim signoff/autswing.toml clockpath --corner ss_125C_1v71 --at temp=-40 --at vdd=1.71
                                 # the forwarded clock through the delay line at one crossing
make flow                        # the logic through the stock OpenROAD flow (outside CI, see Flow)
make sweeps                      # the blocks bench at the crossed corners, into doc/sweeps.rst (outside CI)
make test                        # unit tests, then signoff run on both configurations
```

`python3 -m autswing.deck bench/NAME.sp --corner NAME` runs one deck while designing, with the
same model header and start-up file as sign-off's runs. `python3 -m autswing.plots` draws the eye or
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
