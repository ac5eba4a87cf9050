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
     - core and bank extracted, the rest schematic
   * - calibration
     - ≤ 64 cycles
     - 52
     - 52
     - 52
     - 52
     - 12 cycles
     - core and bank extracted, the rest schematic
   * - gain
     - ≥ 20 dB
     - 24.75
     - 24.39
     - 25.1
     - 25.16
     - 4.394 dB
     - core and bank extracted, the rest schematic
   * - code_loss
     - ≤ 1 dB
     - 0.171
     - 0.084
     - 0.142
     - 0.24
     - 0.76 dB
     - core and bank extracted, the rest schematic
   * - power
     - ≤ 16 mW
     - 10.7
     -
     -
     -
     - 5.297 mW
     - core and bank extracted, the rest schematic
   * - noise_figure
     - ≤ 4 dB
     - 1.09
     - 1.34
     - 0.8471
     - 0.8275
     - 2.66 dB
     - core and bank extracted, the rest schematic
   * - noise_figure_typical
     - ≤ 3 dB
     - 1.09
     -
     -
     -
     - 1.91 dB
     - core and bank extracted, the rest schematic
   * - input_match
     - ≤ -7 dB
     - -12.98
     - -12.64
     - -13.24
     - -14.23
     - 5.64 dB
     - core and bank extracted, the rest schematic
   * - stability
     - ≥ 1
     - 1.003
     - 1.003
     - 1.002
     - 1.004
     - 0.002354
     - core and bank extracted, the rest schematic
   * - tuning_range
     - ≥ 8 %
     - 8.439
     - 8.606
     - 8.62
     - 8.236
     - 0.236 %
     - core and bank extracted, the rest schematic
   * - tuning_step
     - ≤ 1.5 %
     - 1.379
     - 1.402
     - 1.403
     - 1.348
     - 0.097 %
     - core and bank extracted, the rest schematic
   * - iip3
     - ≥ -12 dBm
     - 3.641
     -
     -
     -
     - 15.64 dBm
     - core and bank extracted, the rest schematic
   * - supply_rejection
     - ≥ 30 dB
     - 64.65
     -
     -
     -
     - 34.65 dB
     - core and bank extracted, the rest schematic
   * - comparator_offset
     - ≤ 4 mV
     - 2.798
     -
     -
     -
     - 1.202 mV
     - core and bank extracted, the rest schematic
   * - model_agreement
     - ≤ 1 dB
     - 0.046
     - 0.055
     - 0.049
     - 0.032
     - 0.945 dB
     - model
   * - calibration_residual
     - ≤ 1 dB
     - 0.516
     - 0.543
     - 0.441
     - 0.497
     - 0.457 dB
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
     - core and bank extracted, the rest schematic
   * - model_tolerance
     - ≤ 0.2 dB
     - 0.046
     - 0.055
     - 0.049
     - 0.032
     - 0.145 dB
     - model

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
     - 1.176
     - 1.436
     - 0.916
     - 0.8959
     - 2.564 dB
     - extracted
   * - core_gain
     - ≥ 20 dB
     - 24.73
     - 24.28
     - 25.03
     - 25.27
     - 4.278 dB
     - extracted
   * - core_input_match
     - ≤ -7 dB
     - -13.8
     - -12.73
     - -13.47
     - -14.36
     - 5.73 dB
     - extracted
   * - core_stability
     - ≥ 1
     - 1.004
     - 1.003
     - 1.003
     - 1.004
     - 0.00293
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
     - 8.882
     - 9.026
     - 9.066
     - 8.728
     - 0.728 %
     - extracted
   * - bank_tuning_step
     - ≤ 1.5 %
     - 1.459
     - 1.477
     - 1.485
     - 1.44
     - 0.015 %
     - extracted
