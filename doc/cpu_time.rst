CPU time of the benches
=======================

CPU time of each bench and every simulation it ran, as printed by the bench (``cpu_s``) in the clean-clone CI run of commit fc82845 with nothing else running,
on AMD EPYC, 8 cores. The table is written by ``python3 -m autswing.cputime`` from that run's folders;
a fault's rows are the reruns of its row's bench in the planted copy.

.. list-table::
   :header-rows: 1

   * - Run
     - Bench
     - Corner
     - Runs
     - CPU minutes
   * - sign-off
     - blocks
     - ff_n40C_1v89
     - 1
     - 11.4
   * - sign-off
     - blocks
     - ss_125C_1v71
     - 1
     - 9.6
   * - sign-off
     - blocks
     - tt_25C_1v80
     - 1
     - 10.0
   * - sign-off
     - cmloop
     - ff_n40C_1v89
     - 1
     - 1.2
   * - sign-off
     - cmloop
     - ss_125C_1v71
     - 1
     - 0.8
   * - sign-off
     - cmloop
     - tt_25C_1v80
     - 1
     - 0.9
   * - sign-off
     - lane
     - ff_n40C_1v89
     - 1
     - 22.0
   * - sign-off
     - lane
     - ss_125C_1v71
     - 1
     - 17.3
   * - sign-off
     - lane
     - tt_25C_1v80
     - 1
     - 18.9
   * - sign-off
     - logic
     - tt_25C_1v80
     - 1
     - 4.2
   * - sign-off
     - margins
     - ff_n40C_1v89
     - 1
     - 15.1
   * - sign-off
     - margins
     - ss_125C_1v71
     - 1
     - 12.8
   * - sign-off
     - margins
     - tt_25C_1v80
     - 1
     - 10.8
   * - sign-off
     - offset
     - tt_25C_1v80
     - 30
     - 42.1
   * - fault cm_amplifier_inputs
     - cmloop
     - ff_n40C_1v89
     - 1
     - 0.9
   * - fault cm_amplifier_inputs
     - cmloop
     - ss_125C_1v71
     - 1
     - 0.6
   * - fault cm_amplifier_inputs
     - cmloop
     - tt_25C_1v80
     - 1
     - 0.9
   * - fault logic_wrap_rule
     - logic
     - tt_25C_1v80
     - 1
     - 3.3
   * - fault slicer_trim_reversed
     - blocks
     - ff_n40C_1v89
     - 1
     - 6.9
   * - fault slicer_trim_reversed
     - blocks
     - ss_125C_1v71
     - 1
     - 7.2
   * - fault slicer_trim_reversed
     - blocks
     - tt_25C_1v80
     - 1
     - 7.0

In all 204 CPU minutes: sign-off 177, fault cm_amplifier_inputs 2, fault logic_wrap_rule 3, fault slicer_trim_reversed 21. The builds (netlists, layouts, Verilator) and the unit tests do not print their CPU time and are not in the table.

The 15 costliest deck runs, each summed over corners and samples (ngspice's own CPU time):

.. list-table::
   :header-rows: 1

   * - Run
     - Bench
     - Deck run
     - CPU minutes
   * - sign-off
     - offset
     - frontend
     - 37.3
   * - sign-off
     - lane
     - lane
     - 27.1
   * - sign-off
     - lane
     - delay
     - 7.9
   * - sign-off
     - blocks
     - delay
     - 7.8
   * - sign-off
     - margins
     - deser60
     - 7.3
   * - sign-off
     - margins
     - deser2
     - 7.3
   * - sign-off
     - lane
     - params_pulse
     - 5.4
   * - sign-off
     - blocks
     - params_pulse
     - 5.4
   * - sign-off
     - margins
     - powerup_data
     - 5.4
   * - fault slicer_trim_reversed
     - blocks
     - delay
     - 4.8
   * - sign-off
     - blocks
     - params_hysteresis
     - 4.8
   * - sign-off
     - lane
     - params_hysteresis
     - 4.8
   * - fault slicer_trim_reversed
     - blocks
     - params_pulse
     - 4.3
   * - sign-off
     - blocks
     - params_clock
     - 4.3
   * - sign-off
     - lane
     - params_clock
     - 4.2
