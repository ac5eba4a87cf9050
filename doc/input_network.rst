Input network
=============

Each half of lna_core is a common-source stage with inductive degeneration. The
balun half (50 Ω) drives the off-chip gate coil Lg, then the pad and ESD
capacitance at inp, the DC-block capacitor Cb and the gate of the input device.
The source goes to ground through the on-chip source coil Ls. The gate is biased
through a 15 kΩ rppd from the bias network, which is the only resistor the
signal sees at the gate.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Note
   * - Input device
     - sg13_lv_nmos 320/0.13 µm, 80 fingers
     - 4.3 mA, gm 51 mS at tt
   * - Gate capacitance in place
     - 0.52 pF
     - Cgs with the Miller part of Cgd through the cascode
   * - Cb
     - cap_cmim 45 × 45 µm, 3.0 pF
     - in series with the gate, 0.44 pF together
   * - Pad and ESD
     - 80 fF
     - wire load at inp and inn
   * - Gate wiring, drawn core
     - about 75 fF
     - metal over the gate and the bottom plate of Cb, extracted
   * - Lg
     - 7.4 nH, Q 30, 3.7 Ω
     - bench part
   * - Ls
     - 0.7 nH, Q 10
     - coil instance in the top netlist

Match
-----

Without the pad, the impedance at the gate side of Cb is

.. math::

   Z_{in} = j\omega (L_g + L_s) + \frac{1}{j\omega C_t} + \omega_T L_s,
   \qquad C_t = \frac{C_b C_{gs}}{C_b + C_{gs}},

and the reflection at the port is :math:`\Gamma = (Z_{in} - R_s)/(Z_{in} + R_s)`
with :math:`R_s` = 50 Ω per side. Γ vanishes when
:math:`\omega_T L_s = R_s` and :math:`\omega_0^2 (L_g + L_s) C_t = 1`.

With :math:`\omega_T = g_m / C_{gs}` = 2π · 15.6 GHz the first condition gives
Ls = 0.51 nH, and the second gives Lg + Ls = 9.9 nH at 2.4 GHz. Neither holds
once the pad is added, because the 80 fF at inp forms an L-section with the gate
branch. At 2.4 GHz the gate branch is 55 − j139 Ω, and the pad in parallel turns
it into 40 − j121 Ω. The pad therefore lowers the real part by about a quarter,
so Ls is raised to 0.7 nH, and it lowers the reactance that Lg must cancel, so Lg
falls to 8.2 nH. The simulated real part of the gate branch, 55 Ω at 0.7 nH,
corresponds to an effective ωT of 2π · 12.5 GHz, lower than gm/Cgs because of
Cgd and the coil and gate losses.

On the schematic the port then sees 43 to 47 Ω across 2.4 to 2.5 GHz, with the
reactance passing zero at 2.47 GHz. The drawn core adds about 75 fF at each gate,
which moved the best match down to 2.3 GHz and raised the worst S11 in the channel
from -19.7 to -12.3 dB at tt. Lg was retuned from 8.2 to 7.4 nH for the extracted
core, which centres the match in the channel again. Lg stays below the 8.4 nH
allowed for 0.35 dB of coil loss.

The transconductance from the open-circuit source voltage at resonance is
:math:`G_m = \omega_T / (2 \omega_0 R_s)`, 52 mS with the effective ωT. With
about 140 Ω of tank resistance per side (the 1 nH, Q 10 coil in parallel with
the 2 kΩ mixer load) this gives 26.3 dB from the balun's available voltage to
the differential output, against 26.0 dB simulated.

Noise
-----

The noise factor of the stage is

.. math::

   F = 1 + \frac{R_{Lg} + R_{Ls} + R_g}{R_s}
       + \frac{\gamma}{\alpha} \frac{\omega_0}{\omega_T} \frac{1}{Q_{in}}
         \left[ 1 + \frac{\delta \alpha^2}{5 \gamma} (1 + Q_{in}^2)
         + 2 |c| \sqrt{\frac{\delta \alpha^2}{5 \gamma}} \right],
   \qquad Q_{in} = \frac{1}{2 \omega_0 C_{gs} R_s},

the usual result for an inductively degenerated stage with induced gate noise.
The gate coil term is :math:`R_{Lg}/R_s` = 0.074, or
0.31 dB, which is what limits Lg. Q_in is 1.3 here. With the long-channel
coefficients (γ = 2/3, α = 1, δ = 4/3, c = 0.395) the device term is 0.20,
and with the simulated cascode, tank and feed terms added the stage comes to
about 1.4 dB. The kit's PSP model is quieter than that estimate in moderate
inversion.

The .noise analysis at 2.4 GHz splits F − 1 as follows at tt. The split was taken on
the schematic core with the 8.2 nH gate coil and a fixed tank capacitor in place of
the bank, and is given against a source at 290 K.

.. list-table::
   :header-rows: 1

   * - Source
     - Share of the source noise, %
   * - Gate coils
     - 8.5
   * - Input devices
     - 7.1
   * - Tank coils
     - 4.4
   * - Cascodes
     - 3.2
   * - Gate feed rppd (15 kΩ)
     - 2.0
   * - Source coils
     - 1.1
   * - Mixer load
     - 0.3
   * - Other
     - 0.1

F is 1.27, a noise figure of 1.03 dB.

Gate feed
---------

The feed resistor shunts the gate node, where the impedance back towards the
source is mostly the reactance of Lg less that of Cb, about 100 Ω. Its noise
adds roughly :math:`|Z_b|^2 / (R_s R_{feed})` to F, so 15 kΩ costs under 2 %
while keeping the RF loss of the feed negligible. The same resistor charges Cb
and the gate, and sets the slowest time constant of the bias network: 90 ns at
tt and 107 ns at ss_hot (passives at their worst case). The release of rst_n
must therefore wait at least 0.55 µs after VDD and the reference current are
applied.

Stability
---------

The least Edwards-Sinsky μ of the differential two-port lies at the top of the
0.1 to 20 GHz span. There the output is the tank's capacitance, nearly lossless, so
μ tends to 1/|S22|, about 1.002, while the feedback term |S12 S21| stays hundreds of
times below 1 − |S11|². Feedback does not set the margin. ``make stability-margin``
adds 10 fF and 100 fF from each output to its input, where the extraction finds none,
and μ stays at or above 1.0002 while the match and gain are lost first. Raising
|S22|'s loss at 20 GHz would need series resistance in the tank capacitance, which
costs gain in the channel, so it was not done. The lna deck also builds the
common-mode two-port (25 Ω ports, both halves driven together), whose least μ is
given beside the differential one.

Results
-------

Figures from ``make stability-margin`` (the lna deck with no added feedback), run of
2026-12-24 18:34 UTC, with the core and the bank extracted from their layouts (fingers
joined by m) and the bank at
its highest-gain code at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 2.4 GHz, dB
     - Noise figure, dB
     - Worst S11, dB
     - Least μ
     - Least μ, common mode
   * - tt
     - 24.9
     - 1.09
     - -13.0
     - 1.0034
     - 1.0021
   * - ss_hot
     - 24.5
     - 1.34
     - -12.6
     - 1.0027
     - 1.0015
   * - ss_cold
     - 25.2
     - 0.85
     - -13.2
     - 1.0024
     - 1.0015
   * - ff_cold
     - 25.4
     - 0.83
     - -14.2
     - 1.0039
     - 1.0036
