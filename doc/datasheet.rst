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
the rules' least MIM against the 1 pF hold. In a single decision fired from reset, a new
level must beat the held best by 2.4 to 2.7 mV through the branches and the comparator
(``make decide``, ``runs/decide.txt``). In the search, each decision's kickback lifts the
held best after it samples, so a new level must beat it by more; no run of the project
measures by how much. A comparator offset at the specification's 4 mV limit can move a
decision by more than the single decision's threshold, both ways; the section Model says
what it can do to the chosen code.

The IP contains the analog top level ``holdtune`` (``circuits/holdtune.spice``) and the
calibration logic ``holdtune_cal`` (``rtl/holdtune_cal.sv``). Every block is drawn, and
every figure below that comes from transistors uses the extracted layouts: the whole
circuit's with capacitance only, each drawn device's fingers joined by m
(``scripts/join_fingers.py``), the core alone's (``signoff/lna_core.toml``) with
resistance too, and the other blocks alone with each finger its own transistor. Only the
routing between the blocks keeps estimated wire loads.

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
   * - en1, en2, en3
     - in
     - gain-step enables, a thermometer code: 111, 011, 001 and 000 for gain 00, 01, 10
       and 11, nominally 0, -2.5, -6 and -12 dB. Each high enable keeps one of the
       switched tank segments of each half on. Held at 111 through the calibration.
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
   * - Source coils (on chip, lumped)
     - 0.7 nH, Q 10, a common 3 Ω return
     - outside the drawn core
   * - Tank coil (on chip, lumped)
     - center-tapped, 1 nH a half, coupling 0.5, Q 10
     - outside the drawn core; the tap at vdd
   * - Load per side
     - 2 kΩ and 150 fF to vdd
     - mixer input
   * - Delay from vdd and iref to the release of rst_n
     - at least 0.55 µs
     - five time constants of the slowest gate feed (107 ns at ss_hot)
   * - Inductance from vss to the board's ground
     - 0 to 0.5 nH
     - unconditionally stable, differential and common mode, in gain 00 and 11
       (rows stability_ground and common_mode_stability_ground)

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
change. In the detector deck, where two small gates stand in for the comparator's inputs
and nothing fires, the held levels settle within 9 ns of a 20 mV step at every corner
(``make detector``, ``runs/detector.txt``). After a decision, the comparator's kickback
keeps the held levels moving by millivolts for a cycle or more: each decision pulls both
holds down, and they creep back while the best branch samples and after it holds.
Power-up must allow the gate feeds to settle first: rst_n is released at least 0.55 µs
after vdd and iref are applied.

.. image:: cal_tt.png

The calibration transient at tt with every block extracted (fingers joined by m), made by
``scripts/plot_cal.py`` from the transient of ``make cal`` in ``.ci/run`` of 2026-12-25
11:31 UTC. The code, the held levels vnew and vbest, and the decision are shown against
time; the dips of both held levels at each decision are the comparator's kickback.

Rows of the specification
-------------------------

The table gives every row of the specification and of the project's own configurations
at every corner, with the worst figure of each corner, the margin of the worst corner and
the source of the figure. Rows with samples give the worst sample. A row stated at tt only
has no figure at the other corners. The logic's rows are judged in digital simulation and
the flow's by static timing at the slow and fast Liberty corners, so they stand under tt.
The table is written by ``scripts/datasheet_table.py`` from the ``values.csv`` of each
configuration's ``signoff run`` in ``.ci/run``, in a fresh clone on 2026-12-25.

.. include:: datasheet_rows.rst

Model
-----

``model/holdtune.py`` is one side of the circuit as its nodal equations. The signal meets
each side in differential mode and the supply reaches both sides alike, in common mode. In
each mode a side has five nodes, the input i behind the pad, the gate g, the source s, the
cascode's middle node m and the output o, and in common mode the cascode gate c as a sixth.
With E the side's share of the source voltage behind the ideal balun (E = e/√2 for an
unbalanced source of open-circuit voltage e):

.. code-block:: text

   input:   (v_i - E) / (R_s + R_Lg + jw L_g) + jw C_pad v_i + i_i(v) = 0
   gate:    (Y_feed + jw C_wire) v_g + i_g(v) = 0
   source:  v_s / (R_Ls + jw L_s) + i_s(v) = 0
   middle:  i_m(v) = 0
   output:  y_tank(code, f) v_o + i_o(v) = 0

   y_tank = 1 / (R_Lt + jw L_t) + y_bank(code) + y_mixer + y_detector

The core's currents i(v) are those of its fitted small-signal equivalent: a capacitance
between every pair of its nodes and to ground (the DC block, C_gs and C_gd of the input
device among them), the output conductance of each device, and the transconductances g_m1
(v_g - v_s, input device, from m to s) and g_m2 (v_m, cascode, from o to m), each with a
delay term jωτ. The equations are solved at each frequency and code. Read at the tone, they
give the textbook quantities of the table below: the impedance Z_in of the input node, the
gate voltage v_g / E, the effective transconductance G_m (the output's short-circuit current
over E) and the core's output admittance Y_out, so that

.. code-block:: text

   v_o / E = G_m / (Y_out + y_tank(code)),   gain = 20 log10(2 √2 |v_o / E|)

and the differential gain over the unbalanced source's available voltage follows. S11 is
taken at the balun's side, Z = R_Lg + jωL_g + Z_in with the pad. The noise factor is

.. code-block:: text

   F = 1 + (sum_k |z_ok|^2 S_k + |z_od|^2 S_id + |z_og|^2 S_ig + 2 Re(z_og z_od* S_igd))
           / (|v_o / E|^2 4 k T0 R_s)

with z_ok the transfer impedance from each noise current to the output, S_k = 4kT Re(y) of
each loss at the circuit's temperature (the gate coil, the gate feed, the source coil, the
tank), and the input device's channel noise S_id, its induced gate noise S_ig and their
correlation S_igd, found from the drawn core's output noise with four source terminations
at the corner. The supply couples in common mode: each part returned to VDD injects
(y − y_to_ground) into the output, the bias feeds inject into the gate and the cascode gate,
and the rejection is the signal gain less the coupling of one side times the halves'
mismatch δ, taken as the largest of the supply rejection's 30 samples at tt (25.9%,
sample 11, ``model/halves_mismatch.toml`` written by ``make psrr-mismatch``). The tank's
center-tapped coil keeps the supply's coupling into one side near -19 dB, so the halves'
difference is a large share of it.

The search replays the logic's rule on the detector's held level L(gain), taken from the
detector with tone levels from 16 to 32 dB of gain: code k replaces the held best b when

.. code-block:: text

   L_k - (L_b - D t_kb) > V_th - V_os

with V_th the decision threshold through both branches and the comparator for one decision
fired from reset (``benches/decide.sp``), D the drift of the best hold over a search,
the comparator held in precharge (``benches/model/droop.sp``), t_kb the time since the best
was sampled, and V_os the comparator's offset, positive in a win's favour. The threshold
that the search meets is larger than V_th (see the introduction), and the model does not
take that.

Every parameter comes from a block run at the same corner in the model bench
(``scripts/model_bench.py``): the drawn core's port currents with each port driven alone
and the middle node probed, fitted element by element to Kirchhoff's law at every node
(``benches/model/core.sp``), its noise (``benches/model/core_noise.sp``), the bank at each
code, the coils (the tank's center-tapped coil and the source coils with their common
return as pairs, in each mode), the mixer and detector loads and the bias feeds
(``benches/model/parts.sp``),
the droop, the decide deck and the detector's transfer on a ladder of tone levels
(``benches/model/detector.sp``). The whole circuit on transistors
(``benches/model/reference.sp`` and ``reference_noise.sp``) is run only to be compared with: its AC gain at 2.4 GHz at every code against the model's
(rows model_agreement and the project's own model_tolerance of 0.2 dB), its noise figure,
S11 and supply coupling beside the model's. A wrong part shows: on the saved block data at
tt in ``tests/cases/model_tt``, a source coil 30% off moves the model's gain by 0.77 dB, a
tank coil 30% off by 6.7 dB and a halved g_m1 by 3.7 dB, against 0.05 dB with every part as
simulated (``tests/test_model.py``).

The calibration residual replays the search over 200 tank shifts drawn uniformly within
±8% (seed 2024), each with the offset at 17 values from -4 to +4 mV, and gives the worst
loss against the best code. The table gives the fitted parameters and the figures at each
corner, with every block extracted, with the chosen code and code loss of the cal
transient at the same corner beside the model's.

.. include:: datasheet_model.rst

The model's gain agrees with the transistors' within 0.03 to 0.06 dB at every code at the
corners and crossings (``make lose-bias``, ``runs/lose-bias.txt``); the worst code is code 0
or 15, at the ends of the bank. The cal transient ends on the model's choice at ss_cold and
ff_cold and one code below it at tt and ss_hot, 0.46 and 0.33 dB from the best code where
the model's choice is within 0.09 dB. The part that the model misses is the search's
threshold, larger than V_th as said above, so that near the peak a new level in the
transient must beat the held best by more than the model asks. The drawn comparator's own
offset of about 0.3 mV against a win adds to that; at tt the transient stops two codes
below the best, where the comparator's schematic had ended on it (``signoff/pending``,
comparator-systematic-offset and search-threshold).

What an offset at the limit can do, worked from the single decision's threshold of 2.4 to
2.7 mV: an offset of +4 mV in a win's favour lets a code whose level is up to about 1.5 mV
(0.1 dB at 12 to 15 mV/dB) below the held best take its place, so past the peak a run of
such wins can walk the held code down; an offset of -4 mV raises the threshold to about
6.5 mV (0.5 dB), so the search can stop that far below the peak. The model's worst over the
shifts and offsets, with the same threshold, is 0.64 dB, with the offset at -4 mV. The
search's own threshold is larger, so an offset against a win costs more than these figures
say, and the residual is not a bound on it. On the transistors, with +4 and -4 mV injected
at the comparator's input by a patch applied to a copy of the tree, on nominal devices at
the four corners and the three crossings, the calibration ended within 0.84 dB of the best
code (``make offset-limit``, ``runs/offset-limit.txt``, every block extracted); that is what
those runs gave, not a bound. The worst, at ff_hot_low with -4 mV, stopped three codes below
the peak where the model's residual is 0.60 dB. The lose bias is where the model's scan
(``make lose-bias``) puts the least worst residual within about 1.75 mV: the least,
0.51 dB, would need a capacitor under half the rules' least MIM.

.. image:: gain_codes.png

Gain against frequency of the 16 codes at tt, transistors (solid) and model (dotted),
from the model bench of ``make plots`` on 2026-12-25 (every block extracted).

.. image:: noise_match.png

Noise figure and S11 against frequency at the highest-gain code at tt, transistors and
model, from the same run. The model's noise figure reads 0.04 dB above the transistors' at
the tone and up to 0.1 dB at 1.8 GHz.

Mismatch
--------

Both mismatch rows run 30 samples with fixed seeds at tt, on the extracted blocks with
each drawn device's fingers joined by m. The kit gives the m copies one draw of width and
length, so the supply rejection there overstates the halves' mismatch: before the cascode
split its worst sample read 64.7 dB, against 66.0 dB on signoff's own extraction with each
finger apart (``make extraction``, ``runs/extraction.txt``). The comparator is the first
instance in the top level and in the comp and decide decks, so a sample's comparator
carries the same draws in each. The drawn comparator alone is judged on signoff's own
extraction, where every finger draws its own mismatch.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Result
     - Run
   * - Supply rejection, worst of 30 samples at tt, gain 00 and 11
     - 57.2 dB (sample 18) and 49.5 dB (sample 20)
     - rows supply_rejection and mode_supply_rejection, CI run of 2026-12-25 11:31 UTC
   * - Comparator offset at 0.74, 0.9 and 1.06 V, worst of 30 samples at tt, whole circuit
     - 2.38 mV (sample 16)
     - row comparator_offset, CI run of 2026-12-25 11:31 UTC
   * - Comparator offset, drawn comparator alone, worst of 30 samples at tt
     - 2.07 mV (sample 9)
     - row comparator_offset_drawn of ``signoff/comparator.toml``
   * - Comparator offset, drawn comparator alone, 30 samples at ss_hot and ff_cold at their
       held levels
     - 1.76 and 1.84 mV
     - ``make comp-corners``
   * - Decision threshold through the detector and comparator, one decision from reset,
       30 samples
     - 0.63 to 3.74 mV at ss_hot, 0.54 to 4.02 mV at ff_cold
     - ``make decide-mismatch``
   * - Calibration at ss_hot on samples 1 to 18
     - code 1 or 2 in 52 cycles, loss 0 to 0.337 dB
     - ``make offset-samples``

Crossings
---------

The ranges of the specification allow three more combinations, which were run once outside
CI (``make crossings`` and ``make crossings-cal``, figures in ``runs/README.md``): ff at
1.14 V and 85 °C with passives at their best case, ss at -40 °C with passives at their best
case, and ff at 1.26 V and 85 °C with passives at their worst case. Every row holds there.
The gain is 24.1 to 24.8 dB, the noise figure at most 1.37 dB, S11 at most -12.9 dB, the
least μ 1.0020 (common mode 1.0021 with 0 to 0.5 nH of ground), the tuning range at least
8.13% with a top step of at most 1.40%, the gain steps within 0.08 dB of their nominal, and
the decision threshold of one decision from reset 2.43 to 2.70 mV, every block drawn. The
calibration ended in 52 cycles within 0.40 dB of the best code on the schematic blocks
(``make crossings-cal``, before the comparator, detector and bias were drawn), and within
0.84 dB with ±4 mV injected on the drawn ones (``make offset-limit``). At ff and 85 °C the
detector's slope falls to 11.4 mV/dB, outside the detector's own target. The detector
deck's gate stand-ins read a droop of up to 2.1 mV over 640 ns there, but with the
comparator itself on the holds the hot hold rises by at most 0.6 mV over a search, against
a win, and the model takes that drift.

Layout
------

.. image:: lna_core.png

The drawn core (212 × 62 µm), from ``build/layout/lna_core.gds`` written by
``layout/lna_core.tcl``. The two halves are mirror-symmetric about the centre line, with
dummy fingers at the ends of each row and a substrate tie ring. Each cascode segment is
drawn as two cells of six fingers, and each half's row places the fourteen cells in the
order gt0 gv1 gt1 gv2 gt2 gv3 gt3 from the centre line outward and then in reverse, so
every segment's centroid lies at the middle of the row. The tank segments' drains go up to
the outp or outn bus and the vdd segments' drains to the vdd bus above it. Seven Metal5
gate lines run over both cascode rows, each tapped at the top and bottom gate bars of its
own cells. The line drivers, the enable inverters and the damping resistor sit between
the decoupling capacitors on the centre line, and each line meets its driver on the centre
line, so both halves see the same line. The DC-block capacitors sit at the outer ends, and
each input gate bar is tapped between every two source strips onto a strap along its row.

.. image:: cap_bank.png

The drawn bank (145 × 129 µm), from ``build/layout/cap_bank.gds`` written by
``layout/cap_bank.tcl``. The outp side's units lie above the differential axis and the
outn side's below it, each array with every bit centred on the middle column and a ring of
dummy units. Every switch and its driver sit on the axis, and the fixed capacitors at the
sides.

.. image:: comparator.png

The drawn comparator (37 × 58 µm), from ``layout/comparator.tcl``. The input pair is one row
of two-finger units on a common diffusion in the order ABBA ABBA ABBA ABBA, so both devices
share one centroid on the pair's axis. Every unit reaches the gate and drain tracks through
Metal2 stubs of one length, and each track runs between two vss tracks, so the inputs see
alike capacitance to the clock and the supply. The latch, the loads, the precharge devices
and every row's dummies are mirrored about the axis, and the logic sits under the tie ring.

.. image:: detector.png

The drawn detector (57 × 82 µm), from ``layout/detector.tcl``. Both followers sit in one
isolated p-well, an nBuLay box under an NWell ring on vdd with a p-tap ring on venv inside.
The new and best hold capacitors sit side by side over their switches and dummies, mirrored
about the centre line, with the lose capacitor and its twin beside them and the smoothing
capacitor above.

.. image:: bias.png

The drawn bias (95 × 146 µm), from ``layout/bias.tcl``. The replica and the detector's sink
reference are interleaved units of one row with dummies at its ends, the sink's source
resistor is two units of the replica's, placed either side of it, and the two gate feeds
with their filter capacitors are mirror images about the centre line.
The supply's damping resistor and capacitor sit at the top, fed from vdd by the wide
Metal4 column on the left of the centre line.

The images are made by ``scripts/plot_layout.py``. Every block passes the kit's DRC with no
error, and ``layout/rules.py`` finds no LU.b or wide-metal spacing violation on any. The
core, the bank, the comparator and the bias match their schematics in signoff's LVS. The
detector matches its schematic less the isolbox there, because signoff's schematic reader
stops on the kit's isolbox, and matches the whole schematic, isolbox included, in the kit's
KLayout deck (``scripts/deck_lvs.py``, ``make isolbox-lvs``).

Open points
-----------

The items still open stand in ``signoff/pending``, which CI prints. Signoff's LVS cannot
read the detector's isolbox, so that item stands open with a reason that starts with
'tool:', and the kit's KLayout deck matches the well in its place (``make isolbox-lvs``).
The ripple on the envelope node is 0.86 to 1.41 mV against the detector's target of 1 mV,
although the held level carries at most 0.31 mV. The detector's slope misses its own target
of 12 mV/dB at ss_hot by 0.01 mV/dB and at ff and 85 °C at 11.4 mV/dB, and the droop with
the deck's gate stand-ins misses its 1 mV target at ff_cold (1.08 mV); the model carries
each corner's slope and drift, and its residual, with the threshold of one decision from
reset, is at most 0.64 dB. The lose bias sits 1.75 mV above the model's least worst
residual (0.64 against 0.51 dB), because the rules' least MIM is over twice the capacitor
that the least would need. The search's own threshold is not measured
(search-threshold).
