Design note: from the 0.18 um original to SKY130
===============================================

The transmitter is the full-bridge current switch with a resistive-divider common-mode loop of
Yan and Szymanski, "Low Power High Speed I/O Interfaces in 0.18um CMOS" (sections 2.1 and 2.2).
We keep its technique: a PMOS source and an NMOS sink feed a bridge of four switches, the line
current sets the swing across the far-end termination, and a 10 k divider between the two
bridge outputs senses the common mode, which an amplifier holds at a reference. This note lists
what changed in the move to SKY130 and to a die-to-die lane, and why.

Swing and current
-----------------

- The far-end swing stays at 80 mV (0.8 mA into 100 ohm), the original's low-swing point.
- The current is no longer fixed. A 5-bit DAC (``tx_dac``) sets it from the bench reference
  (20 uA into iref, constant over temperature and supply), 0.48 mA plus 20 uA a code, and each
  corner is trimmed in two steps: the termination code nearest 100 ohm, then the DAC code nearest
  80 mV at the far-end pads. The swing row is met with codes found at the temperature and supply
  where the part runs; codes found once at 25 C, 1.80 V and held give 90.0 mV on a typical part
  at 125 C, 1.89 V, above the specification's 89.6 mV (README, Bias and trim). The package line has
  about 38 ohm of resistance a conductor, which a current-mode driver does not see in the
  far-end swing, but res_high_po spreads by about 20% over the corners, so the termination must
  be trimmed first.

Common mode and supply
----------------------

- The common mode stays at 350 mV. Its reference (``tx_vref``) is a kit poly divider on vdd
  with a ratio of 0.194, so it follows the supply (332 to 367 mV over 1.71 to 1.89 V) and not
  the resistor corner.
- The supply stays at 1.8 V, now with 5% tolerance and -40 to 125 C. At the slow corner the low
  near-end pad sits near 260 mV, so the NMOS sink (M4) runs at a small overdrive and a large
  width, and its bias replica holds its own drain near 0.2 V to copy M4's operating point.

Split source of the bridge
--------------------------

In the original the whole PMOS source M1 sits under the CM amplifier. Behind a 15 mm package the
CM node carries about 3.6 pF (line even mode and pads) with no DC path, and a full-size M1 gate
behind a low-power amplifier adds a second pole within a decade of it. We split M1:

- M1a, a PMOS copy of the DAC current (about 86%), from the DAC's PMOS bias;
- M1b, a loop leg of the remaining share, moved by a low-gain wide-band amplifier with diode
  loads.

The CM node is then the loop's only slow pole. The loop bench (``bench/tx_bridge_loop.sp``,
schematic, with the channel, pads and far-end MIM) gives about 100 degrees of phase margin near
12 MHz at tt for DAC codes 0 and 31. Because M1a carries a fixed share, the node can charge at
no more than a fraction of the bridge current at power-up, and M1a takes its bias from the M4
bias so that the source can never turn on before the sink.

All four switches are NMOS. One complementary pair from ``tx_splitter`` drives them, with the
crossing set high so that the bridge is never left without a path, and the splitter's idle
input turns all four on for zero differential output.

Clock lane
----------

The clock lane carries the forwarded 1 GHz clock through the same bridge, pads and front end as
a data lane. One splitter, whose arms differ (an inverter in one, a pass gate in the other),
together with the skew of tx_clkbuf sent the clock 310 ps high of each 1,000 ps at ss, -40 C,
1.71 V. The clock lane therefore drives each pair of bridge switches from the outp arm of its own
``tx_splitter``, each fed from its own TX clock phase (ck1g and ck1gb). The two bridge inputs are
mirror images, and the clock leaves the pads at the phases' duty at every corner. The data lane
keeps its single splitter.

Receiver
--------

The original receiver is a continuous-time chain (rail-to-rail preamplifier, OTA, inverter
buffer with feedback resistors) to a single-ended output. A forwarded-clock lane that trains its
own skew and offset needs a sampler with a trim, so the receiver is now:

- a res_high_po termination with a 3-bit trim and its centre tap on a kit MIM capacitor;
- a PMOS-input preamplifier for the 260 to 450 mV pad common mode, whose output common mode
  sits near 0.45 V by a replica loop;
- two PMOS-input StrongARM slicers with SR latches, one on each edge of the delayed half-rate
  clock, each with a 6-bit offset trim (R-2R ladders into a small trim pair);
- a 1:8 deserialiser in which every 1:2 stage is clocked on the phase opposite its launch.
- a 6-bit switched-load delay line of 24 current-starved stages (PMOS gate loads, top bits
  thermometer-coded) for each lane's copy of the clock, whose nodes finish their swing within a
  350 ps half period, so that a clock 15% off its duty still passes (README, Forwarded clock
  through the delay line).

The slicers are PMOS-input because the preamplifier's output common mode must stay low enough
for its PMOS pair at the slow corner, which leaves no window for an NMOS StrongARM over the
resistor spread.

Rate and channel
----------------

The original ran 4 Gb/s over board traces in simulation. Here each lane runs 2 Gb/s NRZ with a
forwarded 1 GHz clock over 15 mm of organic package modelled as a coupled RLGC ladder with
4.0 dB of differential loss at 1 GHz. There is no equaliser; the per-lane delay line and the
slicer trims recover skew and offset.
