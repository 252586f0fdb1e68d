CPU time of the benches
=======================

CPU time of each bench and every simulation it ran, as printed by the bench (``cpu_s``) in the clean-clone CI run of commit 2dbbe9e with nothing else running,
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
     - 9.8
   * - sign-off
     - blocks
     - ss_125C_1v71
     - 1
     - 7.7
   * - sign-off
     - blocks
     - tt_25C_1v80
     - 1
     - 8.5
   * - sign-off
     - cmloop
     - ff_n40C_1v89
     - 1
     - 1.4
   * - sign-off
     - cmloop
     - ss_125C_1v71
     - 1
     - 0.9
   * - sign-off
     - cmloop
     - tt_25C_1v80
     - 1
     - 0.9
   * - sign-off
     - lane
     - ff_n40C_1v89
     - 1
     - 18.9
   * - sign-off
     - lane
     - ss_125C_1v71
     - 1
     - 15.2
   * - sign-off
     - lane
     - tt_25C_1v80
     - 1
     - 15.6
   * - sign-off
     - logic
     - tt_25C_1v80
     - 1
     - 4.8
   * - sign-off
     - margins
     - ff_n40C_1v89
     - 1
     - 15.8
   * - sign-off
     - margins
     - ss_125C_1v71
     - 1
     - 13.0
   * - sign-off
     - margins
     - tt_25C_1v80
     - 1
     - 12.1
   * - sign-off
     - offset
     - tt_25C_1v80
     - 30
     - 36.8
   * - fault cm_amplifier_inputs
     - cmloop
     - ff_n40C_1v89
     - 1
     - 0.8
   * - fault cm_amplifier_inputs
     - cmloop
     - ss_125C_1v71
     - 1
     - 0.7
   * - fault cm_amplifier_inputs
     - cmloop
     - tt_25C_1v80
     - 1
     - 1.0
   * - fault logic_wrap_rule
     - logic
     - tt_25C_1v80
     - 1
     - 3.4
   * - fault slicer_trim_reversed
     - blocks
     - ff_n40C_1v89
     - 1
     - 6.2
   * - fault slicer_trim_reversed
     - blocks
     - ss_125C_1v71
     - 1
     - 6.4
   * - fault slicer_trim_reversed
     - blocks
     - tt_25C_1v80
     - 1
     - 6.4

In all 186 CPU minutes: sign-off 161, fault cm_amplifier_inputs 3, fault logic_wrap_rule 3, fault slicer_trim_reversed 19. The builds (netlists, layouts, Verilator) and the unit tests do not print their CPU time and are not in the table.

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
     - 32.9
   * - sign-off
     - lane
     - lane
     - 25.4
   * - sign-off
     - margins
     - deser60
     - 7.5
   * - sign-off
     - margins
     - deser2
     - 7.4
   * - sign-off
     - blocks
     - delay
     - 5.8
   * - sign-off
     - lane
     - delay
     - 5.8
   * - sign-off
     - margins
     - powerup_data
     - 5.6
   * - fault slicer_trim_reversed
     - blocks
     - delay
     - 4.7
   * - sign-off
     - blocks
     - params_pulse
     - 4.7
   * - sign-off
     - lane
     - params_pulse
     - 4.3
   * - fault slicer_trim_reversed
     - blocks
     - params_pulse
     - 4.2
   * - sign-off
     - margins
     - slicer_trim
     - 4.1
   * - sign-off
     - blocks
     - params_clock
     - 3.9
   * - sign-off
     - lane
     - params_clock
     - 3.8
   * - sign-off
     - lane
     - params_hysteresis
     - 3.7
