.. written by scripts/datasheet_table.py from the values.csv of each configuration's signoff run, 2026-12-25

``signoff/holdtune.toml``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Margin
     - Source
   * - calibration_typical
     - ≤ 64 cycles
     - 52
     -
     -
     -
     - 12 cycles
     - every block extracted
   * - calibration
     - ≤ 64 cycles
     - 52
     - 52
     - 52
     - 52
     - 12 cycles
     - every block extracted
   * - gain
     - ≥ 20 dB
     - 24.21
     - 23.93
     - 25.08
     - 25
     - 3.928 dB
     - every block extracted
   * - code_loss
     - ≤ 1 dB
     - 0.464
     - 0.332
     - 0.038
     - 0.152
     - 0.536 dB
     - every block extracted
   * - power
     - ≤ 16 mW
     - 10.48
     -
     -
     -
     - 5.523 mW
     - every block extracted
   * - noise_figure
     - ≤ 4 dB
     - 1.129
     - 1.378
     - 0.8643
     - 0.8579
     - 2.622 dB
     - every block extracted
   * - noise_figure_typical
     - ≤ 3 dB
     - 1.129
     -
     -
     -
     - 1.871 dB
     - every block extracted
   * - input_match
     - ≤ -7 dB
     - -13.7
     - -12.82
     - -13.88
     - -14.25
     - 5.817 dB
     - every block extracted
   * - stability
     - ≥ 1
     - 1.003
     - 1.002
     - 1.002
     - 1.004
     - 0.002159
     - every block extracted
   * - tuning_range
     - ≥ 8 %
     - 8.386
     - 8.554
     - 8.569
     - 8.182
     - 0.182 %
     - every block extracted
   * - tuning_step
     - ≤ 1.5 %
     - 1.368
     - 1.393
     - 1.394
     - 1.338
     - 0.106 %
     - every block extracted
   * - iip3
     - ≥ -12 dBm
     - 0.5168
     -
     -
     -
     - 12.52 dBm
     - every block extracted
   * - supply_rejection
     - ≥ 30 dB
     - 57.19
     -
     -
     -
     - 27.19 dB
     - every block extracted
   * - comparator_offset
     - ≤ 4 mV
     - 2.383
     -
     -
     -
     - 1.617 mV
     - the project's own extraction
   * - model_agreement
     - ≤ 1 dB
     - 0.047
     - 0.052
     - 0.051
     - 0.037
     - 0.948 dB
     - model
   * - calibration_residual
     - ≤ 1 dB
     - 0.57
     - 0.639
     - 0.51
     - 0.488
     - 0.361 dB
     - model
   * - logic_bench
     - ≤ 0
     - 0
     -
     -
     -
     - 0
     - RTL
   * - logic_reset
     - ≤ 0
     - 0
     -
     -
     -
     - 0
     - RTL
   * - flow_routing
     - ≤ 0
     - 0
     -
     -
     -
     - 0
     - routed layout
   * - flow_slack_slow
     - ≥ 0 ns
     - 0.3361
     -
     -
     -
     - 0.3361 ns
     - routed layout
   * - flow_slack_fast
     - ≥ 0 ns
     - 0.1326
     -
     -
     -
     - 0.1326 ns
     - routed layout
   * - noise_figure_reference
     - ≤ 0.05 dB
     - 1.345e-06
     - 8.907e-06
     - 2.762e-06
     - 2.762e-06
     - 0.04999 dB
     - every block extracted
   * - model_tolerance
     - ≤ 0.2 dB
     - 0.047
     - 0.052
     - 0.051
     - 0.037
     - 0.148 dB
     - model
   * - common_mode_stability_ground
     - ≥ 1
     - 1.004
     - 1.002
     - 1.003
     - 1.005
     - 0.0024
     - every block extracted
   * - stability_ground
     - ≥ 1
     - 1.003
     - 1.002
     - 1.002
     - 1.004
     - 0.0022
     - every block extracted
   * - mode_step_01
     - ≤ 0.5 dB
     - 0.002575
     - -0.005325
     - 0.04958
     - -0.01263
     - 0.4504 dB
     - every block extracted
   * - mode_step_10
     - ≤ 0.5 dB
     - 0.0109
     - -0.0068
     - 0.0534
     - -0.0237
     - 0.4466 dB
     - every block extracted
   * - mode_step_11
     - ≤ 0.5 dB
     - 0.0043
     - -0.0271
     - -0.0228
     - -0.0583
     - 0.4957 dB
     - every block extracted
   * - mode_input_match
     - ≤ -7 dB
     - -13.49
     - -12.82
     - -13.55
     - -14.16
     - 5.817 dB
     - every block extracted
   * - mode_noise_figure
     - ≤ 6 dB
     - 5.094
     - 5.843
     - 4.239
     - 4.174
     - 0.1567 dB
     - every block extracted
   * - mode_phase_spread
     - ≤ 10 deg
     - 5.611
     - 5.774
     - 4.372
     - 5.195
     - 4.226 deg
     - every block extracted
   * - mode_code
     - ≤ 0.3 dB
     - 0
     - 0.087
     - 0
     - 0.0145
     - 0.213 dB
     - every block extracted
   * - mode_supply_rejection
     - ≥ 30 dB
     - 49.49
     -
     -
     -
     - 19.49 dB
     - every block extracted
   * - mode_change_to_11
     - ≤ 50 ns
     -
     -
     - 6.25
     -
     - 43.75 ns
     - every block extracted
   * - mode_change_to_00
     - ≤ 50 ns
     -
     -
     - 6.25
     -
     - 43.75 ns
     - every block extracted

``signoff/lna_core.toml``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Margin
     - Source
   * - core_noise_figure
     - ≤ 4 dB
     - 1.23
     - 1.497
     - 0.9484
     - 0.941
     - 2.503 dB
     - extracted
   * - core_gain
     - ≥ 20 dB
     - 24.51
     - 24.11
     - 24.97
     - 25.02
     - 4.108 dB
     - extracted
   * - core_input_match
     - ≤ -7 dB
     - -13.62
     - -13.51
     - -14.11
     - -14.84
     - 6.511 dB
     - extracted
   * - core_stability
     - ≥ 1
     - 1.004
     - 1.004
     - 1.003
     - 1.004
     - 0.003062
     - extracted
   * - core_mode_step_11
     - ≤ 0.5 dB
     - -0.1657
     - -0.08235
     - -0.1813
     - -0.1265
     - 0.5823 dB
     - extracted
   * - core_mode_input_match
     - ≤ -7 dB
     - -14.31
     - -13.77
     - -14.42
     - -15.05
     - 6.77 dB
     - extracted

``signoff/cap_bank.toml``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Margin
     - Source
   * - bank_tuning_range
     - ≥ 8 %
     - 8.89
     - 9.032
     - 9.071
     - 8.736
     - 0.736 %
     - extracted
   * - bank_tuning_step
     - ≤ 1.5 %
     - 1.461
     - 1.478
     - 1.486
     - 1.441
     - 0.014 %
     - extracted

``signoff/comparator.toml``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Margin
     - Source
   * - comparator_offset_drawn
     - ≤ 4 mV
     - 2.07
     -
     -
     -
     - 1.93 mV
     - extracted

``signoff/detector.toml``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Margin
     - Source
   * - lose_bias
     - ≤ 3.0 mV
     - 2.754
     - 2.582
     - 2.584
     - 2.936
     - 0.06374 mV
     - extracted

``signoff/bias.toml``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Margin
     - Source
   * - input_current
     - ≤ 6.4 mA
     - 4.224
     - 4.042
     - 3.874
     - 4.389
     - 2.011 mA
     - extracted
