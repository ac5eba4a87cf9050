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
     - 50.9
     - 46.3
     - 51.6
     - 56.2
   * - C_gs, C_gd of the input device (fF)
     - 219 / 191
     - 213 / 188
     - 228 / 191
     - 234 / 193
   * - Channel noise, S_id / 4kTg_m
     - 0.82
     - 0.83
     - 0.78
     - 0.81
   * - Z_in at the input node, highest-gain code (Ω)
     - 37.7 / -122.7
     - 37.0 / -121.9
     - 38.6 / -120.9
     - 40.2 / -123.1
   * - Gate voltage over the side's source voltage (dB)
     - 1.15
     - 1.27
     - 1.12
     - 0.88
   * - **Cascode**
     -
     -
     -
     -
   * - Cascode g_m (mS), middle node (fF)
     - 46.0 / 229
     - 41.6 / 236
     - 46.4 / 241
     - 50.8 / 228
   * - Effective G_m (mS)
     - 50.2
     - 47.2
     - 50.2
     - 52.9
   * - Core output, R (kΩ) and C (fF)
     - 1.68 / 217
     - 1.70 / 218
     - 2.46 / 208
     - 1.88 / 212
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
     - 915 / 48
     - 1007 / 46
     - 935 / 48
     - 806 / 51
   * - Tank's parallel resistance at the highest-gain code (Ω)
     - 134
     - 135
     - 135
     - 133
   * - **Gain**
     -
     -
     -
     -
   * - Highest-gain code, model / transistors
     - 6 / 6
     - 3 / 3
     - 3 / 3
     - 11 / 11
   * - Gain at that code (dB), model / transistors
     - 24.88 / 24.91
     - 24.44 / 24.48
     - 25.21 / 25.25
     - 25.37 / 25.39
   * - Worst gain error over the 16 codes (dB), and its code
     - 0.046 / 15
     - 0.055 / 15
     - 0.049 / 15
     - 0.032 / 0
   * - Noise figure (dB), model / transistors
     - 1.13 / 1.09
     - 1.38 / 1.34
     - 0.88 / 0.85
     - 0.86 / 0.83
   * - Worst S11, 2.4 to 2.5 GHz (dB), model / transistors
     - -13.2 / -13.0
     - -12.8 / -12.6
     - -13.3 / -13.2
     - -14.4 / -14.2
   * - Supply to one output (dB), model / transistors
     - -3.84 / -3.85
     - -2.91 / -2.93
     - -2.85 / -2.88
     - -3.66 / -3.65
   * - Supply rejection with the halves' mismatch (dB), model
     - 64.7
     - 63.3
     - 64.0
     - 65.0
   * - **Search**
     -
     -
     -
     -
   * - Detector slope at the highest-gain code (mV/dB)
     - 13.7
     - 12.7
     - 15.1
     - 14.9
   * - Decision threshold, branches and comparator (mV)
     - 1.95
     - 1.92
     - 1.95
     - 1.95
   * - Drift of the best hold over a search (mV, + in a win's favour)
     - -0.07
     - -0.16
     - +0.15
     - +0.04
   * - Chosen code and code loss (dB), model
     - 6 / 0.000
     - 2 / 0.083
     - 3 / 0.000
     - 10 / 0.009
   * - Chosen code and code loss (dB), cal transient
     - 5 / 0.171
     - 2 / 0.084
     - 2 / 0.142
     - 9 / 0.240
   * - Calibration residual over 200 shifts and ±4 mV (dB)
     - 0.52
     - 0.54
     - 0.44
     - 0.50
   * - Shift and offset of the residual
     - +7.8% / -4.0 mV
     - +7.8% / -3.5 mV
     - +4.8% / -4.0 mV
     - +7.9% / -4.0 mV
