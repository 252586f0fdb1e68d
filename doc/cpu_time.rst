CPU time of the benches
=======================

CPU time of each bench and every simulation it ran, as printed by the bench (``cpu_s``) in the clean-clone CI run of commit 5a8780d, in whose first quarter up to three further ngspice processes of slicer design runs shared the machine.
The table is written by ``python3 -m autswing.cputime`` from that run's folders.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - CPU minutes
   * - blocks
     - ff_n40C_1v89
     - 1
     - 44.0
   * - blocks
     - ss_125C_1v71
     - 1
     - 39.5
   * - blocks
     - tt_25C_1v80
     - 1
     - 36.4
   * - lane
     - ff_n40C_1v89
     - 1
     - 32.8
   * - lane
     - ss_125C_1v71
     - 1
     - 24.9
   * - lane
     - tt_25C_1v80
     - 1
     - 27.1
   * - offset
     - tt_25C_1v80
     - 30
     - 99.4

In all 304 CPU minutes. The logic bench, the logic fault's rebuild and rerun, the Verilator builds and the unit tests do not print their CPU time and are not in the table.

The 15 costliest deck runs, each summed over corners and samples (ngspice's own CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - CPU minutes
   * - offset
     - frontend
     - 93.1
   * - lane
     - lane
     - 44.5
   * - blocks
     - deser60
     - 17.4
   * - blocks
     - deser2
     - 16.9
   * - blocks
     - slicer_trim
     - 16.7
   * - lane
     - delay
     - 10.8
   * - blocks
     - delay
     - 10.6
   * - blocks
     - params_pulse
     - 8.0
   * - lane
     - params_pulse
     - 8.0
   * - blocks
     - powerup_data
     - 7.2
   * - lane
     - params_hysteresis
     - 7.2
   * - blocks
     - params_hysteresis
     - 7.0
   * - lane
     - params_clock
     - 4.8
   * - blocks
     - params_clock
     - 4.8
   * - offset
     - clock
     - 4.6
