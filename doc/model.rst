Real-number lane model
======================

The model is one lane of the link in SystemVerilog (``model/lane_model.sv``), built by Verilator
together with the logic, so that the real ``rtl/`` closes its calibration and deskew loops around
eight model lanes. Every parameter comes from short transistor runs at the same corner
(``autswing/model_params.py``), which the blocks and lane benches write into their own run
folder before the model reads it. Without a parameter folder the model takes the nominal values
written beside its equations in ``model/lane_pkg.sv``, and the logic bench uses those.

Equations
---------

The model is bit-synchronous. Each bit k leaves the serializer on a ck1g edge t_k and adds its
pulse response to the slicer input:

    v(t) = v_sat tanh( ( sum_k b(k) p(t - t_k - s_k) + x(t) + n ) / v_sat )

- b(k) is +1 for a one, -1 for a zero and 0 while the transmitter idles, with the bridge's
  measured idle residual in its place.
- p is the pulse response from the ck1g edge at the TX to the slicer input, through the
  serializer, splitter, bridge, pads, channel, termination and preamp.
- s_k shifts each edge: ``rise_fall_ps`` between rising and falling edges, ``odd_launch_ps`` for
  bits launched on the ck1g falling edge, and ``quick_edge_ps`` for an edge one UI after the
  previous one. A pulse-response sum alone gave an eye 0.07 UI wider than the transistors'.
- x is the crosstalk of a PRBS15 aggressor, launched ``aggressor_phase_ps`` after the victim's
  edges, and n is Gaussian noise of the preamp's integrated ``.noise``.

Each slicer decides at

    t_s = t_clock + clock_even_ps (or clock_odd_ps) + d(code) + skew + aperture_ps + j

and gives 1 when v(t_s) exceeds v_os = v_os0 - trim_step_mv (trim - 32), with the threshold
moved by half the hysteresis towards its previous decision. j is Gaussian jitter of the clock
path, d(code) the delay line's table, and v_os0 and the skew are the lane's own. Lane 0 has no
offset or skew. Lanes 1 to 7 draw offsets of a nominal 10 mV sigma at the pads
(``OFFSET_SIGMA_PADS_MV`` in ``model/lane_pkg.sv``), multiplied by the corner's measured preamp
gain to refer them to the slicer input, and skews within +-150 ps, from a fixed-seed generator
of the model's own, so every run is the same. The value is nominal because benches share no
results; the offset bench holds the measured untrimmed sigma at the pads to at most 10 mV
(rows ``offset_even_untrimmed`` and ``offset_odd_untrimmed``). The
deserialiser divides the delayed clock by four and delivers q[2k] from the even slicer and
q[2k+1] from the odd one, q[0] first.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Name
     - Meaning
     - Measured by
   * - pulse, xtalk
     - pulse responses of the data lane and of the aggressor at the slicer input, 1 ps grid
     - ``bench/model_pulse.sp``, steps on both ck1g edges and in both directions
   * - v_idle_mv
     - slicer-input differential with the bridge idle
     - ``bench/model_pulse.sp``
   * - rise_fall_ps, odd_launch_ps, quick_edge_ps
     - edge shifts of the transmitter
     - zero crossings of the same run
   * - preamp_gain, preamp_pole_ghz, v_sat_mv, noise_mv
     - preamp gain and pole with its slicer loads, output saturation, integrated output noise
     - ``bench/model_preamp.sp`` (``.ac``, DC sweep and ``.noise``)
   * - clock_even_ps, clock_odd_ps
     - ck1g edge to each slicer's clock-pin edge at code 0, with the eight-lane load
     - ``bench/model_clock.sp``
   * - jitter_ps
     - clock preamp's output noise over the clock slope at the clock buffer input
     - ``bench/model_preamp.sp`` and ``bench/model_clock.sp``
   * - aperture_ps
     - decision instant after the clock-pin falling edge
     - ``bench/model_aperture.sp``, a small step swept across the clock edge
   * - trim_step_mv
     - trim step at the slicer input near mid-code
     - ``bench/model_trim.sp``
   * - hysteresis_mv
     - rising-ramp against falling-ramp threshold
     - ``bench/rx_slicer_hyst.sp``
   * - delay table, delay_codes_per_ui
     - delay of every code relative to code 0
     - ``bench/rx_delay.sp``

The jitter counts only the clock lane's preamp noise. The clock buffer, delay line and phase
splitter are rail to rail and their own noise is left out.

Statistical eye
---------------

``model/lane_eye.sv`` builds the eye from the same pulse and crosstalk responses. At each
sampling phase on a 1 ps grid it takes bits -3 to +1 pattern by pattern on both launch parities,
convolves the remaining cursors and the aggressor's as independent equiprobable bits on a voltage
grid, applies the Gaussian noise, and averages over Gaussian jitter. The width at 1e-12
(``blocks.eye_width_1e12_ui``) is an estimate under that noise and jitter, which the bench
prints beside it, and not a simulated error count. The same program writes the noiseless
slicer-input waveform for a given bit sequence, which the lane bench measures with the same eye
code and window as the transistor waveform.

Training
--------

``build/logic/Vtb_autswing +case=train`` runs the real logic with eight model lanes from reset:
offset calibration on the idle line, the delay-code scan on PRBS7, word alignment on the framing
word and the marker, and data. ``training_cycles`` is the core cycle at which all eight lanes
hold their trained codes with no flag raised, and the run's whole length (20,480 cycles) when
any lane flags or times out. Lane 0's codes, read back through the register interface, are the
codes of the transistor lane.
