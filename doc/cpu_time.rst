CPU time of the benches
=======================

CPU time of each bench and every simulation it ran, as printed by the bench (``cpu_s``) in the clean-clone CI run of commit cf85c1b, made while the crossed-corner sweep ran beside it with three ngspice workers, so the machine was loaded past its 8 cores.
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
     - 35.9
   * - blocks
     - ss_125C_1v71
     - 1
     - 31.2
   * - blocks
     - tt_25C_1v80
     - 1
     - 29.5
   * - lane
     - ff_n40C_1v89
     - 1
     - 25.5
   * - lane
     - ss_125C_1v71
     - 1
     - 18.7
   * - lane
     - tt_25C_1v80
     - 1
     - 20.0
   * - offset
     - tt_25C_1v80
     - 30
     - 44.2

In all 205 CPU minutes. The logic bench, the logic fault's rebuild and rerun, the Verilator builds and the unit tests do not print their CPU time and are not in the table.
