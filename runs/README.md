# Recorded runs

These runs carry no locked row, or run at conditions outside the corners of the
configuration, or take too long for CI. Each is a make target that writes what `signoff sim`
prints to a file here named after the target, headed by the run's date. runs/recorded.toml
holds their benches, the three crossings as extra corners, and two rows of the project's own
that judge the mismatch runs. Every block is drawn, and the runs made since 2026-12-25
09:00 UTC simulate each from its joined extraction, as signoff/holdtune.toml does: detector,
decide, decide-mismatch, comp-corners (the comparator alone, on signoff's own extraction),
crossings, lose-bias, offset-samples and offset-limit; each file gives its date. The
calibration transients of hold-start, supply-steps, power-up and crossings-cal run on the
schematic blocks (`--schematic`) and were not made again; they describe the whole circuit
before the comparator, the detector and the bias were drawn, and crossings-cal and
power-up, made after the core's cascode split on 2026-12-25, its core and bias too.
hold-start also predates the split. psrr-mismatch, stability-margin, core-transient,
ground-path and split were made after the split with the core and bank drawn and the other
blocks as schematics; the rows they bear on are the core's, which the three new layouts do
not touch, and the configuration runs the supply rejection's samples on every drawn
block. extraction (the netlists against one another) and core-rc (the lna_core
configuration holds the rc extraction at every corner) still describe the core before the
split. Every run here holds the lose-bias capacitor at the rules' least MIM, as built.

## Detector

`make detector`, nominal devices, the drawn detector and bias with the followers' isolated
well in place.

| Figure | Target | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| slope at the 24 dB gain floor (mV/dB) | ≥ 12 | 12.1 | 12.0 | 12.9 | 12.4 |
| settling of the held level after a 20 mV step (ns) | ≤ 9 | 6.9 | 8.8 | 8.1 | 5.5 |
| held error 10 ns after the step (mV) | < 1 | 0.26 | 0.62 | 0.48 | 0.08 |
| ripple on venv at 4.8 GHz (mV) | < 1 | 1.07 | 0.86 | 1.03 | 1.41 |
| ripple on vnew while tracking (mV) |  | 0.15 | 0.07 | 0.06 | 0.31 |
| pedestal difference of the branches (mV) | < 1 | 0.001 | 0.001 | 0.001 | 0.002 |
| droop of vbest over 640 ns, gate stand-ins (mV) | < 1 | 0.62 | 0.43 | 0.48 | 1.08 |
| lose bias (mV) |  | 2.75 | 2.58 | 2.58 | 2.94 |
| venv at the gain floor (V) | 0.6 to 1.1 | 0.91 | 0.84 | 0.76 | 0.98 |
| load on each tank side (kΩ) |  | 12.1 | 12.7 | 12.4 | 11.4 |

The slope at ss_hot is 11.99 mV/dB, which rounds to the target but lies under it. The
source followers meet every other target but the ripple on venv, which is 0.86 to 1.41 mV
at twice the tone, and the droop at ff_cold. A 1.5 pF smoothing capacitor left the ripple
unchanged, so it does not come from the follower's discharge. The switch and hold
capacitor filter it, and the held level carries at most 0.31 mV. On the schematic blocks
the ripple was 0.91 to 1.56 mV, the droop at most 0.56 mV and the lose bias 2.23 to
2.47 mV. The drawn detector adds the switches' and dummies' junctions on the holds, which
raise the droop with the deck's gate stand-ins, and 0.39 fF from the lose plate's
connection to vnew, which raises the lose bias by about a sixth (doc/design_notes.rst,
"Drawn detector"). The drawn block also loads each tank side with 11.4 to 12.7 kΩ against
14.4 to 17.4 kΩ. The lose bias is the step that the rules' least MIM (2.1 fF) and its
wiring put on the 1 pF new hold; the plan's 4 to 6 mV was the target of the 4.6 fF
capacitor before it, and the bias is now chosen by the model (section "Lose bias"). The
deck's droop hangs two 4/0.5 µm gates with source and drain at ground on the holds; with
the comparator itself on them, the model bench's droop deck reads the drift of a search
(section "Lose bias"). The comparator never fires in this deck, so the settling is that of
holds that no decision has kicked.

## Decision threshold

`make decide` gives the threshold of the held new level against the held best, as the
difference of their venv levels, through the real detector branches and comparator, on
nominal devices, at the corners and the crossings. The deck fires the comparator once, from
reset, so neither hold carries an earlier decision's kickback; in the search each decision's
kickback lifts the held best after it samples, so the threshold that the search meets is
larger, and no run here measures it. `make decide-mismatch` repeats it on 30
mismatch samples at ss_hot and ff_cold. The project's row decide_mismatch of
runs/recorded.toml asks every sample to keep the threshold above zero, so that the held
best never falls, and under 9 mV, the code-loss budget of 0.75 dB at 12 mV/dB.

| Corner | Threshold (mV) | Lose bias (mV) | Difference (mV) |
|---|---|---|---|
| tt | 2.55 | 2.75 | -0.20 |
| ss_hot | 2.45 | 2.58 | -0.13 |
| ss_cold | 2.43 | 2.58 | -0.15 |
| ff_cold | 2.58 | 2.94 | -0.36 |
| ff_hot_low | 2.43 | 2.66 | -0.22 |
| ss_cold_bcs | 2.44 | 2.66 | -0.22 |
| ff_hot_wcs | 2.70 | 2.85 | -0.15 |

On nominal devices the threshold sits 0.13 to 0.36 mV below the lose bias (the detector
deck's, `make detector` and `make crossings`) at every corner and crossing, inside the 1 mV
that the plan allows. On the schematic blocks it was 1.83 to 2.07 mV, and with the 4.6 fF
capacitor before the least MIM 4.24 to 4.41 mV at the corners.

`make decide-mismatch`:

| Corner | Least (mV) | Greatest (mV) | Sigma (mV) |
|---|---|---|---|
| ss_hot | 0.63 | 3.74 | 0.82 |
| ff_cold | 0.54 | 4.02 | 0.89 |

Every sample keeps the threshold above zero and under 9 mV, so the row decide_mismatch is
met at both corners. On the schematic blocks three samples fell under zero (sample 18 at
both corners, -0.20 and -0.52 mV, and sample 19 at ff_cold); the drawn blocks raise the
nominal threshold by about 0.6 mV, and their comparator, simulated from its joined
extraction, draws its mismatch from other devices than the schematic's, so the samples'
offsets differ from those runs. The least-MIM capacitor was chosen for the least code loss
with the offset anywhere within ±4 mV, which puts the threshold anywhere from about -1.5 to
+6.5 mV.

## Lose bias

`make lose-bias` runs the model bench at the corners and crossings on the extracted core
and bank, then scripts/lose_bias.py moves every corner's decision threshold by the same
step, as a change of the lose-bias capacitor would, and takes the worst code loss over the
bench's 200 tank shifts and 17 comparator offsets from -4 to +4 mV, with each corner's
drift of the best hold over a search. The drift comes from the model bench's droop deck,
with the comparator on the holds in its precharge: at the corners it is -0.07 to +0.24 mV,
and at the hot crossings the hold rises, by 0.60 mV at ff_hot_low and 0.47 mV at
ff_hot_wcs, against a win. The threshold that the scan moves is the decide deck's, of one
decision from reset; the search's own threshold is larger (section "Decision threshold"),
and the scan does not take that.

| Threshold moved by (mV) | -3.00 | -2.00 | -1.75 | -1.50 | -1.00 | -0.50 | 0 (as built) | +1.00 | +2.00 | +2.50 |
|---|---|---|---|---|---|---|---|---|---|---|
| worst loss (dB) | 1.226 | 0.637 | 0.509 | 0.513 | 0.580 | 0.623 | 0.640 | 0.929 | 0.929 | 0.946 |

The build, with the rules' least MIM as the lose-bias capacitor, gives 0.64 dB, worst at
ss_cold_bcs. The least, 0.51 dB, lies 1.75 mV lower, where the capacitor would have to be
under half the rules' least. On the schematic blocks the build gave 0.61 dB and the least
0.49 dB, 1 mV lower; the drawn detector's wiring added about 0.4 mV to the lose bias and
0.6 mV to the threshold. The 4.6 fF capacitor before the least MIM sat about 2.4 mV above
the schematic's build, where the worst was 0.97 dB on the core before the split. Below
about 2 mV less than the build, an offset of +4 mV in a win's favour lets the held best
walk down past the peak, and the loss grows fast.

## Calibration at the offset limit

`make offset-limit` copies the tree and the built blocks twice into build/offset-limit and
applies runs/offset/plus4.patch or runs/offset/minus4.patch to each copy: a 4 mV source in
series with the comparator's vnew input, in a win's favour (plus4) or against it (minus4).
It then runs the whole-circuit calibration on the drawn blocks (fingers joined by m) at the
corners and crossings. The product's netlist holds no such source.

| Corner | Best code | +4 mV: code | loss (dB) | -4 mV: code | loss (dB) |
|---|---|---|---|---|---|
| tt | 6 | 6 | 0 | 4 | 0.464 |
| ss_hot | 2 | 2 | 0 | 2 | 0 |
| ss_cold | 3 | 2 | 0.038 | 2 | 0.038 |
| ff_cold | 10 | 10 | 0 | 8 | 0.507 |
| ff_hot_low | 10 | 10 | 0 | 7 | 0.842 |
| ss_cold_bcs | 10 | 10 | 0 | 8 | 0.518 |
| ff_hot_wcs | 2 | 2 | 0 | 2 | 0 |

Every run ends in 52 cycles within 0.85 dB of the best code, inside the row code_loss
(at most 1 dB). With +4 mV in a win's favour each search ends on the best code or, at
ss_cold, on its neighbour 0.038 dB below. With -4 mV against a win the single decision's
threshold rises to about 6.4 mV, and the search's is larger still; the search stops up to
three codes below the peak where the gain curve is flat. The worst is ff_hot_low, 0.84 dB,
where the detector's slope is lowest (11.4 mV/dB) and the best hold rises by 0.6 mV over a
search, against a win. The model's residual over the same offsets is at most 0.64 dB, and
0.60 dB at ff_hot_low, so there the transistors lose 0.24 dB more than the model, which
takes the single decision's threshold and not the search's larger one (doc/datasheet.rst,
"Model"). These are the results of these runs, not a bound. On the schematic comparator,
detector and bias the worst was 0.50 dB at tt; the drawn detector raised the threshold of
one decision by about 0.6 mV.

## Comparator offset at the corners

`make comp-corners` runs the comp deck on the drawn comparator alone (signoff/comparator.toml,
signoff's own extraction, each finger its own transistor with its own mismatch draw) on 30
samples at ss_hot and ff_cold. The deck finds the offset at 0.74, 0.9 and 1.06 V of common
mode. The detector holds 0.76 to 0.98 V at the gain floor over the corners, about 0.84 V at
ss_hot and 0.98 to 1.0 V at ff_cold.

| Corner | 0.74 V | 0.9 V | 1.06 V | Decision, 1 mV past the trip point |
|---|---|---|---|---|
| ss_hot | -1.52 to 1.29 mV | -1.76 to 1.45 mV | -2.38 to 2.23 mV | 4.31 to 4.37 ns |
| ff_cold | -1.45 to 1.21 mV | -1.52 to 1.29 mV | -1.84 to 1.52 mV | 1.77 to 1.80 ns |

At ss_hot the worst offset at its own held levels is 1.76 mV, and the 2.38 mV at 1.06 V
lies at a level that corner does not reach. At ff_cold the worst is 1.84 mV. The
configuration's row comparator_offset_drawn holds the same deck at tt (worst 2.07 mV). On
nominal devices the drawn comparator carries 0.27 to 0.35 mV of offset of its own (`make
crossings`), from the inputs' unequal capacitance to the tail (doc/design_notes.rst,
"Comparator layout and the comp deck's time"). The decision at ss_hot, 4.37 ns at most,
is the comparator's alone with a 5 fF load on win, and lies inside the 5 ns from the
falling clock edge to the logic's next rising edge. On the schematic the decision took
3.81 to 3.88 ns there and the offsets reached 3.40 mV at 1.06 V.

## Calibration with the best hold started at 0 V and at VDD

`make hold-start` starts vbest at 0 V and at VDD with an initial condition, at tt.

| Start | Code | Gain (dB) | Best (dB) | Loss (dB) | Cycles |
|---|---|---|---|---|---|
| 0 V | 7 | 25.49 | 25.56 | 0.075 | 52 |
| VDD | 7 | 25.49 | 25.56 | 0.075 | 52 |

Both branches track the envelope in reset, so both starts end on the same code. The
blocks here are schematics, whose best code at tt is 8; with the 4.6 fF lose capacitor
both starts had ended on code 6 with 0.50 dB.

## Calibration with a disturbed supply

`make supply-steps` steps VDD by 10 mV in 1 ns, or ramps it by 20 mV over 30 ns, at 287 ns,
after code 7's sample closes and before code 8 is compared, at tt.

| Disturbance | Code | Loss (dB) | Cycles |
|---|---|---|---|
| +10 mV step | 7 | 0.075 | 52 |
| -10 mV step | 7 | 0.075 | 52 |
| +20 mV ramp | 7 | 0.075 | 52 |
| -20 mV ramp | 7 | 0.075 | 52 |

The hold capacitors return to VDD, so both held levels move with venv, and no decision
changes: every run ends on code 7, as the undisturbed runs of `make hold-start` on the same
schematic blocks.

## Calibration from power-up

`make power-up` ramps VDD over 10 ns, then applies the 100 µA reference, and releases rst_n
0.55 µs later, the least delay that the README states. The plain run of the same bench
beside it starts from the operating point.

| Corner | Run | Code | Gain (dB) | Loss (dB) | Cycles |
|---|---|---|---|---|---|
| ss_cold | plain | 4 | 25.69 | 0.040 | 52 |
| ss_cold | from power-up | 4 | 25.69 | 0.040 | 52 |
| ss_hot | plain | 3 | 24.64 | 0.356 | 52 |
| ss_hot | from power-up | 3 | 24.64 | 0.356 | 52 |

The gate feeds have settled by the release, and both runs end on the same code. The
cascode gate rail's 455 Ω feed settles in nanoseconds, far inside the gate feeds' time.

## Calibration on mismatch samples

`make offset-samples` runs the whole-circuit calibration at ss_hot on mismatch samples 1 to
18, every block drawn. The comparator is the first instance in both the top level and the
comp and decide decks, so each sample's comparator has the offsets that the whole
circuit's comp deck finds for it on the joined extraction. Every device of the circuit
carries its own mismatch draw.

Every sample ended in 52 cycles, on code 1 or 2, with a code loss of 0 to 0.337 dB and a
gain of 23.67 to 24.12 dB (row calibration_mismatch of runs/recorded.toml, at most 1 dB).
On the schematic blocks and the core before the cascode split the samples had ended on
code 3 or 4 with 0 to 0.365 dB; the drawn blocks put the best code lower (code 2 at ss_hot
on nominal devices, `make lose-bias`).

## Halves' mismatch for the model

`make psrr-mismatch` runs the supply rejection's 30 mismatch samples at tt on the extracted
core and bank, as the row supply_rejection does, and adds each sample's figures from its
run log: the rejection, the supply's coupling into one side, and the halves' mismatch,
100 |v(outp) - v(outn)| / |(v(outp) + v(outn))/2 - 1| for 1 V on VDD. scripts/halves_mismatch.py
writes the largest, 25.9% on sample 11, with the mean (11.4%) and sigma (6.3%), to
model/halves_mismatch.toml, which the model bench reads. Sample 11 is also the worst
rejection, 55.44 dB in gain 00, and the model with that mismatch gives 55.3 dB at tt. The
center-tapped tank coil cut the supply's coupling into one side from -1 to -19 dB, so the
same difference between the halves is now a far larger share of it (1.6% on the separate
coils). Gain 11's rejection is 51.74 dB at its worst sample (12).

## Core transient

`make core-transient` drives the whole circuit with the -25 dBm tone in transient, at the
highest-gain code, with the core and bank extracted, and compares the output with the AC
gain at the same code.

| Corner | Code | Swing per side (mV) | Transient gain (dB) | AC gain (dB) | Difference (dB) |
|---|---|---|---|---|---|
| tt | 6 | 153 | 24.65 | 24.68 | -0.023 |
| ss_hot | 3 | 145 | 24.22 | 24.25 | -0.028 |
| ss_cold | 3 | 161 | 25.10 | 25.13 | -0.028 |
| ff_cold | 10 | 162 | 25.13 | 25.15 | -0.022 |

The swing stays under the 250 mV per side that the cascode allows, and the transient gain
is within 0.03 dB of the AC gain, so the tone is small-signal at every corner.

## Stability margin

`make stability-margin` adds a capacitor from each output to its own input in the lna
deck, with the core and bank extracted. The extraction itself finds no capacitance between
them.

| Corner | Added | Gain (dB) | Worst S11 (dB) | Least μ | Least μ, common mode |
|---|---|---|---|---|---|
| tt | none | 24.68 | -13.7 | 1.0034 | 1.0037 |
| tt | 10 fF | 23.92 | -11.0 | 1.0030 | 1.0035 |
| tt | 100 fF | 18.36 | -2.8 | 1.0018 | 1.0030 |
| ss_hot | none | 24.25 | -13.5 | 1.0027 | 1.0028 |
| ss_hot | 10 fF | 23.58 | -11.0 | 1.0021 | 1.0027 |
| ss_hot | 100 fF | 18.16 | -2.9 | 1.0002 | 1.0023 |
| ss_cold | none | 25.13 | -13.9 | 1.0024 | 1.0029 |
| ss_cold | 10 fF | 24.34 | -11.2 | 1.0018 | 1.0027 |
| ss_cold | 100 fF | 18.55 | -2.7 | 1.0001 | 1.0024 |
| ff_cold | none | 25.15 | -14.2 | 1.0038 | 1.0054 |
| ff_cold | 10 fF | 24.35 | -12.1 | 1.0037 | 1.0053 |
| ff_cold | 100 fF | 18.60 | -2.5 | 1.0023 | 1.0043 |

μ stays above 1 in both the differential and the common-mode two-port, even where the
coupling has already destroyed the match and taken 6 dB of gain.

## Crossings

`make crossings` runs each block's shortest bench once at the crossings that the
specification's ranges allow, which runs/recorded.toml adds as corners, and `make
crossings-cal` runs the whole-circuit calibration there on the schematic blocks. The
comparator is run on nominal devices there.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.14 V | 85 °C | bcs |
| ss_cold_bcs | ss | 1.14 V | -40 °C | bcs |
| ff_hot_wcs | ff | 1.26 V | 85 °C | wcs |

| Figure | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|
| gain at 2.4 GHz (dB) | 24.11 | 24.83 | 24.63 |
| noise figure (dB) | 1.37 | 0.89 | 1.31 |
| worst S11 (dB) | -13.2 | -14.0 | -12.9 |
| least μ | 1.0050 | 1.0045 | 1.0020 |
| least μ, common mode | 1.0046 | 1.0047 | 1.0028 |
| least μ, common mode, 0 to 0.5 nH of ground, gain 00 and 11 | 1.0033 | 1.0031 | 1.0021 |
| worst gain step error, gain 01 to 11 (dB) | +0.033 | -0.080 | -0.071 |
| noise figure in gain 11 (dB) | 5.81 | 4.32 | 5.59 |
| worst S11 over the modes (dB) | -13.1 | -13.9 | -12.9 |
| phase spread over the modes (°) | 6.4 | 4.4 | 6.8 |
| best code above the gain-00 code, worst mode (dB) | 0 | 0 | 0.121 |
| envelope settled after the enables step, 111 to 000 and back (ns) | 5.8, 5.4 | 6.3, 5.8 | 5.8, 5.4 |
| tuning range (%) | 8.17 | 8.13 | 8.59 |
| tuning step (%) | 1.34 | 1.33 | 1.40 |
| detector slope (mV/dB) | 11.4 | 12.9 | 11.4 |
| detector settling (ns) | 6.6 | 6.9 | 7.2 |
| droop of vbest over 640 ns, gate stand-ins (mV) | 1.58 | 0.58 | 2.06 |
| drift of vbest over a search, comparator in place (mV, + a fall) | -0.60 | +0.18 | -0.47 |
| decision threshold, one decision from reset (mV) | 2.43 | 2.44 | 2.70 |
| venv at the gain floor (V) | 0.943 | 0.762 | 1.060 |
| swing per side at -25 dBm (mV) | 143 | 156 | 152 |
| transient against AC gain (dB) | -0.022 | -0.025 | -0.019 |
| comparator offset on nominal devices (mV) | 0.35 | 0.35 | 0.27 |
| comparator decision (ns) | 3.17 | 3.24 | 2.60 |
| calibrated code (schematic blocks, before the three new layouts) | 10 | 11 | 3 |
| code loss (dB) | 0.395 | 0.148 | 0.330 |
| calibration cycles | 52 | 52 | 52 |

Every row of the specification, and every row of the gain step and the package's ground,
holds at the crossings. One of the plan's detector targets is missed at ff and 85 °C: the
slope falls to 11.4 mV/dB. The detector deck's gate stand-ins, with source and drain at
ground, read a droop of 1.58 and 2.06 mV over 640 ns there, but with the comparator itself
on the holds (the model bench's droop deck, `make lose-bias`) the hot hold rises over a
search, against a win. The calibration ended within 0.40 dB of the best code on the
schematic blocks (`make crossings-cal`, not made again with the three new layouts), and
within 0.85 dB with ±4 mV injected on the drawn ones (section "Calibration at the offset
limit"), so the crossings were not added as corners of the configuration. The slope's
miss stands in signoff/pending. The drift and threshold rows come from the runs of `make
lose-bias` and `make decide`.

## Own extraction against signoff's

`make extraction` runs three netlists of the core and bank side by side: the joined one
that signoff/holdtune.toml simulates (scripts/join_fingers.py: each drawn device's fingers
as one instance of the finger's width with m equal to the finger count, junction areas
and perimeters averaged, every capacitance kept), signoff's own extraction with each
finger its own transistor (stock), and the schematics. Each gets the lna and bank decks at
every corner, the calibration at tt and ss_hot, and the supply rejection's 30 samples at
tt. The core falls from 276 transistors to 5 devices and the bank from 151 to 28.

The lna and bank decks give the same figures on the joined and stock netlists at every
corner to every printed digit, so one line stands for both.

| Corner | Netlists | Code | Gain (dB) | NF (dB) | Worst S11 (dB) | Least μ | Least μ, common mode | Range (%) | Top step (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | joined, stock | 6 | 24.915 | 1.0904 | -12.979 | 1.0034 | 1.0021 | 8.439 | 1.379 |
| tt | schematic | 8 | 25.564 | 1.0381 | -14.016 | 1.0043 | 1.0032 | 9.317 | 1.463 |
| ss_hot | joined, stock | 3 | 24.477 | 1.3395 | -12.640 | 1.0027 | 1.0015 | 8.606 | 1.402 |
| ss_hot | schematic | 4 | 25.163 | 1.2688 | -12.723 | 1.0036 | 1.0020 | 9.432 | 1.480 |
| ss_cold | joined, stock | 3 | 25.246 | 0.8471 | -13.239 | 1.0024 | 1.0015 | 8.620 | 1.403 |
| ss_cold | schematic | 5 | 25.806 | 0.8015 | -15.164 | 1.0036 | 1.0023 | 9.461 | 1.485 |
| ff_cold | joined, stock | 11 | 25.395 | 0.8275 | -14.232 | 1.0039 | 1.0036 | 8.236 | 1.348 |
| ff_cold | schematic | 12 | 25.976 | 0.7895 | -15.178 | 1.0044 | 1.0050 | 9.182 | 1.439 |

The calibrations below were made with the 4.6 fF lose capacitor before the least MIM.

| Calibration | Code | Gain (dB) | Best code's gain (dB) | Code loss (dB) | Cycles | Transient (s) |
|---|---|---|---|---|---|---|
| tt, joined | 6 | 24.915 | 24.915 | 0 | 52 | 342 |
| tt, stock | 6 | 24.915 | 24.915 | 0 | 52 | 1493 |
| tt, schematic | 6 | 25.066 | 25.564 | 0.498 | 52 | 325 |
| ss_hot, joined | 1 | 23.962 | 24.478 | 0.515 | 52 | 324 |
| ss_hot, stock | 1 | 23.962 | 24.478 | 0.515 | 52 | 1388 |
| ss_hot, schematic | 3 | 24.805 | 25.163 | 0.358 | 52 | 306 |

The joined and stock netlists agree because the kit's model multiplies an m instance
exactly, and every wiring capacitance of the stock netlist is kept; the junction areas and
perimeters are averaged over the fingers, and their sum, which is what the model uses, is
unchanged. The transient on the joined netlist takes 1.05 to 1.06 times the schematic's
and 0.23 times the stock one's (the six transients ran two at a time on a shared
machine). The schematics give 0.56 to 0.69 dB more gain and a code one or two steps
higher, because their devices have less gate capacitance than their drawn fingers and no
wiring (doc/design_notes.rst, "Schematic devices against drawn fingers").

| Supply rejection, 30 samples at tt | Code | Least (dB) | Greatest (dB) | Sigma (dB) |
|---|---|---|---|---|
| joined | 6 | 64.65 | 71.05 | 1.75 |
| stock | 6 | 66.01 | 68.73 | 0.71 |
| schematic | 8 | 69.88 | 78.95 | 1.98 |

The kit gives the m copies of a joined device one draw of width and length, where the
stock netlist's fingers draw theirs apart and average them, so the joined netlist
overstates the halves' mismatch and reads a lower supply rejection. The row is a least
figure, so signoff/holdtune.toml keeps the joined netlist there, on the safe side.

## Core with resistance

`make core-rc` extracts the drawn core alone with resistance, as signoff/lna_core.toml
does, and runs its core deck with capacitance only (runs/lna_core_c.toml), with
resistance (signoff/lna_core.toml), with resistance and 25.4 Ω in series with each input
and cascode finger's gate (runs/lna_core_gate.toml, the estimate of doc/design_notes.rst,
"Gate feeds under resistance"), and at tt with the kit's RF device option on those fingers
(runs/lna_core_rfmode.toml). The core deck puts the schematic bank across the drawn core
and reads each figure at the bank's highest-gain code.

| Corner | Extraction | Code | NF (dB) | Gain (dB) | Worst S11 (dB) | Least μ |
|---|---|---|---|---|---|---|
| tt | capacitance | 8 | 1.091 | 24.867 | -13.90 | 1.0041 |
| tt | resistance | 8 | 1.176 | 24.732 | -13.80 | 1.0041 |
| tt | resistance, gate resistors | 8 | 1.193 | 24.721 | -13.85 | 1.0041 |
| tt | resistance, RF option | 8 | 1.120 | 25.565 | -12.99 | 1.0042 |
| ss_hot | capacitance | 4 | 1.339 | 24.406 | -12.76 | 1.0033 |
| ss_hot | resistance | 4 | 1.436 | 24.278 | -12.73 | 1.0034 |
| ss_hot | resistance, gate resistors | 4 | 1.455 | 24.268 | -12.78 | 1.0034 |
| ss_cold | capacitance | 5 | 0.847 | 25.152 | -14.14 | 1.0033 |
| ss_cold | resistance | 4 | 0.916 | 25.028 | -13.47 | 1.0029 |
| ss_cold | resistance, gate resistors | 4 | 0.930 | 25.019 | -13.51 | 1.0029 |
| ff_cold | capacitance | 12 | 0.826 | 25.406 | -14.54 | 1.0041 |
| ff_cold | resistance | 12 | 0.896 | 25.274 | -14.36 | 1.0042 |
| ff_cold | resistance, gate resistors | 12 | 0.910 | 25.265 | -14.40 | 1.0042 |

The wiring's resistance costs 0.07 to 0.10 dB of noise figure and 0.12 to 0.14 dB of gain, and the
gate resistors 0.014 to 0.019 dB more. Before the gate feeds were changed, resistance cost
0.20 dB of noise figure and 2 dB of S11 at tt (doc/design_review.rst, RV11). The RF option
changes the model's charge geometry as well as adding gate resistance, so its 0.83 dB more
gain is not a wiring effect, and it is recorded only.

## Common mode on a package's ground

`make ground-path` runs the ground deck (benches/ground.sp), which returns the IP's vss to
the bench ground through 0 to 0.5 nH, at tt and ss_cold. The first four conditions run on
the schematic of the core before the cascode split (commit e89997d, unpacked into a copy
with runs/ground-path/base.patch, which gives its fixture the ground port and the deck),
each with one change. The last three run on the drawn core as built, extracted, with one
part of the common-mode damping taken out in each. The file lists the least differential and
common-mode μ of each inductance and mode, with the frequency of the common-mode least.

| Condition | tt, 0.3 nH | tt, 0.5 nH | ss_cold, 0.3 nH | ss_cold, 0.5 nH |
|---|---|---|---|---|
| before the split, as it stood | 0.950 | -0.870 | 0.637 | -0.936 |
| source coils returned to the bench ground | 0.996 | 0.951 | 0.979 | 0.923 |
| 300 Ω between the cascode gates and their decoupled rail | 1.0023 | 1.0023 | 1.0019 | 1.0017 |
| rail decoupled to the bench ground as well | -0.956 | -1.003 | -0.984 | -1.057 |
| as built, least of gain 00 and 11 | 1.0026 | 1.0026 | 1.0021 | 1.0021 |
| as built with two separate tank coils | 1.0023 | 1.0022 | 1.0018 | 0.989 |
| as built without the source coils' common 3 Ω | 1.0026 | 1.0026 | 1.0021 | 0.986 |

The differential μ does not move with the inductance in any condition. On the earlier core the
cascode gates' return carries the loop: damping it removes the instability, and holding
it still against the bench makes it worse. On the drawn split core the gate lines' own
capacitance bypasses the gate damping, and each of the source coils' common resistance
and the tank's center tap is needed at ss_cold with 0.5 nH (doc/design_notes.rst, "Common
mode unstable on a package's ground"). The configuration's own rows hold the as-built
figures at every corner.

## Gain 00 against the core before the split

`make split` runs the lna deck at every corner on the core before the cascode split (commit
e89997d, its own layout drawn and extracted in a copy) and on the core as built in gain
00, both extracted.

| Corner | NF before (dB) | NF now (dB) | Gain before (dB) | Gain now (dB) | S11 before (dB) | S11 now (dB) | μ before | μ now | μ common mode before | μ common mode now |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.090 | 1.129 | 24.92 | 24.68 | -13.0 | -13.7 | 1.0034 | 1.0034 | 1.0021 | 1.0037 |
| ss_hot | 1.340 | 1.380 | 24.48 | 24.25 | -12.6 | -13.5 | 1.0027 | 1.0027 | 1.0015 | 1.0028 |
| ss_cold | 0.847 | 0.864 | 25.25 | 25.13 | -13.2 | -13.9 | 1.0024 | 1.0024 | 1.0015 | 1.0029 |
| ff_cold | 0.827 | 0.858 | 25.40 | 25.15 | -14.2 | -14.2 | 1.0039 | 1.0038 | 1.0036 | 1.0054 |

The split costs 0.12 to 0.25 dB of gain and 0.02 to 0.04 dB of noise figure in gain 00,
within the 0.3 and 0.1 dB that the gain step may take, mostly from the off segments' and
the longer row's capacitance on the middle node (149 fF of wiring a half against 114 fF).
The noise figure row keeps 2.62 dB of margin at its worst corner (ss_hot) against 2.66 dB
before, and the best code's gain 4.25 dB against 4.48 dB.
