# holdtune

holdtune is a 2.4 GHz pseudo-differential low-noise amplifier on IHP SG13G2 that retunes its
own load tank at start-up. Two inductively degenerated cascode halves of sg13_lv devices run
from 1.2 V and drive a mixer load of 2 kΩ and 150 fF per side. A 4-bit binary cap_cmim bank
sits across the tank. After reset, a max-hold search in SystemVerilog steps through all 16
codes with a -25 dBm tone at the input, compares the envelope of each code with the best
one held so far, and leaves the bank on the code of highest gain. Every comparison is biased
against a win by a lose bias, set by a capacitor ratio in the detector. In a single
decision fired from reset, a new level must beat the held best by 2.4 to 2.7 mV through the
branches and the comparator (runs/decide.txt). In the search, each decision's kickback
lifts the held best after it samples, so a new level must beat it by more; no run of the
project measures by how much. The capacitor is the rules' least MIM. The equation model
takes the single decision's threshold, and its scan of the bias, over 200 tank shifts with
the comparator offset anywhere within the specification's ±4 mV, gives a worst code loss of
0.64 dB as built, 0.13 dB above its least, which would need under half that capacitor
(runs/lose-bias.txt). Worked from the same threshold, an offset at the limit in a win's
favour can let a code up to about 1.5 mV (0.1 dB) below the held best take its place, and
one against a win can stop the search up to about 6.5 mV (0.5 dB) below the peak. The
search's threshold is larger, so an offset against a win costs more than these figures
say. On the transistors, with ±4 mV injected on nominal devices at the four corners and the
three crossings, the calibration ended within 0.84 dB of the best code, worst at ff and
85 °C against a win, where the model gives 0.60 dB (runs/offset-limit.txt); that is what
those runs gave, not a bound.

The core's cascode is split into four tank segments and three vdd segments a half, so the
gain steps by 0, -2.5, -6 and -12 dB (gain 00 to 11) with the enables en1 to en3 while
four segments always conduct: the input match, the power and the input devices' operating
point stay put. The calibration runs in gain 00; the level above holds the enables at 111
through it, and the calibration logic does not drive them yet. The IP is unconditionally
stable, in both gain 00 and 11, with its ground returned to the board's through 0 to
0.5 nH: the cascode gate lines reach their decoupled rail through a damping resistor, the
source coils share a 3 Ω return, the tank coil is center-tapped, and 1.9 pF in series
with about 21 Ω damps the rails' resonance with the bond, none of which the differential
signal sees.

```
 balun 50 Ω ──Lg (off chip, Q 30)──┐                 tank coil (Q 10) to VDD
                                   inp/inn ─► lna_core ─► outp/outn ──► mixer load
                           bias ──► vg, vcas     │  ▲  ▲      │
                                   Ls (Q 10)     │  │  └─ en1..en3 (gain step, 0 to -12 dB)
                                                 │  cap_bank ◄┼── code[3:0]
                                                 ▼            ▼
                                           detector (vnew, vbest) ─► comparator ─► win
                                                 ▲ track, sample     ▲ cmp_en    │
                                                 └──── holdtune_cal (SystemVerilog) ◄┘
 vss ── 0 to 0.5 nH (bond) ── board ground
```

## Results

Figures from the `signoff run` of each configuration in a fresh clone by `.ci/run` on
2026-12-25 (11:31 UTC, commit db5b065). In the whole circuit every block is extracted from
its layout with capacitance only, each drawn device's fingers joined by m, and the drawn
core alone (lna_core) is extracted with resistance too. Each figure is the worst over the
corners tt, ss_hot, ss_cold and ff_cold unless the row is stated at tt, and the Where column
names the corner of the worst figure. The gain step's, the ground's and the drawn blocks'
own rows are the project's own. That run passed, but took 42 min 16 s against the 30
minutes that CI aims at (section "CI time").

| Row | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Calibration, cycles after reset release | ≤ 64 | 52 | every corner | cal |
| Gain at 2.4 GHz after calibration | ≥ 20 dB | 23.93 dB (23.93 to 25.08) | ss_hot | cal |
| Code loss against the best code | ≤ 1 dB | 0.46 dB | tt | cal |
| Supply power | ≤ 16 mW | 10.48 mW | tt | cal |
| Noise figure, source at 290 K | ≤ 4 dB | 1.38 dB | ss_hot | lna |
| Noise figure, typical (stretch) | ≤ 3 dB | 1.13 dB | tt | lna |
| S11, 2.4 to 2.5 GHz | ≤ -7 dB | -12.8 dB | ss_hot | lna |
| Stability, least μ from 0.1 to 20 GHz | ≥ 1 | 1.0022 | ss_hot | lna |
| Tuning range | ≥ 8% | 8.18% | ff_cold | bank |
| Tuning step | ≤ 1.5% | 1.39% | ss_cold | bank |
| Supply rejection, worst of 30 samples | ≥ 30 dB | 57.2 dB | tt | psrr |
| Comparator offset, worst of 30 samples | ≤ 4 mV | 2.38 mV | tt | comp |
| IIP3 (stretch) | ≥ -12 dBm | +0.52 dBm | tt | iip3 |
| Stability, common mode, 0 to 0.5 nH from vss to the bench ground, gain 00 and 11 | ≥ 1 | 1.0024 | ss_hot | ground |
| Stability, differential, 0 to 0.5 nH from vss to the bench ground, gain 00 and 11 | ≥ 1 | 1.0022 | ss_hot | ground |
| Gain 01 against gain 00, less -2.50 dB | ±0.5 dB | +0.050 dB | ss_cold | modes |
| Gain 10 against gain 00, less -6.02 dB | ±0.5 dB | +0.053 dB | ss_cold | modes |
| Gain 11 against gain 00, less -12.04 dB | ±0.5 dB | -0.058 dB | ff_cold | modes |
| S11, 2.4 to 2.5 GHz, every mode | ≤ -7 dB | -12.8 dB | ss_hot | modes |
| Noise figure in gain 11 | ≤ 6 dB | 5.84 dB | ss_hot | modes |
| Spread of the gain's phase over the four modes | ≤ 10° | 5.8° | ss_hot | modes |
| Each mode's best code above the gain-00 code | ≤ 0.3 dB | 0.087 dB | ss_hot | modes |
| Supply rejection in gain 11, worst of 30 samples | ≥ 30 dB | 49.5 dB | tt | psrr |
| Envelope within 0.1 dB after the enables step, 111 to 000 and back | ≤ 50 ns | 6.3 and 6.3 ns | ss_cold | mode_change |
| Core noise figure, drawn core alone with resistance (lna_core) | ≤ 4 dB | 1.50 dB | ss_hot | core |
| Core gain, drawn core alone with resistance (lna_core, own row) | ≥ 20 dB | 24.11 dB | ss_hot | core |
| Core S11, 2.4 to 2.5 GHz, drawn core alone with resistance (lna_core, own row) | ≤ -7 dB | -13.5 dB | ss_hot | core |
| Core stability, least μ, drawn core alone with resistance (lna_core, own row) | ≥ 1 | 1.0031 | ss_cold | core |
| Core gain 11 step, less -12.04 dB, drawn core alone with resistance (lna_core, own row) | ±0.5 dB | -0.18 dB | ss_cold | core |
| Core S11 in gain 11, drawn core alone with resistance (lna_core, own row) | ≤ -7 dB | -13.8 dB | ss_hot | core |
| Tuning range, drawn bank alone (cap_bank) | ≥ 8% | 8.74% | ff_cold | bank |
| Tuning step, drawn bank alone (cap_bank, own row) | ≤ 1.5% | 1.486% | ss_cold | bank |
| Comparator offset, drawn comparator alone, one instance a finger, worst of 30 samples (comparator) | ≤ 4 mV | 2.07 mV | tt | comp |
| Lose bias, drawn detector alone (detector, own row) | 0.8 to 3.0 mV | 2.58 to 2.94 mV | ss_hot, ff_cold | detector |
| Input device current, drawn bias alone (bias, own row) | 3.78 to 6.4 mA | 3.87 to 4.39 mA | ss_cold, ff_cold | bias |
| Model against transistors, gain at 2.4 GHz, every code | ≤ 1 dB | 0.052 dB | ss_hot | model |
| Model against transistors, the model's own tolerance (own row) | ≤ 0.2 dB | 0.052 dB | ss_hot | model |
| Calibration residual, 200 tank shifts, offset within ±4 mV, model with one decision's threshold from reset | ≤ 1 dB | 0.64 dB | ss_hot | model |
| Logic testbench, failed checks over 191 cases | 0 | 0 | | logic |
| Logic reset test, unknown outputs | 0 | 0 | | logic |
| Logic flow, detailed-route violations | 0 | 0 | | flow |
| Logic flow, worst slack at the slow Liberty corner | ≥ 0 ns | 0.336 ns (setup, from win) | slow | flow |
| Logic flow, worst slack at the fast Liberty corner | ≥ 0 ns | 0.133 ns (hold) | fast | flow |

The chosen codes were 4, 1, 2 and 9 at tt, ss_hot, ss_cold and ff_cold, within 0.46 dB of
the best code at each; the model chose 5, 2, 2 and 9 (doc/datasheet.rst, Model). At tt the
search stops two codes below the best, where the schematic comparator had ended on it: the
drawn comparator carries 0.27 to 0.35 mV of offset against a win from its layout, and the
search's threshold, which the model does not take, is larger than the single decision's;
both stand in signoff/pending. The supply rejection's samples run on the joined netlists, which
give the m copies of a device one draw of width and length and so overstate the halves'
mismatch; before the cascode split the stock extraction's worst sample read 66.0 dB against
64.7 dB joined (runs/extraction.txt). The center-tapped tank coil cuts the supply's
coupling into each side to about -19 dB, and the rejection is set by the halves'
difference. Every configuration ends SIGNOFF PASS but the detector's, which ends SIGNOFF
OPEN on one row whose reason starts with 'tool:': signoff's LVS cannot read the kit's
isolbox, and the kit's KLayout deck matches the drawn well in its place (`make
isolbox-lvs`). Every drawn block passes the kit's DRC with no error, and layout/rules.py
finds no LU.b or wide-metal spacing violation on any. The five planted faults are caught:
the inverted comparator output, carried through the comparator's schematic and layout,
fails calibration_typical (the search never ends on a code within 1 dB of the best, so no
cycle count is printed), a lose-bias capacitor drawn ten times too wide fails the model's
calibration_residual (5.3 to 8.1 dB), a logic that stores no code after code 0 fails
logic_bench (1947 failed checks), the first enable copied to all three of the core's enable
ports fails mode_step_01 (-9.5 to -9.6 dB), and a missing via between one of the core's
cascode gate lines and its segments fails LVS. The comparator offset is the worst over held
levels of 0.74, 0.9 and 1.06 V, which span what the corners produce. Mu stays above 1 only
narrowly near 20 GHz, where both ports are nearly lossless reactances, and
doc/input_network.rst shows that feedback does not set that margin. The IIP3 fell from +3.6
to +0.52 dBm with the gain step's common-mode damping, most of it from the source coils'
common return (doc/design_notes.rst, "Common mode unstable on a package's ground").
doc/datasheet.rst gives every row at every corner.

![calibration at tt](doc/cal_tt.png)

Code, held levels and decision against time in the whole-circuit transient at tt with every
block extracted (fingers joined by m), made by scripts/plot_cal.py from the transient of
`make cal` in the same `.ci/run`. Both branches follow the envelope in reset. The common-mode dips at each
decision are the comparator's kickback on the hold capacitors, which both branches share.

## Blocks

| Block | Schematic | Layout | Ports |
|---|---|---|---|
| LNA core | circuits/lna_core.spice | layout/lna_core.tcl | inp inn vgp vgn vcas sp sn outp outn en1 en2 en3 vdd vss |
| Bias network | circuits/bias.spice | layout/bias.tcl | iref vgp vgn vcas vbdet vdd vss |
| Capacitor bank | circuits/cap_bank.spice | layout/cap_bank.tcl | outp outn code0 code1 code2 code3 vdd vss |
| Envelope detector | circuits/detector.spice | layout/detector.tcl | outp outn vbdet track sample vnew vbest vdd vss |
| Comparator | circuits/comparator.spice | layout/comparator.tcl | inp inm clk cmp_en win vdd vss |
| Coil | circuits/coil.spice | | a b (parameters l, q) |
| Center-tapped coil | circuits/tapped_coil.spice | | a b tap (parameters l, q, k) |
| Top level | circuits/holdtune.spice | | inp inn iref clk cmp_en track sample code0..3 win en1 en2 en3 outp outn vdd vss |
| Calibration logic | rtl/holdtune_cal.sv | | clk rst_n win, code[3:0] track cmp_en sample done |

Every block is drawn by a Magic script from the kit's device generators and simulated from
its extracted layout in every configuration: in the whole circuit with capacitance only
and each drawn device's fingers joined by m, in the core alone with resistance too, and in
the other blocks alone by signoff's own extraction with capacitance only (the detector's
joined, with its isolated well put back, because Magic extracts no isolbox). Only the
routing between the blocks keeps estimated wire loads in the top level, each with its
length. The core
(212 × 62 µm) places its two halves mirror-symmetric about the centre line, with dummy
fingers at the ends of each row and a substrate tie ring. The cascode's seven segments of
each half are interleaved along its row, and their gate lines are driven from the centre
line. The bank (145 × 129 µm) places the
outp half's units above the differential axis and the outn half's below it, each a 5 × 3
array with every bit centred on the middle column and a ring of dummy units, and puts every
switch with its driver on the axis. The bias (95 × 115 µm) interleaves its replica and sink
reference units in one row, puts the sink's source resistor as two units of the replica's
either side of it, ends each row with dummies, and mirrors the two gate feeds about the
centre line. The comparator (37 × 58 µm) places the input pair as one row of two-finger
units in the order ABBA ABBA ABBA ABBA, mirrors its latch, loads, precharge devices and
dummies about the pair's axis, and puts its logic under the tie ring. The detector (57 × 82 µm) places
both followers in one isolated p-well and its two hold capacitors side by side, with their
switches and dummies drawn alike.

The source coils (0.7 nH, with a common 3 Ω return) and the center-tapped tank coil (1 nH a
half, its halves coupled by 0.5, circuits/tapped_coil.spice) are lumped coil models in the
top level, with 80 fF of pad and ESD capacitance on each RF input. The gate coils (7.4 nH, Q 30), the
balun and the mixer load are bench parts in benches/fixture.inc. The bias runs from a bench
reference of 100 µA into iref. The slowest gate-feed filter has a time constant of 90 ns at
tt and 107 ns at ss_hot, so rst_n must be released at least 0.55 µs after VDD and iref are
applied.

## Calibration sequence

The logic runs on a 100 MHz clock. The release of rst_n passes through two flip-flops. Each
code then takes three cycles: the code is applied and the new branch tracks the envelope,
the new branch holds and the comparator fires at the falling clock edge, and the logic reads
the decision. On a win, or on the first code, the best branch samples the envelope for one
cycle and the code is stored. After the 16th code the stored code is applied and done
rises, 52 cycles after the release.

## Set-up and use

The project needs these tools on the machine: `signoff` (the sign-off command, which runs
the benches at every corner and judges each figure against the locked limits), ngspice 45
with d_cosim, Icarus Verilog, Verilator 5, Magic, KLayout, the IHP SG13G2 PDK in
`$PDK_ROOT`, OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys and OpenROAD, KLayout's Python
module in `$PYTHON_EXE` (default /opt/eda/bin/python3), and Python 3.11; `make offset-limit`
also needs rsync and patch. The Makefile makes
its own Python environment in build/venv from requirements.txt (numpy, scipy, scikit-rf,
matplotlib and pytest) and puts it first on the path.

    make cal     # whole-circuit calibration at tt on the extracted blocks: each step, the chosen code and its gain
    make test    # unit tests, the layout rule script and the isolated well's LVS on the drawn blocks, then signoff run on every configuration

`make cal` leaves the transient in build/ and a plot of code, vnew, vbest and win against
time in build/cal/cal.png. Like `make test`, it simulates the drawn blocks from the
project's own extraction: scripts/join_fingers.py joins the fingers of each drawn device in
the netlist that `signoff extract` writes into one instance of the finger's width with m
equal to the finger count, which the kit's model multiplies exactly
(doc/design_notes.rst, "Calibration transient on the extracted blocks"). `make
layout` writes the drawn blocks' GDS to build/layout, and `make rules` measures the kit's
latch-up rule LU.b and the wide-metal spacing rules on them with layout/rules.py. `make
isolbox-lvs` matches the detector's layout against its whole schematic, isolbox included,
in the kit's KLayout LVS deck (scripts/deck_lvs.py), where signoff's LVS cannot read the
isolbox. `make
model`, `make logic` and `make flow` run the model bench at tt, the logic's testbench and
reset test, and the logic's flow, each on its own. `make plots` remakes the datasheet's
plots in doc/ from a model bench run at tt and the drawn blocks' GDS, and `make
doc/datasheet_rows.rst doc/datasheet_model.rst` rewrites the datasheet's tables of rows and
of the model from the last `make test`'s signoff runs (scripts/datasheet_table.py and
scripts/model_table.py).

| Configuration | Kind | Blocks | Rows |
|---|---|---|---|
| signoff/holdtune.toml | models | whole circuit, every block extracted | every row of the specification |
| signoff/lna_core.toml | analog | drawn core alone, extracted with resistance | core noise figure; the project's own core gain, input match, stability and gain 11 step and match; DRC, LVS, layout fault |
| signoff/cap_bank.toml | analog | drawn bank alone | tuning range and step, DRC, LVS |
| signoff/bias.toml | analog | drawn bias block alone | the project's own input device current, DRC, LVS |
| signoff/comparator.toml | analog | drawn comparator alone, one instance a finger | offset on 30 samples, DRC, LVS |
| signoff/detector.toml | analog | drawn detector alone, its isolated well put back | the project's own lose bias, DRC; LVS stands open on a tool row, and make isolbox-lvs stands in |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is on the pending list, signoff/pending, which CI prints and
which also lists every part of the design not built yet.

Runs too long for CI, or at conditions outside the corners, are make targets that write
their output to runs/ with their date. runs/README.md gives the figures of each, failures
too, and runs/recorded.toml holds their benches and the crossings' corners.

| Target | Run |
|---|---|
| detector, decide | the detector's transfer at every corner, and the decision threshold at every corner and crossing |
| lose-bias | the model bench at every corner and crossing, and the worst code loss with the lose bias moved in 0.25 mV steps |
| offset-limit | calibration with +4 and -4 mV injected at the comparator's input, in a copy of the tree, at every corner and crossing |
| psrr-mismatch | supply rejection's 30 samples at tt with each sample's halves' mismatch, which the model takes |
| decide-mismatch | decision threshold on 30 mismatch samples at ss_hot and ff_cold |
| comp-corners | the drawn comparator's offset on 30 samples at ss_hot and ff_cold, one instance a finger |
| hold-start | calibration with the best hold started at 0 V and at VDD |
| supply-steps | calibration with a 10 mV step and a 20 mV ramp on VDD, both signs |
| power-up | calibration from power-up with rst_n at the least delay, against the plain run, ss_cold and ss_hot |
| offset-samples | calibration at ss_hot on mismatch samples 1 to 18 |
| core-transient | the amplifier at -25 dBm in transient against its AC gain |
| stability-margin | least μ with output-to-input coupling added |
| crossings, crossings-cal | each block's shortest bench and the calibration at the crossings |
| extraction | the own extraction against signoff's and the schematic: lna and bank at every corner, cal at tt and ss_hot, psrr at tt |
| core-rc | the drawn core alone with capacitance only, with resistance, and with each finger's gate resistance added |
| ground-path | the common-mode μ with 0 to 0.5 nH of ground on the core before the split under one change at a time, and on the core as built with each part of its damping taken out |
| split | the lna deck in gain 00 against the core before the cascode split, at every corner |

## Benches

| Bench | Configuration | Kind | Figures |
|---|---|---|---|
| cal | holdtune | command, scripts/cal.py | cycles, code, gain_db, best_gain_db, loss_db, power_mw |
| lna | holdtune | deck | nf_db, s11_db, mu_min, mu_common_min, gain_db, power_mw |
| bank | holdtune | deck with scripts/tank.py | range_pct, step_pct, reversals |
| ground | holdtune | deck with scripts/modes.py | mu_common_ground_min, mu_ground_min over 0 to 0.5 nH of ground and gain 00 and 11, with the worst condition |
| modes | holdtune | deck with scripts/modes.py | step_error_01_db, step_error_10_db, step_error_11_db, s11_modes_db, nf_11_db, phase_spread_deg, code_loss_modes_db |
| mode_change | holdtune | deck with scripts/envelope.py | settle_to_11_ns, settle_to_00_ns, the steps' levels |
| psrr | holdtune | deck, 30 mismatch samples | rejection_db in gain 00, rejection_11_db in gain 11 |
| comp | holdtune | deck, 30 mismatch samples | offset_mv at 0.74, 0.9 and 1.06 V, tdec_ns |
| iip3 | holdtune | deck | iip3_dbm |
| detector | holdtune | deck, recorded | slope, settling, ripple, pedestal, droop, lose bias |
| decide | holdtune | deck, recorded | threshold of vnew against vbest |
| model | holdtune | command, scripts/model_bench.py | gain_error_db and its code, residual_db, the chosen code, the fitted parameters, and the model's noise figure, S11 and supply coupling beside the transistors' |
| logic | holdtune | command, scripts/logic_bench.py | failures, unknown_outputs |
| flow | holdtune | command, flow/run.py | route_violations, slow_slack_ns, fast_slack_ns |
| core | lna_core | deck | nf_db, gain_db, s11_db (worst from 2.4 to 2.5 GHz), mu_min, and in gain 11 step_error_11_db and s11_11_db |
| bank | cap_bank | deck with scripts/tank.py | range_pct, step_pct, reversals |

The noise figure is referred to a source at 290 K at every corner. The 50 Ω source resistors
are noiseless, and benches/noise_figure.ctl adds their noise at 290 K from the gain of each
side. The same recipe is checked on a matched 3 dB pad of known noise figure (row
noise_figure_reference of the project's own configuration). ngspice has no periodic noise
analysis, so noise is taken from .noise with the logic at rest.

The comparator is the first instance of the top level and of the comp and decide decks, so a
mismatch sample's comparator draws are the same in all three. The lna deck gives the least μ
of the differential two-port (the row) and of the common-mode two-port. The bank code lines
take the parameter code in benches/codes.inc, which every deck steps with alterparam.

The model bench builds model/holdtune.py, one side of the circuit as its nodal equations,
from block runs at the corner: the drawn core's small-signal equivalent fitted to its own
port currents and its noise, the bank at each code, the coils, the loads and bias feeds,
the detector's held level against gain, the decision threshold of one decision fired from
reset (benches/decide.sp), which is lower than the threshold that the search meets, and the
best hold's drift over a search with the comparator in place
(benches/model/droop.sp). It then compares the model's gain at 2.4 GHz with the whole
circuit's on transistors at every code and prints the worst code's error, and replays the
search over 200 tank shifts within ±8% (seed 2024) with the comparator offset at 17 values
from -4 to +4 mV. The halves' mismatch for the supply coupling is the largest of the supply
rejection's 30 samples at tt (model/halves_mismatch.toml, written by `make psrr-mismatch`).
doc/datasheet.rst gives the model's equations and its fitted parameters at each corner, with
the model's chosen code beside the cal transient's.

The logic's testbench (benches/logic/holdtune_cal_tb.sv, Verilator) checks every cycle of
the search against a replay of its rule over 191 cases written by scripts/logic_cases.py:
the model's gain curves at 16 tank shifts with slopes of 11 to 13 mV/dB, each with offsets
of -4, 0 and +4 mV and held errors of -1, 0 and +1 mV, and hand-made ties, steps near the
lose bias, peaks on either end of the bank, flat levels and a comparator stuck at 0 or 1.
The reset test (benches/logic/reset_tb.sv, Icarus) asserts rst_n before, during and after
40 searches while win is unknown or toggling, and counts every output that is X or Z after
a release. An unknown win reads as a loss in the logic, so the test cannot show an X on win
reaching the stored code. The flow (flow/config.mk, flow/holdtune_cal.sdc) runs the stock
OpenROAD flow on holdtune_cal at 100 MHz with slow and fast Liberty corners, and
flow/run.py times the routed design at each corner alone with a 5% derate. win arrives
3.9 ns after the falling clock edge, the comparator's decision time at ss_hot for 1 mV, and
cmp_en must settle within half a period, before the comparator fires. The path from win to
the stored code then sets the slow corner's slack. Both corners
use the flow's one nominal parasitic extraction, because the platform's extraction rules
have only one corner.

### CI time

Wall time of each bench run (one ngspice thread each), read from the run folders of the
`.ci/run` of 2026-12-25 11:31 UTC (commit db5b065), with the models configuration on six
cores and the drawn blocks' configurations one after another on two: cal 11.3 to 11.4 min
per corner on the joined extraction (its transient 679 to 686 s), lna 14 to 20 s, ground
20 to 33 s, modes 19 to 27 s, mode_change 91 s at ss_cold, psrr 11 to 19 s and comp 13 to
18 s per sample (30 samples each), iip3 4.4 min and model 2.9 to 3.2 min per corner. The
spec rows of holdtune took 15.5 min and its planted faults 13.4 min, the comparator fault's
and its clean copy's calibrations the longest. The drawn blocks' configurations took
16 min in all, the comparator's 30 samples on its own extraction 9.1 min of it. `make cal`
took 12.4 min (its transient 664 s), and `make test` 29.9 min. In all, `.ci/run` took
42 min 16 s of wall time in a fresh clone with an empty HOME and the machine otherwise
idle, 12 minutes over the 30 that CI aims at. Three calibration transients lie one after
another on its path (`make cal`, the row calibration_typical and the comparator fault),
and each grew from 436 s, with the core and bank the only drawn blocks (commit a75bdfc,
28 min 18 s in all), to 664 to 686 s with every block drawn. That growth is not traced
yet (doc/design_notes.rst, "CI time with every block drawn"). The recorded calibration runs
take about 5 to 7 min each on the schematic blocks.

The last `.ci/run`, of 2026-12-26 01:33 UTC (commit 2944e71, whose circuits, layouts,
benches and configurations are those of db5b065), in a fresh clone with the specification's
lock beside it, an empty HOME and the machine otherwise idle, passed in 34 min 41 s of wall
time, 4 min 41 s over the 30 that CI aims at. In it the spec rows of
holdtune took 12.3 min and its planted faults 11.0 min, and the comparator's 30 samples on
its own extraction 6.8 min. The figures of the section Results are those of 2026-12-25; this
run ended on the same code at tt (code 4, 0.464 dB) and with the same verdicts.

## Documents

- doc/datasheet.rst: pins, operating conditions, the sequence, every row at every corner, the model, mismatch, crossings and the drawn blocks
- doc/design_review.rst: the findings of the plan's review, of the first cut's and of the signed-off IP's, and the test or run that covers each
- doc/input_network.rst: gate and source coils from the match and noise equations, and stability
- doc/design_notes.rst: design failures met, with cause and fix
- runs/README.md: the recorded runs and their figures
