CPU time of the benches
=======================

CPU time of each bench and every simulation it ran, as printed by the bench (``cpu_s``) in the clean-clone CI run of commit 8baa380, on 8 cores with nothing else running.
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
     - 52.5
   * - blocks
     - ss_125C_1v71
     - 1
     - 46.0
   * - blocks
     - tt_25C_1v80
     - 1
     - 42.6
   * - lane
     - ff_n40C_1v89
     - 1
     - 37.3
   * - lane
     - ss_125C_1v71
     - 1
     - 28.5
   * - lane
     - tt_25C_1v80
     - 1
     - 31.2
   * - offset
     - tt_25C_1v80
     - 30
     - 72.1

In all 310 CPU minutes. The logic bench, the logic fault's rebuild and rerun, the Verilator builds and the unit tests do not print their CPU time and are not in the table.

The 15 costliest deck runs, each summed over corners and samples (ngspice's own CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - CPU minutes
   * - offset
     - frontend
     - 64.6
   * - lane
     - lane
     - 54.0
   * - blocks
     - slicer_trim
     - 26.8
   * - blocks
     - deser2
     - 17.8
   * - blocks
     - deser60
     - 17.6
   * - lane
     - delay
     - 10.0
   * - blocks
     - delay
     - 9.9
   * - lane
     - params_hysteresis
     - 9.3
   * - blocks
     - params_hysteresis
     - 9.2
   * - blocks
     - powerup_data
     - 8.3
   * - blocks
     - params_pulse
     - 8.2
   * - lane
     - params_pulse
     - 8.2
   * - blocks
     - clk_buffer
     - 5.9
   * - blocks
     - frontend400
     - 5.7
   * - offset
     - clock
     - 5.6
