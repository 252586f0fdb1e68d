# autswing

autswing is a low-swing, current-mode die-to-die PHY for chiplets on an organic package, in
SKY130 at 1.8 V. Eight data lanes run at 2 Gb/s NRZ beside a forwarded 1 GHz (half-rate) clock
lane, over 15 mm of package. Each transmitter is the full-bridge current switch with a
resistive-divider common-mode loop of a 0.18 um low-power I/O design, carried to SKY130 with a
split source: it drives 0.8 mA into the far-end 100 ohm termination for an 80 mV swing at a
350 mV common mode. The receiver terminates the line, amplifies it with a PMOS-input
preamplifier and samples it with two StrongARM slicers on the two edges of the forwarded clock,
which each lane delays through its own 6-bit delay line. There is no equaliser and no CDR.

This repository holds the first lane: one data lane and the clock lane, every block of the
data path in transistors (xschem leaf cells and hand-written SPICE levels), the package model,
the benches and the measurement code. The logic, the real-number model, the drawn front end and
the flow are not built yet (see `signoff/pending`).

## Block diagram

```
 TX                                                      package 15 mm            RX
 d[7:0] @250M -> tx_serializer 8:1 -> tx_splitter -> tx_bridge ==pad== channel4 ==pad== rx_term -> rx_preamp -> rx_slicer x2 -> rx_deser 1:8 -> q[7:0], ck250
                 (tx_mux2 x7,                        ^ tx_dac 5b  (aggressor        3b trim ^                 even/odd ^ 6b trim
                  tx_clkbuf x6 on their own supply)  ^ tx_vref     pair beside)                                         ^ tx_splitter (clock phases)
 clock lane: tx_clkbuf -> tx_splitter -> tx_bridge ==pad== channel2 ==pad== rx_term -> rx_preamp -> clk_buffer --(8 lanes)--> rx_delay 6b --^
```

| level | file | contents |
|---|---|---|
| leaf cells | `cells/*.sch`, `cells/*.sym` | tx_clkbuf, tx_mux2, tx_splitter, tx_bridge, tx_dac, tx_vref, pad_esd, rx_term, rx_preamp, rx_slicer, rx_demux2, rx_divider, rx_delay, clk_buffer |
| levels | `spice/*.spice` | tx_serializer, tx_driver and tx_lane, rx_deser, rx_lane, clock_tx and clock_rx |
| package | `autswing/channel.py` | generates `channel4` (victim and aggressor pairs) and `channel2` |
| benches | `bench/*.sp` | plain ngspice decks; `bench/lane.sp` is the whole lane |
| bench script | `autswing/bench.py` | the `blocks` and `lane` command benches of `signoff/autswing.toml` |
| measurements | `autswing/measure.py` | bit compare, eye, far-end levels, energy, delay steps |

## Results

Every figure below is from the schematic (transistor netlists from xschem, estimated wire loads,
no layout), printed by the `blocks` or `lane` bench of `signoff run signoff/autswing.toml` at
the corner named. The lane compares PRBS7 bits at the deserialiser's outputs after a 20 ns
preamble, with both slicer trims at mid-code and the delay code found from a short run of the
clock and data paths at the same corner; a run of 152 bits proves no low error rate. A limit
marked "plan" is a target of the architecture, not of the specification. The decision instant
of a slicer is taken as its clock pin's falling edge at half supply; the StrongARM's own
aperture delay is not included.

| figure | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | limit | bench |
|---|---|---|---|---|---|
| PRBS7 bit errors / bits compared, with the aggressor switching | 0 / 152 | 0 / 152 | 0 / 152 | 0 errors in at least 127 | lane |
| far-end swing after trim (mV) | 79.1 | 80.1 | 80.2 | 70.4 to 89.6 | blocks, lane |
| far-end common mode (mV) | 349.6 | 344.7 | 361.9 | 300 to 400 | blocks, lane |
| trim codes: termination / DAC | 4 / 14 | 7 / 14 | 2 / 16 | | blocks |
| termination after trim (ohm) | 101.5 | 102.6 | 97.3 | | blocks |
| eye at the receiver pads: height (mV) / width (UI) | 157.8 / 0.90 | 160.3 / 0.85 | 159.8 / 0.92 | 30 mV and 0.6 UI at ss | lane |
| eye at the slicer input: height (mV) / width (UI) | 410 / 0.91 | 340 / 0.87 | 484 / 0.92 | | lane |
| slicer decisions from the eye centre (UI) | 0.04 | 0.07 | 0.03 | 0.1 (project) | lane |
| delay line: largest / smallest step (ps) | 19.8 / 10.7 | 21.8 / 10.8 | 17.1 / 9.2 | 25 at ss, 0 and above | blocks |
| delay line: range, code 0 to 63 (ps) | 858 | 973 | 774 | 500 at ff | blocks |
| delay code used by the lane | 39 | 15 | 20 | | lane |
| energy per bit, data lane plus 1/8 clock lane (pJ/bit) | 2.99 | 2.64 | 3.38 | 16 at tt (stretch 10) | lane |
| of which TX / TX clock buffers / RX / clock lane over 8 | 0.99 / 0.15 / 1.51 / 0.35 | 0.93 / 0.13 / 1.27 / 0.31 | 1.10 / 0.16 / 1.72 / 0.40 | | lane |
| CM loop phase margin, DAC code 0 / 31 (degrees) | 102 / 109 | 102 / 113 | 103 / 108 | 60 (plan) | blocks |
| CM power-up from 0 V, PRBS7: settling (ns) / error (mV) | not run | 191 / 2.9 | 168 / -0.9 | 2000 ns, 20 mV (plan) | blocks |
| serializer: errors in 128 bits / clock to q (ps) | 0 / 300 | 0 / 388 | 0 / 242 | | blocks |
| package loss at 1 GHz, channel alone / with a pad at each end (dB) | 4.00 / 4.03 | 4.00 / 4.04 | 4.00 / 4.03 | 4.0 fitted | blocks |
| package pulse against the inverse FFT of its SDD21 (% of peak) | 0.80 | 0.80 | 0.80 | | blocks |
| clock buffer: duty (%) / power (mW) | 50.1 / 2.41 | 50.0 / 2.21 | 50.3 / 2.75 | | blocks |
| preamp gain at pad CM 300 / 400 mV | 2.62 / 2.66 | 2.27 / 2.36 | 2.84 / 2.89 | 2 (plan) | blocks |
| preamp bandwidth at pad CM 300 / 400 mV (GHz) | 2.22 / 2.20 | 1.85 / 1.80 | 2.76 / 2.73 | 1.5 at ss (plan) | blocks |
| preamp output CM at pad CM 300 / 400 mV (mV) | 449 / 445 | 428 / 424 | 473 / 469 | 420 to 600 (plan) | blocks |
| slicer, 30 mV pad step: errors / clock to q (ps) | 0 / 468 | 0 / 604 | 0 / 369 | | blocks |
| slicer, 2 mV pad step: wrong decisions of 10 | 0 | 0 | 3 | listed in pending | blocks |
| slicer trim: largest step at the pads (mV) / range (mV) | 1.71 / +47, -45 | 1.76 / +50, -49 | 1.50 / +43, -44 | 2 mV step (plan) | blocks |
| deserialiser, 60 mV slicer input: errors / least setup / least hold slack (ps) | 0 / 260 / 213 | 0 / 192 / 280 | 0 / 307 / 171 | 50 ps slack (plan) | blocks |
| deserialiser, 2 mV slicer input: errors of 136 bits / least setup / least hold slack (ps) | 0 / 214 / 214 | 0 / 115 / 279 | 61 / 249 / 169 | listed in pending | blocks |

Rows of the specification that are not met or not built yet are listed, each with its reason,
in `signoff/pending`, which `signoff run` prints.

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

## Sign-off

The project needs the `signoff` command (installed on the design machines); it runs the benches
at the typical, slow and fast corners and holds every figure to the locked limits in
`signoff/autswing.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. The
lane today ends `SIGNOFF OPEN`: everything that fails is on the pending list.

## Set-up

The design machines carry ngspice, xschem, the sky130A kit under `$PDK_ROOT`, Python 3 with
numpy and `signoff`. `.ci/run` installs the rest and runs the test command.

```
make lane CORNER=tt_25C_1v80    # the transistor lane at the typical corner (about 15 CPU minutes)
make test                       # unit tests, then signoff run on the whole configuration
```

`make blocks CORNER=...` runs the trims and block benches at one corner, and
`python3 -m autswing.deck bench/NAME.sp --corner NAME` runs one block bench while designing.

## Documents

- `doc/design_note.rst`: each change from the 0.18 um original and why.
- `doc/design_review.rst`: the review's findings and the bench that covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/channel_loss.png`, `doc/eye_pads_tt.png`: package loss and the eye at the receiver pads.
