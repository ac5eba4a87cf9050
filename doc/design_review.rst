Design review
=============

The plan was reviewed before design work against the specification and its locked limits,
and the first cut of the whole circuit was reviewed again once it stood as schematic
transistors (rows RV1 to RV8), the signed-off IP once more (rows RV9 to RV12), the
joined extraction with the rc core (row RV13) and the five drawn blocks (row RV15; that
review's RV14 and RV16 are not in this table yet). The plan of the modes beyond the
specification, a gain step and a second band, was reviewed before their design (rows M1 to
M5); M4 and M5 belong to the second band, which is not built yet. Each
finding below was worked as a concrete failing case, and the plan or the circuit was
changed as stated, or the finding stands open in ``signoff/pending`` under the name given. No limit of the specification was
eased. The last column names the test or run that covers the finding. Recorded runs are
make targets whose output is in ``runs/``, described in ``runs/README.md``. A run that is
still missing is also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A comparator offset of 4 mV in favour of the new level, with 1 mV of pedestal, lets
       each code past the peak win at ss_hot, so the held best walks down and the search
       ends 1.5 dB below the best code.
     - high
     - Every comparison is biased against a win by a lose bias, set by a capacitor ratio
       in the detector's new branch. It was first 5 mV, so that a false win could not lower
       the hold; since RV10 it is the rules' least MIM, about 2 mV, so a false win at the
       offset limit can lower the hold by up to about 2 mV a code, and the residual,
       worked from one decision's threshold from reset, estimates what that costs.
     - Row calibration_residual of the model bench: the search replayed over 200 tank
       shifts within ±8% with the offset at 17 values from -4 to +4 mV and the lose bias as
       built, worst loss 0.48 to 0.64 dB over the corners and crossings
       (``runs/lose-bias.txt``). Planted fault ``tests/faults/lose_capacitor_size.patch``
       against the same row. ``make offset-limit``: calibration with ±4 mV injected at every
       corner and crossing, worst 0.84 dB at ff_hot_low with -4 mV, where the model's
       residual is 0.60 dB. ``make offset-samples``: calibration at ss_hot on mismatch
       samples 1 to 18. Lose bias in the detector deck.
   * - DR2
     - Two followers on one node give about 0.7 V/V on the envelope, so at 21.5 dB of gain
       the detector slope is 7 to 9 mV/dB, too low for the code-loss budget.
     - high
     - Gain is held to 24 to 28 dB at every corner, which gives at least 12 mV/dB.
     - ``make detector``: slope at the 24 dB gain floor at every corner. Gain of the lna
       and cal benches at every corner.
   * - DR3
     - The gain target had no tank behind it. A 3 nH tank coil gives 37 dB and a tone that
       clips the cascode.
     - high
     - Tank coil of 1 nH and Q 10 with about 4.4 pF per side, mostly cap_cmim, and about
       1.5 pF switched per side.
     - Gain of the lna and cal benches at every corner. ``make core-transient``: the
       amplifier at -25 dBm, swing per side under 250 mV and gain within 0.5 dB of AC.
   * - DR4
     - An NMOS hold switch has no overdrive at the envelope level, and leaves 30% of a step
       after 10 ns at ss_cold.
     - high
     - Transmission-gate switches with dummies. The comparator works from 0.6 to 1.1 V of
       common mode.
     - ``make detector``: settling of the held level after a 20 mV step at every
       corner.
   * - DR5
     - The comparator's gate charge and kickback land on a floating hold but on a driven
       envelope node, which biases the decision by several millivolts.
     - high
     - Two matched sample-and-hold branches, so both comparator inputs are held capacitors
       of equal size behind equal switches.
     - ``make decide``: threshold of vnew against vbest through the real branches and
       comparator, equal to the lose bias within 1 mV.
   * - DR6
     - With sample low in reset the best hold starts at a leakage level that no later code
       can beat, so code 0 is applied.
     - high
     - Both branches track the envelope in reset, and the first code is always sampled.
     - Logic in the cal transient. ``make hold-start``: calibration with the best branch
       started at 0 V and at VDD.
   * - DR7
     - A hold returned to ground does not follow a supply sag, and 10 mV of sag moves the
       margin by 1 dB.
     - medium
     - Both hold capacitors return to VDD.
     - ``make supply-steps``: calibration with a 10 mV step and a 20 mV ramp on VDD in
       both signs.
   * - DR8
     - The gate feed filters settle over 0.15 to 0.6 us, which a bench started from the
       operating point never sees.
     - medium
     - A stated minimum delay from power-up to the release of rst_n, five time constants of
       the slowest feed filter.
     - ``make power-up``: calibration from power-up at ss_cold and ss_hot with rst_n at
       the stated delay, against the plain run.
   * - DR9
     - The logic raises done after 52 cycles whatever the analog blocks do, so the
       calibration rows cannot fail on an analog fault.
     - medium
     - The cal bench prints cycles only when done rises on a code within 1 dB of the best.
     - Planted fault ``tests/faults/comparator_inverted.patch`` against
       calibration_typical, which the joined extraction (RV12) makes a run of a few
       minutes. Aimed at the comp deck instead, the inverted comparator leaves the
       decision-time measure with nothing to find, so that run is void rather than a
       failed row, and the fault stays on the calibration. The logic's testbench runs the search with win stuck at 0
       and at 1, and the planted fault ``tests/faults/logic_best_not_stored.patch``
       fails row logic_bench.
   * - DR10
     - Range and step cannot both meet tight targets, because frequency goes as one over
       the square root of capacitance.
     - medium
     - Targets of 8.6% range and 1.4% step, with the definitions stated, and a fixed tank
       capacitance that is mostly cap_cmim.
     - Bank deck at every corner. Unit test of the step and range on a synthetic
       1/sqrt(C) ladder, ``tests/test_tank.py``. ``make crossings``.
   * - DR11
     - Mismatch rows and planted faults rerun benches and can push CI past its time.
     - low
     - 30 s a mismatch sample, and faults aimed at rows that run at one corner or on
       short benches (the model bench, about 90 s a corner, and the logic's testbench).
     - One whole signoff run with the time of each bench in the README, ``.ci/run`` in a
       fresh clone. The calibration transient on the extracted blocks, rerun by the
       comparator fault, kept CI near an hour until the joined extraction (RV12).
   * - R2-1
     - ngspice gives the 50 ohm source resistor the circuit's temperature, so at 85 C the
       noise figure is referred to 358 K and reads low. The suggested instance temperature of
       16.85 C does not cure it in ngspice 45, which reads it as 317 K.
     - high
     - The source resistors are noiseless, and ``benches/noise_figure.ctl`` adds their noise
       at 290 K from the gain of each side, at every corner.
     - Row noise_figure_reference of the project's configuration: the same recipe on a
       matched 3 dB pad at the corner's temperature, within 0.05 dB of its known noise
       figure.
   * - RV1
     - ``make cal`` fails on a fresh clone with an empty HOME, because the plot script
       imports matplotlib, which only the environment made by ``.ci/run`` had.
     - high
     - The Makefile makes the project's own Python environment in ``build/venv`` from
       ``requirements.txt``, puts it first on the path, and ``make cal`` and ``make test``
       depend on it. ``.ci/run`` runs ``make cal`` and then ``make test``, as the README
       gives them.
     - ``.ci/run`` in a fresh clone with an empty HOME.
   * - RV2
     - The least μ is 1.0025 near 20 GHz at ss_cold, and the drawn core's wiring could
       take it under 1. The common-mode half was not shown.
     - medium
     - None to the circuit, for the reason found. Above 6 GHz μ tends to 1/|S22|,
       because the output is the tank's capacitance, nearly lossless, and the gate coil
       makes the input nearly lossless too, while the feedback term |S12 S21| stays
       hundreds of times below 1 − |S11|². Capacitive wiring cannot take μ under 1
       there. The only cure is series loss in the tank capacitance, which by estimate
       costs about 1 dB of gain for 1% of μ. The lna
       deck now also gives the common-mode two-port's least μ at every corner.
     - Row stability on the extracted core at every corner (least μ 1.0024 to 1.0039).
       ``make stability-margin``: 10 fF and 100 fF from each output to its input, against
       none extracted, leave μ at or above 1.0002 while the match is lost first.
       Common-mode least μ 1.0015 to 1.0036 in every lna run.
   * - RV3
     - The comparator offset row was taken at 0.9 V of common mode and tt only, while the
       held level runs from 0.76 to about 1.05 V. Five samples gave 4.4 mV at 1.1 V.
     - medium
     - The tail was lengthened to 1 µm and the input pair widened to 160/0.5 µm, because
       the pair's current-factor mismatch at high common mode set the offset. The comp
       deck gives the worst offset at 0.74, 0.9 and 1.06 V.
     - Row comparator_offset (30 samples at tt on the whole circuit's joined extraction,
       worst 2.38 mV) and row comparator_offset_drawn of ``signoff/comparator.toml`` (the
       drawn comparator alone on signoff's own extraction, worst 2.07 mV). ``make
       comp-corners``: the drawn comparator alone on 30 samples at ss_hot and ff_cold,
       worst 1.76 mV at ss_hot's held levels (0.74 to 0.9 V), 1.84 mV at ff_cold, and
       2.38 mV at 1.06 V at ss_hot, a level that corner does not reach.
   * - RV4
     - The followers' isolated p-well was in no schematic, so its junction capacitance
       and leakage on venv were missing.
     - medium
     - The well is the kit's isolbox in the detector's schematic, its n ring on VDD, at the
       drawn ring's 15.3 × 14.1 µm, and the whole circuit simulates the drawn detector
       with the isolbox put back into its extraction.
     - ``make detector`` at every corner with the well in place. ``make isolbox-lvs`` (in
       ``make test``): the kit's KLayout LVS deck matches the drawn well against the
       schematic's isolbox, which signoff's LVS cannot read (``signoff/pending``,
       detector:lvs:detector).
   * - RV5
     - The detector's devices were diode-connected rectifiers, where the specification
       names a source follower, and the slope shortfall behind that was measured with the
       body at ground.
     - medium
     - Source followers with the drain on VDD and the body on the source in the isolated
       well. The slope is 12.0 to 12.9 mV/dB at the gain floor, so no departure from the
       specification remains.
     - ``make detector``: slope at every corner.
   * - RV6
     - The threshold of vnew against vbest was measured only on nominal devices. On a
       sample whose offset and kickback difference exceed the lose bias, a false win
       lowers the held best.
     - medium
     - The comparator change of RV3 narrowed the offset. Each sample must keep the
       threshold above zero and under 9 mV (0.75 dB at 12 mV/dB). With the 4.6 fF lose
       capacitor every sample held (2.1 to 5.9 mV at ss_hot, 1.9 to 6.2 mV at ff_cold).
       After RV10 the floor was missed on three samples of the schematic blocks; with
       every block drawn the threshold rose by about 0.6 mV and every sample holds.
     - ``make decide-mismatch``: 30 samples at ss_hot (0.63 to 3.74 mV) and ff_cold
       (0.54 to 4.02 mV), every block drawn. ``make offset-samples``: calibration at
       ss_hot on samples 1 to 18.
   * - RV7
     - The tuning range was 8.47% at ff_cold, and the drawn bank adds fixed capacitance.
     - medium
     - The fixed capacitors were cut to 31.6 µm, which recentres the range with the drawn
       blocks' wiring, and the unit set to 8.7 µm, which keeps the top step of the bank
       alone under 1.5%.
     - Rows tuning_range and tuning_step on the extracted bank and core at every corner
       (8.24 to 8.62%, top step 1.35 to 1.40%). Rows bank_tuning_range and the project's
       own bank_tuning_step of ``signoff/cap_bank.toml`` (8.73 to 9.07%, top step 1.44 to
       1.485%). ``make crossings``.
   * - RV8
     - The code-to-bit arithmetic was written three times.
     - low
     - The code lines take the parameter code in ``benches/codes.inc``, and every deck
       steps it with alterparam.
     - ``duplicates`` on the tree.
   * - RV9
     - The model joins the amplifier's simulated two-port with the bank's, coils' and
       loads' admittances, so its agreement with the transistors cannot fail on a wrong
       parameter: with both source coils at 0.9 nH the model followed the transistors
       within 0.003 dB.
     - high
     - The model is one side's nodal equations: the input network, the drawn core as a
       small-signal equivalent fitted to its own port currents, the tank of coil, bank,
       mixer and detector loads, the noise of every loss and of the channel, and the
       supply coupling through the halves' mismatch from the supply rejection's samples.
       Every parameter comes from a block run at the same corner; the decision threshold
       and the hold's drift come from decks in the search's timing with the comparator in
       place. The whole circuit's AC run is only compared with, and the project's own row
       model_tolerance holds the model within 0.2 dB.
     - Model bench at every corner (rows model_agreement and model_tolerance, the worst
       code's error printed, 0.03 to 0.06 dB at the corners and crossings,
       ``runs/lose-bias.txt``), with the model's chosen code beside the cal transient's
       in the datasheet. ``tests/test_model.py`` on the saved block data of
       ``tests/cases/model_tt``: a source coil 30% off gives 0.77 dB, over the 0.2 dB
       tolerance, and a tank coil 30% off or a halved g_m fail the locked 1 dB.
   * - RV10
     - The lose bias in the search's own timing (3.4 to 3.9 mV) sits under the
       specification's 4 mV offset limit, and costs more code loss than the offsets it
       guards against.
     - medium
     - The lose-bias capacitor is the rules' least MIM square (2.1 fF, 1.14 µm), which
       puts the threshold of one decision from reset through the branches and comparator
       at 1.8 to 2.1 mV on the schematic blocks and 2.4 to 2.7 mV with every block drawn,
       whose lose plate adds
       0.39 fF to vnew. The
       equation model's scan over the lose bias, with the offset anywhere within ±4 mV and
       each corner's drift, gave 0.58 dB as built against 0.97 dB with the 4.6 fF
       capacitor; its least, 0.48 dB at a threshold about 1 mV lower, would need half the
       least MIM. On the split core the scan gives 0.61 and 0.49 dB, and with every block drawn
       0.64 and 0.51 dB. An offset at the limit in a win's favour can now lower the held best by
       up to about 2 mV a code, which the README and the datasheet state.
     - ``make lose-bias`` (``runs/lose-bias.txt``): the scan on the model bench at the
       corners and crossings. ``make offset-limit`` (``runs/offset-limit.txt``): the
       calibration with +4 and -4 mV injected at the comparator's input by a patch applied
       to a copy, at every corner and crossing with every block drawn, worst loss
       0.84 dB. ``make decide`` and ``make decide-mismatch``: the threshold at every
       corner and crossing and on 30 samples at ss_hot and ff_cold. ``make offset-samples``.
   * - RV11
     - The extracted RF rows carried no resistance: both drawn blocks were extracted with
       capacitance only, the cascode gates were fed from one corner through thin Metal1
       bars, and the fingers' gate resistance was in no netlist. With resistance the core
       read NF 1.29 against 1.09 dB and S11 -12.2 against -14.2 dB at tt.
     - medium
     - The cascode gate bars are fed from both ends and the input gate bar along its row
       (``layout/lna_core.tcl``). ``signoff/lna_core.toml`` extracts the core with
       resistance and holds, beside the locked core noise figure, its own rows for the
       drawn core's gain, S11 and least μ. The fingers' gate resistance is a recorded
       estimate: 25.4 Ω in each input and cascode finger's gate adds 0.014 to 0.019 dB
       of noise figure. The kit's RF device option also changes the devices' width and
       length offsets, so it is recorded beside them and not used
       (``doc/design_notes.rst``, "Gate feeds under resistance").
     - ``lna_core`` configuration on the resistive extraction at every corner (NF 0.90
       to 1.44 dB, gain 24.28 to 25.27 dB, S11 -14.36 to -12.73 dB, least μ 1.0029, before
       the cascode split; 0.94 to 1.50 dB, 24.11 to 25.02 dB, -14.84 to -13.51 dB and 1.0031
       after it).
       ``make core-rc``: NF, gain, S11 and least μ with capacitance only and with
       resistance at every corner, with the gate resistors, and with the RF option at tt.
   * - RV12
     - CI took 56 minutes against its aim of 30, because signoff's extraction simulates
       each of the core's 276 fingers as its own transistor, and the comparator fault
       reruns the calibration transient of 25 to 27 minutes.
     - medium
     - ``scripts/join_fingers.py`` joins each drawn device's parallel fingers into one
       instance of the finger's width with m equal to the finger count, junction areas
       and perimeters averaged, every capacitance kept, and ``signoff/holdtune.toml``
       simulates the core and bank from it. The kit gives the m copies one draw of width
       and length, so the supply-rejection samples on the joined netlists overstate that
       part of the halves' mismatch; the row keeps the joined netlists because it is on
       the safe side (worst sample 64.65 dB joined against 66.01 dB stock, limit
       30 dB).
     - ``tests/test_join_fingers.py`` (a known netlist and a garbled one).
       ``make extraction``: joined against stock and schematic on the lna and bank decks
       at every corner, the calibration at tt and ss_hot, and the supply rejection at tt.
       ``.ci/run`` timed in a fresh clone with an empty HOME (24 min 41 s).
   * - RV13
     - The pseudo-differential pair's common mode was only just stable on an ideal ground
       (least common-mode μ 1.0015 to 1.0036), and unstable with the IP's ground returned
       through a package's bond: 0.988 to 0.997 with 0.1 nH, -0.41 at ss_cold with 0.3 nH,
       a negative resistance at the input near 8.4 GHz.
     - high
     - Three parts, none of which the differential signal sees. Every cascode gate line
       reaches the decoupled rail through its driver and a 330 Ω rppd, and neither the
       lines nor the drivers' supply is decoupled. The source coils return through a common
       3 Ω rsil, and the bias replica carries the same drop, so the input devices keep
       their current. The tank coil is one center-tapped coil with a coupling of 0.5, so
       the common mode sees a third of each half's inductance. On the core before the
       split, 300 Ω in the cascode gates' return alone held the common-mode μ above 1
       (schematic), but on the drawn split core the gate lines' own capacitance to vss and
       to the off lines bypasses it, and the rail's damping alone left 0.982 at ss_cold
       with 0.5 nH; the tail and the tapped coil close the rest. With the comparator,
       detector and bias drawn, their wiring between vdd and vss brought the rails'
       resonance with the bond closer and left 0.9933 at ss_cold with 0.5 nH; a fourth
       part, 1.9 pF in series with about 21 Ω between vdd and vss in the bias block,
       damps it. The datasheet states unconditional stability from 0 to 0.5 nH.
     - Rows common_mode_stability_ground and stability_ground: the ground deck
       (``benches/ground.sp``) at every corner with 0 to 0.5 nH in steps of 0.1 nH, gain
       00 and 11, every block extracted, least common-mode μ 1.0024 and differential
       1.0022. ``make ground-blocks`` (``runs/ground-blocks.txt``): ss_cold before the
       supply damping, with each new block from its schematic in turn. ``make ground-path`` (``runs/ground-path.txt``): the path on the earlier core, one
       change at a time, and the drawn core with each part of the damping taken out.
       ``make split`` (``runs/split.txt``): noise figure, gain, S11 and μ in gain 00
       beside the core before the split, at every corner.
   * - RV15
     - Each decision's kickback lifts the held best after it samples, so the search's
       threshold exceeds the decide deck's, taken from reset.
     - high
     - Open; the documents give the decide deck's figure as one decision's.
     - None yet (``signoff/pending``, search-threshold).
   * - M1
     - A mode change moves up to six gate lines between vss and the cascode gate rail; on
       the 10 kΩ feed the rail would dip to about 0.63 V and settle in 100 to 200 ns, and
       a line of its own per half would be no RF ground.
     - high
     - The rail is fed from VDD through 455 Ω with 4 pF of bulk decoupling (1.8 ns).
       Each segment group's gate line is shared by both halves and driven by an inverter
       from the damped rail. A reset in a low mode belongs to the logic, which does not
       drive the enables yet (``signoff/pending``, gain-step-logic).
     - Rows mode_change_to_11 and mode_change_to_00: the enables step from 111 to 000
       and back with the tone at the input, every corner, extracted, envelope within
       0.1 dB of its final value after 5.4 to 6.3 ns (``scripts/envelope.py``,
       ``tests/test_envelope.py``). Row mode_supply_rejection: gain 11 on 30 mismatch
       samples, beside the locked row in gain 00.
   * - M2
     - The steps are not width ratios: a tank segment's source admittance is
       (gm + gds)/(1 + gds·R_L), and with equal vdd segments gain 10 comes out -6.5 to
       -6.8 dB.
     - medium
     - The vdd segments are sized in turn at tt on the extracted core, 44.28, 48.48 and
       54.12 µm against the tank segments' 48 µm, which gives steps within 0.006 dB of
       20·log10(n/4) at tt. A first cut of one width missed gain 11 by 0.53 dB
       (``doc/design_notes.rst``). The tank's shift with the on segments is covered by
       the row on the gain-00 code.
     - Rows mode_step_01, mode_step_10 and mode_step_11 (limit ±0.5 dB), worst -0.064 to
       +0.072 dB over the corners; row mode_code, each mode's best code at most 0.028 dB
       above the gain-00 code. ``lna_core`` configuration: the drawn core alone's gain 11
       step and S11 with resistance.
   * - M3
     - Splitting the current adds the cascodes' partition noise, so gain 11's noise
       figure is about 4.4 dB at tt and 5.2 dB at ss_hot against a 4 dB target.
     - medium
     - The partition term is in the budget with the limit of 6 dB at every corner. The
       4.5 dB target at tt is missed (5.09 dB); narrower segments at the same current,
       the lever, were not taken.
     - Row mode_noise_figure: 4.17 to 5.85 dB over the corners (ss_hot), extracted.
   * - M4
     - At L1 the detector's slope is too low for the search.
     - high
     - Second band, not built yet (``signoff/pending``, second-band).
     - Planned: calibration at L1 at every corner, model residual at L1.
   * - M5
     - The band switch's off capacitance breaks rows met at 2.4 GHz.
     - medium
     - Second band, not built yet (``signoff/pending``, second-band).
     - Planned: bank deck at every corner with the band switch in place.
