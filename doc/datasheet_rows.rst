.. written by scripts/datasheet_table.py from the values.csv of each configuration's signoff run, 2026-12-24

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
     - 24.98
     - 24.01
     - 25.16
     - 25.44
     - 4.014 dB
     - core and bank extracted, the rest schematic
   * - code_loss
     - ≤ 1 dB
     - 0
     - 0.53
     - 0.15
     - 0.015
     - 0.47 dB
     - core and bank extracted, the rest schematic
   * - power
     - ≤ 16 mW
     - 10.7
     -
     -
     -
     - 5.298 mW
     - core and bank extracted, the rest schematic
   * - noise_figure
     - ≤ 4 dB
     - 1.086
     - 1.334
     - 0.843
     - 0.8238
     - 2.666 dB
     - core and bank extracted, the rest schematic
   * - noise_figure_typical
     - ≤ 3 dB
     - 1.086
     -
     -
     -
     - 1.914 dB
     - core and bank extracted, the rest schematic
   * - input_match
     - ≤ -7 dB
     - -13.25
     - -12.92
     - -13.64
     - -14.54
     - 5.922 dB
     - core and bank extracted, the rest schematic
   * - stability
     - ≥ 1
     - 1.003
     - 1.003
     - 1.002
     - 1.004
     - 0.002357
     - core and bank extracted, the rest schematic
   * - tuning_range
     - ≥ 8 %
     - 8.442
     - 8.608
     - 8.623
     - 8.24
     - 0.24 %
     - core and bank extracted, the rest schematic
   * - tuning_step
     - ≤ 1.5 %
     - 1.379
     - 1.403
     - 1.404
     - 1.348
     - 0.096 %
     - core and bank extracted, the rest schematic
   * - iip3
     - ≥ -12 dBm
     - 3.569
     -
     -
     -
     - 15.57 dBm
     - core and bank extracted, the rest schematic
   * - supply_rejection
     - ≥ 30 dB
     - 66.06
     -
     -
     -
     - 36.06 dB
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
     - 0.003
     - 0.003
     - 0.003
     - 0.004
     - 0.996 dB
     - model
   * - calibration_residual
     - ≤ 1 dB
     - 0.703
     - 0.675
     - 0.561
     - 0.593
     - 0.297 dB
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
     - 1.086
     - 1.334
     - 0.8433
     - 0.823
     - 2.666 dB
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
