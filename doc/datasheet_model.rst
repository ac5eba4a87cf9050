.. written by scripts/model_table.py from the model and cal benches of signoff run signoff/holdtune.toml, 2026-12-25

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - **Input network**
     -
     -
     -
     -
   * - Gate coil (nH, Ω)
     - 7.40 / 3.72
     - 7.40 / 3.72
     - 7.40 / 3.72
     - 7.40 / 3.72
   * - Source coil (nH, Ω)
     - 0.700 / 1.06
     - 0.700 / 1.06
     - 0.700 / 1.06
     - 0.700 / 1.06
   * - Input device g_m (mS)
     - 50.2
     - 46.3
     - 52.2
     - 55.1
   * - C_gs, C_gd of the input device (fF)
     - 223 / 188
     - 218 / 184
     - 230 / 190
     - 236 / 191
   * - Channel noise, S_id / 4kTg_m
     - 0.83
     - 0.84
     - 0.79
     - 0.82
   * - Z_in at the input node, highest-gain code (Ω)
     - 39.4 / -121.9
     - 37.5 / -121.7
     - 40.7 / -120.3
     - 40.4 / -122.6
   * - Gate voltage over the side's source voltage (dB)
     - 1.00
     - 1.23
     - 0.97
     - 0.83
   * - **Cascode**
     -
     -
     -
     -
   * - Cascode g_m (mS), middle node (fF)
     - 44.9 / 356
     - 41.1 / 366
     - 46.3 / 369
     - 49.1 / 352
   * - Effective G_m (mS)
     - 48.9
     - 46.3
     - 49.7
     - 51.5
   * - Core output, R (kΩ) and C (fF)
     - 1.59 / 240
     - 1.59 / 242
     - 2.28 / 231
     - 1.79 / 235
   * - **Tank**
     -
     -
     -
     -
   * - Tank coil (nH, Ω)
     - 1.000 / 1.508
     - 1.000 / 1.508
     - 1.000 / 1.508
     - 1.000 / 1.508
   * - Bank with its fixed capacitors, code 0 and code 15 (fF)
     - 3308 / 4777
     - 3616 / 5246
     - 3614 / 5245
     - 3001 / 4307
   * - Bank Q at code 15
     - 91
     - 66
     - 79
     - 118
   * - Mixer load (Ω, fF)
     - 2000 / 150
     - 2000 / 150
     - 2000 / 150
     - 2000 / 150
   * - Detector load, small signal (kΩ, fF)
     - 841 / 55
     - 895 / 53
     - 853 / 54
     - 774 / 57
   * - Tank's parallel resistance at the highest-gain code (Ω)
     - 134
     - 136
     - 135
     - 133
   * - **Gain**
     -
     -
     -
     -
   * - Highest-gain code, model / transistors
     - 6 / 6
     - 2 / 2
     - 3 / 3
     - 10 / 10
   * - Gain at that code (dB), model / transistors
     - 24.64 / 24.68
     - 24.22 / 24.26
     - 25.08 / 25.12
     - 25.12 / 25.15
   * - Worst gain error over the 16 codes (dB), and its code
     - 0.047 / 0
     - 0.052 / 15
     - 0.051 / 15
     - 0.037 / 0
   * - Noise figure (dB), model / transistors
     - 1.16 / 1.13
     - 1.42 / 1.38
     - 0.89 / 0.86
     - 0.89 / 0.86
   * - Worst S11, 2.4 to 2.5 GHz (dB), model / transistors
     - -13.9 / -13.7
     - -13.0 / -12.8
     - -14.0 / -13.9
     - -14.4 / -14.2
   * - Supply to one output (dB), model / transistors
     - -18.97 / -19.11
     - -19.67 / -19.85
     - -19.30 / -19.42
     - -18.04 / -18.16
   * - Supply rejection with the halves' mismatch (dB), model
     - 55.3
     - 55.6
     - 56.1
     - 54.9
   * - **Search**
     -
     -
     -
     -
   * - Detector slope at the highest-gain code (mV/dB)
     - 13.2
     - 12.2
     - 14.9
     - 14.5
   * - Decision threshold, one decision from reset (mV)
     - 2.55
     - 2.45
     - 2.43
     - 2.58
   * - Drift of the best hold over a search (mV, + in a win's favour)
     - -0.01
     - -0.05
     - +0.24
     - +0.05
   * - Chosen code and code loss (dB), model
     - 5 / 0.090
     - 2 / 0.000
     - 2 / 0.039
     - 9 / 0.152
   * - Chosen code and code loss (dB), cal transient
     - 4 / 0.464
     - 1 / 0.332
     - 2 / 0.038
     - 9 / 0.152
   * - Calibration residual over 200 shifts and ±4 mV (dB)
     - 0.57
     - 0.64
     - 0.51
     - 0.49
   * - Shift and offset of the residual
     - +6.0% / -4.0 mV
     - +7.2% / -4.0 mV
     - +5.3% / -4.0 mV
     - +2.1% / -4.0 mV
