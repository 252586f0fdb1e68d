Crossed corners
===============

The blocks bench (trims, model parameters, every block deck and the training run, on
schematic netlists) was run once at each crossing below by ``make sweeps``, which writes
this file with ``autswing/sweeps.py``. Where the bench failed, its trims and block decks
were run again one by one as design runs with sign-off's header, and the hysteresis deck
with a ramp of +-10 mV. The locked corners stay as they are, and nothing here gates CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Condition
     - Result
   * - ss_n40C_1v71
     - slow and cold at low supply
     - blocks bench failed: params_hysteresis: ngspice: error: the rising ramp did not flip q; deck by deck: deser60: ngspice: Error: measure  clocklast  when(WHEN) : out of interval; deser2: ngspice: Error: measure  clocklast  when(WHEN) : out of interval. misses: slicer_errors_small_cm300 = 3 against <= 0 (plan); slicer_errors_small_cm400 = 2 against <= 0 (plan); slicer_hysteresis_mv = 12.1 against <= 1.0 (project row); trim_lsb_mv_max = 2.504 against <= 2.0 (plan); deser_errors_60mv not printed; deser_errors_2mv not printed; deser_setup_slack_60mv_ps not printed; deser_hold_slack_60mv_ps not printed
   * - ff_125C_1v71
     - fast and hot at low supply
     - misses: preamp_gain_cm300 = 1.511 against >= 2 (plan); preamp_gain_cm400 = 1.809 against >= 2 (plan); trim_lsb_mv_max = 2.504 against <= 2.0 (plan)
   * - ss_125C_1v71_rclow
     - slow transistors with low resistors and capacitors
     - misses: slicer_errors_small_cm300 = 2 against <= 0 (plan); slicer_errors_small_cm400 = 2 against <= 0 (plan)
   * - ff_n40C_1v89_rchigh
     - fast transistors with high resistors and capacitors
     - every one of the 23 figures within its bound

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v71
     - ff_125C_1v71
     - ss_125C_1v71_rclow
     - ff_n40C_1v89_rchigh
   * - swing_mv
     - 79.63
     - 80.2
     - 79.22
     - 79.26
   * - common_mode_mv
     - 314.5
     - 354.7
     - 344.5
     - 362
   * - delay_step_min_ps
     - 6.7
     - 9.2
     - 10.8
     - 9.16
   * - delay_step_max_ps
     - 20.7
     - 22.8
     - 21.8
     - 17.12
   * - delay_range_ps
     - 857.4
     - 874
     - 973
     - 773.8
   * - cm_phase_margin_code0_deg
     - 101.7
     - 103.5
     - 103.1
     - 101.7
   * - cm_phase_margin_code31_deg
     - 113.2
     - 112.4
     - 113.7
     - 106.8
   * - serializer_errors
     - 0
     - 0
     - 0
     - 0
   * - preamp_gain_cm300
     - 3.263
     - 1.511
     - 2.054
     - 3.139
   * - preamp_gain_cm400
     - 3.271
     - 1.809
     - 2.122
     - 3.194
   * - preamp_bw_ghz_cm300
     - 1.652
     - 3.563
     - 2.236
     - 1.744
   * - preamp_bw_ghz_cm400
     - 1.654
     - 2.621
     - 2.181
     - 1.726
   * - slicer_errors_cm300
     - 0
     - 0
     - 0
     - 0
   * - slicer_errors_cm400
     - 0
     - 0
     - 0
     - 0
   * - slicer_errors_small_cm300
     - 3
     - 0
     - 2
     - 0
   * - slicer_errors_small_cm400
     - 2
     - 0
     - 2
     - 0
   * - slicer_hysteresis_mv
     - 12.1
     - 1
     - 0.7
     - 0.4
   * - trim_lsb_mv_max
     - 2.504
     - 2.504
     - 1.964
     - 1.499
   * - deser_errors_60mv
     - not printed
     - 0
     - 0
     - 0
   * - deser_errors_2mv
     - not printed
     - 0
     - 0
     - 0
   * - deser_setup_slack_60mv_ps
     - not printed
     - 283.8
     - 195.9
     - 315.6
   * - deser_hold_slack_60mv_ps
     - not printed
     - 197.4
     - 277.6
     - 165.7
   * - cm_settle_data_ns
     - 595.8
     - 603.2
     - 180.9
     - 173.8
