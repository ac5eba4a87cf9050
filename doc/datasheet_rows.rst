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
     - 24.57
     - 23.89
     - 25.06
     - 24.98
     - 3.891 dB
     - core and bank extracted, the rest schematic
   * - code_loss
     - ≤ 1 dB
     - 0.107
     - 0.361
     - 0.062
     - 0.168
     - 0.639 dB
     - core and bank extracted, the rest schematic
   * - power
     - ≤ 16 mW
     - 10.47
     -
     -
     -
     - 5.526 mW
     - core and bank extracted, the rest schematic
   * - noise_figure
     - ≤ 4 dB
     - 1.129
     - 1.38
     - 0.8642
     - 0.8579
     - 2.62 dB
     - core and bank extracted, the rest schematic
   * - noise_figure_typical
     - ≤ 3 dB
     - 1.129
     -
     -
     -
     - 1.871 dB
     - core and bank extracted, the rest schematic
   * - input_match
     - ≤ -7 dB
     - -13.67
     - -13.5
     - -13.88
     - -14.23
     - 6.498 dB
     - core and bank extracted, the rest schematic
   * - stability
     - ≥ 1
     - 1.003
     - 1.003
     - 1.002
     - 1.004
     - 0.002365
     - core and bank extracted, the rest schematic
   * - tuning_range
     - ≥ 8 %
     - 8.399
     - 8.568
     - 8.582
     - 8.194
     - 0.194 %
     - core and bank extracted, the rest schematic
   * - tuning_step
     - ≤ 1.5 %
     - 1.371
     - 1.395
     - 1.396
     - 1.34
     - 0.104 %
     - core and bank extracted, the rest schematic
   * - iip3
     - ≥ -12 dBm
     - 0.3274
     -
     -
     -
     - 12.33 dBm
     - core and bank extracted, the rest schematic
   * - supply_rejection
     - ≥ 30 dB
     - 55.44
     -
     -
     -
     - 25.44 dB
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
     - 0.048
     - 0.052
     - 0.051
     - 0.037
     - 0.948 dB
     - model
   * - calibration_residual
     - ≤ 1 dB
     - 0.474
     - 0.561
     - 0.464
     - 0.482
     - 0.439 dB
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
     - 0.048
     - 0.052
     - 0.051
     - 0.037
     - 0.148 dB
     - model
   * - common_mode_stability_ground
     - ≥ 1
     - 1.003
     - 1.002
     - 1.002
     - 1.004
     - 0.0021
     - core and bank extracted, the rest schematic
   * - stability_ground
     - ≥ 1
     - 1.003
     - 1.003
     - 1.002
     - 1.004
     - 0.0024
     - core and bank extracted, the rest schematic
   * - mode_step_01
     - ≤ 0.5 dB
     - -0.0007253
     - 0.03907
     - 0.04698
     - -0.01503
     - 0.453 dB
     - core and bank extracted, the rest schematic
   * - mode_step_10
     - ≤ 0.5 dB
     - 0.0052
     - 0.0699
     - 0.049
     - -0.0281
     - 0.4301 dB
     - core and bank extracted, the rest schematic
   * - mode_step_11
     - ≤ 0.5 dB
     - -0.0032
     - 0.0716
     - -0.0279
     - -0.0642
     - 0.4284 dB
     - core and bank extracted, the rest schematic
   * - mode_input_match
     - ≤ -7 dB
     - -13.52
     - -12.97
     - -13.58
     - -14.19
     - 5.974 dB
     - core and bank extracted, the rest schematic
   * - mode_noise_figure
     - ≤ 6 dB
     - 5.093
     - 5.855
     - 4.238
     - 4.173
     - 0.1455 dB
     - core and bank extracted, the rest schematic
   * - mode_phase_spread
     - ≤ 10 deg
     - 5.624
     - 5.6
     - 4.385
     - 5.2
     - 4.376 deg
     - core and bank extracted, the rest schematic
   * - mode_code
     - ≤ 0.3 dB
     - 0
     - 0
     - 0
     - 0.0288
     - 0.2712 dB
     - core and bank extracted, the rest schematic
   * - mode_supply_rejection
     - ≥ 30 dB
     - 51.74
     -
     -
     -
     - 21.74 dB
     - core and bank extracted, the rest schematic
   * - mode_change_to_11
     - ≤ 50 ns
     -
     -
     - 6.25
     -
     - 43.75 ns
     - core and bank extracted, the rest schematic
   * - mode_change_to_00
     - ≤ 50 ns
     -
     -
     - 6.25
     -
     - 43.75 ns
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
