CPU time of the benches
=======================

CPU time of each bench and every simulation it ran, as printed by the bench (``cpu_s``) in the clean-clone CI run of commit 7ba85e8 with nothing else running,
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
     - 5.0
   * - sign-off
     - blocks
     - ss_125C_1v71
     - 1
     - 3.9
   * - sign-off
     - blocks
     - tt_25C_1v80
     - 1
     - 4.2
   * - sign-off
     - clockpath
     - ff_n40C_1v89_temp_-40_vdd_1.71
     - 1
     - 3.3
   * - sign-off
     - clockpath
     - ff_n40C_1v89_temp_-40_vdd_1.89
     - 1
     - 3.3
   * - sign-off
     - clockpath
     - ff_n40C_1v89_temp_125_vdd_1.71
     - 1
     - 2.8
   * - sign-off
     - clockpath
     - ff_n40C_1v89_temp_125_vdd_1.89
     - 1
     - 3.1
   * - sign-off
     - clockpath
     - ss_125C_1v71_temp_-40_vdd_1.71
     - 1
     - 3.0
   * - sign-off
     - clockpath
     - ss_125C_1v71_temp_-40_vdd_1.89
     - 1
     - 3.0
   * - sign-off
     - clockpath
     - ss_125C_1v71_temp_125_vdd_1.71
     - 1
     - 2.6
   * - sign-off
     - clockpath
     - ss_125C_1v71_temp_125_vdd_1.89
     - 1
     - 2.5
   * - sign-off
     - clockpath
     - tt_25C_1v80
     - 1
     - 2.9
   * - sign-off
     - clockpath
     - tt_25C_1v80_temp_-40_vdd_1.71
     - 1
     - 2.9
   * - sign-off
     - clockpath
     - tt_25C_1v80_temp_-40_vdd_1.89
     - 1
     - 3.0
   * - sign-off
     - clockpath
     - tt_25C_1v80_temp_125_vdd_1.71
     - 1
     - 2.6
   * - sign-off
     - clockpath
     - tt_25C_1v80_temp_125_vdd_1.89
     - 1
     - 2.5
   * - sign-off
     - cmloop
     - ff_n40C_1v89
     - 1
     - 0.4
   * - sign-off
     - cmloop
     - ss_125C_1v71
     - 1
     - 0.3
   * - sign-off
     - cmloop
     - tt_25C_1v80
     - 1
     - 0.3
   * - sign-off
     - lane
     - ff_n40C_1v89
     - 1
     - 11.1
   * - sign-off
     - lane
     - ss_125C_1v71
     - 1
     - 8.6
   * - sign-off
     - lane
     - tt_25C_1v80
     - 1
     - 8.7
   * - sign-off
     - logic
     - tt_25C_1v80
     - 1
     - 1.8
   * - sign-off
     - margins
     - ff_n40C_1v89
     - 1
     - 6.2
   * - sign-off
     - margins
     - ss_125C_1v71
     - 1
     - 5.3
   * - sign-off
     - margins
     - tt_25C_1v80
     - 1
     - 4.7
   * - sign-off
     - offset
     - tt_25C_1v80
     - 30
     - 12.8
   * - fault cm_amplifier_inputs
     - cmloop
     - ff_n40C_1v89
     - 1
     - 0.4
   * - fault cm_amplifier_inputs
     - cmloop
     - ss_125C_1v71
     - 1
     - 0.3
   * - fault cm_amplifier_inputs
     - cmloop
     - tt_25C_1v80
     - 1
     - 0.5
   * - fault logic_wrap_rule
     - logic
     - tt_25C_1v80
     - 1
     - 2.2
   * - fault slicer_trim_reversed
     - blocks
     - ff_n40C_1v89
     - 1
     - 5.1
   * - fault slicer_trim_reversed
     - blocks
     - ss_125C_1v71
     - 1
     - 4.3
   * - fault slicer_trim_reversed
     - blocks
     - tt_25C_1v80
     - 1
     - 4.5

In all 128 CPU minutes: sign-off 111, fault cm_amplifier_inputs 1, fault logic_wrap_rule 2, fault slicer_trim_reversed 14. The builds (netlists, layouts, Verilator) and the unit tests do not print their CPU time and are not in the table.

The 15 costliest deck runs, each summed over corners and samples (ngspice's own CPU time):

.. list-table::
   :header-rows: 1

   * - Run
     - Bench
     - Deck run
     - CPU minutes
   * - sign-off
     - clockpath
     - clock_path
     - 35.2
   * - sign-off
     - lane
     - lane
     - 15.1
   * - sign-off
     - offset
     - frontend
     - 10.9
   * - fault slicer_trim_reversed
     - blocks
     - delay
     - 3.8
   * - sign-off
     - blocks
     - delay
     - 3.7
   * - sign-off
     - lane
     - delay
     - 3.7
   * - fault slicer_trim_reversed
     - blocks
     - params_pulse
     - 3.2
   * - sign-off
     - lane
     - params_pulse
     - 3.2
   * - sign-off
     - margins
     - deser2
     - 3.2
   * - sign-off
     - margins
     - deser60
     - 3.1
   * - sign-off
     - blocks
     - params_pulse
     - 3.1
   * - fault slicer_trim_reversed
     - blocks
     - params_clock
     - 2.4
   * - sign-off
     - lane
     - params_clock
     - 2.0
   * - sign-off
     - blocks
     - params_clock
     - 1.9
   * - sign-off
     - margins
     - powerup_data
     - 1.8
