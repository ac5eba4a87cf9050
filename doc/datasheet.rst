holdtune datasheet
==================

holdtune is a 2.4 GHz pseudo-differential low-noise amplifier on IHP SG13G2 that retunes
its own load tank at start-up. Two inductively degenerated cascode halves of sg13_lv
devices run from 1.2 V and drive a mixer input of 2 kΩ and 150 fF per side. A 4-bit binary
bank of cap_cmim capacitors with sg13_lv switches sits across the tank. After reset, the
calibration logic steps the bank through all 16 codes with a -25 dBm tone at the input. A
source-follower envelope detector holds the level of each code on a new branch, a
StrongARM comparator compares it with the best level held so far, and the bank is left on
the code of highest gain. Every comparison is biased against a win by a lose bias, set by
a capacitor ratio in the detector, so a comparator offset smaller than the lose bias in
the search's own timing cannot lower the held best. At the specification's 4 mV offset
limit that margin is not shown yet (``signoff/pending``, lose-bias-at-offset-limit).

The IP contains the analog top level ``holdtune`` (``circuits/holdtune.spice``) and the
calibration logic ``holdtune_cal`` (``rtl/holdtune_cal.sv``). The core and the bank are
drawn, and every figure below that comes from transistors uses their extracted layouts:
the whole circuit's with capacitance only, each drawn device's fingers joined by m
(``scripts/join_fingers.py``), and the core alone's (``signoff/lna_core.toml``) with
resistance too. The bias, detector and comparator are schematics with estimated wire
loads.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - RF input, one side each, from the gate coils. 80 fF of pad and ESD capacitance is
       included on each.
   * - outp, outn
     - out
     - RF output to the mixer input. The tank coils return each output to vdd.
   * - iref
     - in
     - bias reference, 100 µA into the pin
   * - clk
     - in
     - 100 MHz calibration clock
   * - rst_n
     - in
     - calibration reset, asserted low, asynchronous assertion, released through two
       flip-flops
   * - done
     - out
     - calibration finished, high until the next reset
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

The logic reaches the analog blocks through the nets of the next table, which are ports of
``holdtune`` and ``holdtune_cal`` and are joined at the level above.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Net
     - Driven by
     - Function
   * - code[3:0]
     - logic
     - bank code, the stored best code after done
   * - track
     - logic
     - the new branch follows the envelope. High in reset.
   * - sample
     - logic
     - the best branch follows the envelope. High in reset and for one cycle a win.
   * - cmp_en
     - logic
     - qualifies the comparator clock for one cycle a code
   * - win
     - comparator
     - decision, the held new level above the held best by more than the lose bias

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Condition
     - Value
     - Note
   * - Supply
     - 1.14 to 1.26 V
     -
   * - Temperature
     - -40 to 85 °C
     -
   * - Bias reference
     - 100 µA
     - into iref
   * - Clock
     - 100 MHz
     - through 100 Ω with 50 ps edges in the benches
   * - Calibration tone
     - -25 dBm at 2.4 GHz
     - at the 50 Ω unbalanced port of an ideal balun
   * - Gate coils (off chip)
     - 7.4 nH, Q 30
     -
   * - Source coils, tank coils (on chip, lumped)
     - 0.7 nH and 1 nH, Q 10
     - outside the drawn core
   * - Load per side
     - 2 kΩ and 150 fF to vdd
     - mixer input
   * - Delay from vdd and iref to the release of rst_n
     - at least 0.55 µs
     - five time constants of the slowest gate feed (107 ns at ss_hot)

Gain is the differential output over the source's available voltage, half the open-circuit
voltage of the unbalanced port, so it is one half's gain from its own source plus 3 dB.
The noise figure is referred to a source at 290 K at every corner.

Calibration sequence
--------------------

The logic counts from the release of rst_n. Two cycles pass through the synchroniser, then
each code takes three cycles, and two more apply the stored code and raise done, 52 cycles
in all (520 ns at 100 MHz).

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Edge
     - Action
   * - E0
     - The code is applied, track is high and the new branch follows the envelope.
   * - E1
     - track falls and the new branch holds the level of 10 ns of settling. cmp_en is high
       for this cycle, and the comparator fires at the falling clock edge, 15 ns after E0.
   * - E2
     - The logic reads win. On a win, or on code 0, sample is high until E3, the best
       branch takes the envelope of the same code, and the code is stored.
   * - after code 15
     - The stored code is applied, and done rises one cycle later.

In reset both branches follow the envelope, so the search starts from the level of the
reset code whatever the held capacitors carried. The bank settles within a cycle of a code
change, and the held levels within 9 ns at every corner. Power-up must allow the gate feeds
to settle first: rst_n is released at least 0.55 µs after vdd and iref are applied.

.. image:: cal_tt.png

The calibration transient at tt on the schematic blocks, made by ``scripts/plot_cal.py``
from the transient of ``make cal``. The code, the held levels vnew and vbest, and the
decision are shown against time.

Rows of the specification
-------------------------

The table gives every row of the specification and of the project's own configurations
at every corner, with the worst figure of each corner, the margin of the worst corner and
the source of the figure. Rows with samples give the worst sample. A row stated at tt only
has no figure at the other corners. The logic's rows are judged in digital simulation and
the flow's by static timing at the slow and fast Liberty corners, so they stand under tt.
The table is written by ``scripts/datasheet_table.py`` from the ``values.csv`` of each
configuration's ``signoff run`` in ``.ci/run``, in a fresh clone on 2026-12-24.

.. include:: datasheet_rows.rst

Model
-----

``model/holdtune.py`` describes one side of the circuit by its equations, with parameters
from block simulations at the same corner made by the model bench
(``scripts/model_bench.py``): the two-port of the amplifier block (bias, core, source coils
and pads) as a scikit-rf network in differential and common mode, the capacitance and loss
of the bank at each code, the tank coils and the loads, the source network, the input
noise sources of the amplifier from four terminations, the detector's held level against
gain with the lose bias as built, and the comparator's offset at the held level. The gain
of each code follows from the tank's admittance and the two-port, the noise figure from the
amplifier's noise sources, the loss of the gate coil and the tank's conductance, and the
supply coupling from each block's current into the outputs in common mode.

The calibration residual replays the search over 200 tank shifts drawn uniformly within
±8% with a fixed seed, with the comparator offset at +4 mV and at -4 mV added to the
threshold. The table gives the model bench's figures at each corner, on the extracted core
and bank, from the model bench of the CI run (``signoff run``, the same as ``signoff sim
signoff/holdtune.toml model``). The transistors' figures beside the model's come from the
whole circuit in the same bench.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Highest-gain code, model / transistors
     - 6 / 6
     - 3 / 3
     - 3 / 3
     - 11 / 11
   * - Gain at that code (dB), model / transistors
     - 24.92 / 24.92
     - 24.48 / 24.48
     - 25.25 / 25.25
     - 25.40 / 25.40
   * - Worst gain error over the 16 codes (dB)
     - 0.003
     - 0.003
     - 0.003
     - 0.004
   * - Noise figure (dB), model / transistors
     - 1.09 / 1.09
     - 1.33 / 1.34
     - 0.85 / 0.85
     - 0.83 / 0.83
   * - Worst S11, 2.4 to 2.5 GHz (dB), model / transistors
     - -13.0 / -13.0
     - -12.6 / -12.6
     - -13.2 / -13.2
     - -14.2 / -14.2
   * - Supply to one output (dB), model / transistors
     - -5.1 / -3.8
     - -4.2 / -2.9
     - -4.0 / -2.8
     - -4.7 / -3.7
   * - Supply rejection with 1% halves mismatch (dB), model
     - 70.0
     - 68.6
     - 69.2
     - 70.1
   * - Detector slope at that code (mV/dB)
     - 13.8
     - 12.8
     - 15.2
     - 15.0
   * - Lose bias as built (mV)
     - 3.83
     - 3.39
     - 3.61
     - 3.94
   * - Comparator offset, nominal devices (mV)
     - 0.01
     - 0.01
     - 0.01
     - 0.01
   * - Calibration residual (dB)
     - 0.71
     - 0.74
     - 0.55
     - 0.59
   * - Shift and offset of the residual
     - +7.2%, -4 mV
     - +7.1%, -4 mV
     - +3.8%, -4 mV
     - +5.0%, -4 mV

The model's gain agrees with the transistors' within a few thousandths of a decibel at
every code, because the blocks are linear at the tone and the model joins them by their
two-ports exactly. The supply coupling of one side reads 1.1 to 1.3 dB below the
transistors', because the common-mode loads are taken as elements at the tone. The
supply rejection of the model is given for halves whose coupling differs by 1%, since the
model has no mismatch of its own. The lose bias in the model bench is taken with the new
branch held 6 ns after the best one, as in a search step, and reads 3.4 to 3.9 mV, about
1.3 mV below the detector deck's figure, which opens both branches at the same instant.
With the offset at +4 mV in favour of a win the threshold is then 0.05 to 0.6 mV below
zero, so a false win can lower the held best by at most 0.6 mV (0.05 dB) a code. The worst
residual comes with the offset at -4 mV, where a code must beat the held best by 7.4 to
8.0 mV.

.. image:: gain_codes.png

Gain against frequency of the 16 codes at tt, transistors (solid) and model (dotted),
from the model bench of ``make plots`` on 2026-12-24 (extracted core and bank).

.. image:: noise_match.png

Noise figure and S11 against frequency at the highest-gain code at tt, transistors and
model, from the same run.

Mismatch
--------

Both mismatch rows run 30 samples with fixed seeds at tt, on the extracted core and bank
with each drawn device's fingers joined by m. The kit gives the m copies one draw of width
and length, so the supply rejection there overstates the halves' mismatch: its worst
sample reads 64.7 dB, against 66.0 dB on signoff's own extraction with each finger apart
(``make extraction``, ``runs/extraction.txt``).
The comparator is the first instance in the top level and in the comp and decide decks, so
a sample's comparator carries the same draws in each.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Result
     - Run
   * - Supply rejection, worst of 30 samples at tt
     - 64.7 dB (sample 4)
     - row supply_rejection
   * - Comparator offset at 0.74, 0.9 and 1.06 V, worst of 30 samples at tt
     - 2.80 mV (sample 18)
     - row comparator_offset
   * - Comparator offset, 30 samples at ss_hot and ff_cold at their held levels
     - 2.12 and 2.50 mV
     - ``make comp-corners``
   * - Decision threshold through the detector and comparator, 30 samples
     - 2.13 to 5.87 mV at ss_hot, 1.93 to 6.19 mV at ff_cold
     - ``make decide-mismatch``
   * - Calibration at ss_hot on samples 1 to 18, which hold the largest offsets
     - code 3 in 52 cycles, loss 0.35 to 0.37 dB
     - ``make offset-samples``, schematic blocks

Crossings
---------

The ranges of the specification allow three more combinations, which were run once outside
CI (``make crossings`` and ``make crossings-cal``, figures in ``runs/README.md``): ff at
1.14 V and 85 °C with passives at their best case, ss at -40 °C with passives at their best
case, and ff at 1.26 V and 85 °C with passives at their worst case. Every row holds there.
The gain is 24.5 to 25.0 dB, the noise figure at most 1.31 dB, S11 at most -12.6 dB, the
least μ 1.0024, the tuning range at least 8.19% with a top step of at most 1.41%, and the
calibration ends in 52 cycles within 0.33 dB of the best code. At ff and 85 °C the
detector's slope falls to 11.4 mV/dB and the best hold droops by up to 1.7 mV over 640 ns,
both outside the detector's own targets, without a change of code.

Layout
------

.. image:: lna_core.png

The drawn core (196 × 62 µm), from ``build/layout/lna_core.gds`` written by
``layout/lna_core.tcl``. The two halves are mirror-symmetric about the centre line, with
dummy fingers at the ends of each row and a substrate tie ring. The DC-block and cascode
decoupling capacitors sit above the rows. Each cascode gate ring is fed at both ends, and
each input gate bar is tapped between every two source strips onto a strap along its row.

.. image:: cap_bank.png

The drawn bank (145 × 129 µm), from ``build/layout/cap_bank.gds`` written by
``layout/cap_bank.tcl``. The outp side's units lie above the differential axis and the
outn side's below it, each array with every bit centred on the middle column and a ring of
dummy units. Every switch and its driver sit on the axis, and the fixed capacitors at the
sides.

Both images are made by ``scripts/plot_layout.py``. Both blocks pass the kit's DRC with no
error and match their schematics in LVS, and ``layout/rules.py`` finds no LU.b or
wide-metal spacing violation on either.

Open points
-----------

The items still open stand in ``signoff/pending``, which CI prints. The detector,
comparator and bias are not drawn. The ripple on the envelope node is 0.9 to 1.6 mV against
the detector's target of 1 mV, although the held level carries at most 0.35 mV. At ff and
85 °C the detector's slope and the best hold's droop miss the detector's own targets. The
model is not yet written as the circuit's equations with parameters from block
simulations alone (model-equations), and the lose bias is not yet chosen and shown against
an offset at the specification's 4 mV limit (lose-bias-at-offset-limit).
