Design failures
===============

Each failure met while the first cut was built is kept here with its cause and fix.

Bias current off by the finger geometry
---------------------------------------

A replica of 10 µm in one finger set 3.3 mA per half, although the width ratio to the
input device called for 4 mA. The narrow-width and finger-edge effects of the kit's model
differ between one finger and 80. The replica was redrawn with two fingers and sized by
simulation (7.2 µm), which gives 4.3 mA.

Input real part too low
-----------------------

Ls sized from ωT·Ls = 50 Ω (0.45 to 0.5 nH) gave an S11 of only -11 dB. The 80 fF pad
forms an L-section with the gate branch and lowers the real part by about a quarter. Ls
was raised to 0.7 nH, Lg lowered to 8.2 nH and the input device narrowed to 320 µm,
which gives -20.8 dB at tt.

Gate feed settled too slowly
----------------------------

The first gate feed (10 kΩ, then 20 kΩ) had a time constant of about 117 ns. It was
changed to 5 kΩ and 15 kΩ, which gives 90 ns at tt for 1.8% more noise from the feed.

Supply ripple rang the tank
---------------------------

With the bank's fixed capacitance returned to ground, the tank coil from VDD and that
capacitance formed a series resonance at 2.4 GHz, so ripple on VDD reached each output
17.7 dB larger. The rejection then rested entirely on the match of the two halves. The
fixed capacitance now returns to VDD, like the mixer load, and the outputs follow VDD.

Tuning step at the limit
------------------------

The first bank (unit 116 fF, fixed 3.1 pF a side) gave a range of 9.4% and a top step of
1.47%, too close to the 1.5% limit because frequency goes as one over the square root of
capacitance. The unit was cut to 108 fF and the fixed capacitance raised to 3.2 pF a side,
which gives 8.6% and 1.33% at tt and keeps the range centred on 2.4 GHz.

Shared control script loaded as a circuit
-----------------------------------------

The best-code search shared by the small-signal decks was first read with ngspice's
``source`` command, which loads the file as a new circuit and left the decks without
their sources. The script is now a ``.control`` block pulled in with ``.include``, and
ngspice runs the deck's control blocks in order.

Logic stepped two codes a search step
-------------------------------------

In the first whole-circuit transient the search stepped two codes every three cycles and
raised done after 26 cycles. The ADC bridge in front of the logic had thresholds at 30% and
70% of VDD, and reported an unknown level while the clock crossed between them. Verilog
takes both 0 to x and x to 1 as rising edges, so every clock edge counted twice. Both
thresholds now sit at VDD/2.

Detector slope below 12 mV/dB
-----------------------------

Two followers with their drains at VDD and their bulk at ground gave 11.2 mV/dB at tt and
11.1 mV/dB at ss_hot at the 24 dB gain floor, because the body effect holds their envelope
gain near 0.68 V/V. The first fix tied each drain to its gate as well as moving the bulk
into an isolated p-well on venv, which drew the follower current from the tank (a load of
3.3 kΩ a side) and made the detector a rectifier rather than a follower. The drain alone
was never needed. With the drain back on VDD and the body on the source in the isolated
well (the kit's isolbox in the schematic), the slope is 12.0 to 12.9 mV/dB at every corner,
the tank load falls to about 16 kΩ a side, and the held level settles in 8.4 ns at ss_hot.

Wide single-finger switches
---------------------------

A 24 µm single-finger PMOS switch measured 1.5 kΩ at ss_cold, more than a 16 µm one,
because the kit limits a finger to 10 µm. Every switch and follower is now split into
fingers of 4 to 8 µm.

Ripple read from uneven time steps
----------------------------------

A Fourier sum taken with ``meas integ`` over the simulator's uneven time steps overstated
the ripple on venv (1.52 mV against 1.28 mV). The detector deck now resamples to a uniform
grid and removes the DC level first.

Comparator offset set by its last decision
------------------------------------------

The set-reset latch first loaded the StrongARM outputs directly. Its input capacitance
depends on the stored state, so the previous decision moved the trip point by ±1.15 mV.
Two equal inverters on each side now sit between the StrongARM and the latch.

Comparator offset of 9 mV in the first cut
------------------------------------------

The first cut had a strong tail and small cross-coupled devices (4/0.13 µm). The tail
pushed the input pair into triode before regeneration, so the latch mismatch reached the
input with a gain of about 0.7, and the offset sigma was 9 mV. The tail was cut to
4 µm to limit the current, the input pair widened to 120/0.5 µm to work near weak
inversion, and the latch devices made wide and long. The latch NMOS sensitivity fell
to about 0.5.

Length mismatch of the PMOS latch
---------------------------------

With L = 0.25 µm the PMOS latch pair added 0.55 mV of offset through the kit's length
mismatch rather than its threshold mismatch. L = 0.4 µm brought the sigma from 1.09 mV
to 1.00 mV on the same ten samples.

Comparator offset grows near VDD
--------------------------------

With the inputs near VDD the short tail (4/0.13 µm) drew enough current to push the input
pair into strong inversion, where its current-factor mismatch adds to its threshold
mismatch. On 30 samples at tt the worst offset was 4.2 mV at 1.05 V of common mode against
2.1 mV at 0.76 V. Longer PMOS and NMOS latch devices changed nothing, which placed the
offset in the input pair. The tail is now 4/1 µm, which limits its current, and the pair
is 160/0.5 µm. The comp deck measures the offset at 0.74, 0.9 and 1.06 V, the ends and
middle of the held levels that the corners produce, and the worst of 30 samples is
2.8 mV. The decision for 1 mV past the trip point takes 2.5 ns at tt and 3.6 ns at ss_hot
near VDD, inside the 5 ns between the firing edge and the edge at which the logic reads it.

Mismatch draws depend on instance order
---------------------------------------

ngspice draws a sample's mismatch in the order in which instances are expanded. With the
hold capacitors ahead of the comparator in the comp deck, the same seed gave the comparator
another offset (2.3 mV against 0.5 mV on one sample), so a sample found in the comp deck
could not be found again in the whole circuit. The comparator is now the first instance of
the top level, the comp deck and the decide deck, so that a sample's comparator draws are
the same in all three. Instances placed after it do not change them.

Tuning range lost to the drawn wiring
-------------------------------------

The bank was drawn with its range at 8.80% at ff_cold on the schematic. With both blocks
extracted the whole circuit gave 7.88% at ff_cold, and the tank's centre fell by 1.7%,
because the drawn bank adds about 0.6 pF of wiring and the core and detector add fixed
capacitance on the tank. The fixed capacitors were cut from 32.35 to 31.6 µm, which
centres the range on 2.4 GHz again, and the unit was raised from 8.65 to 8.75 µm, which
gave 8.32 to 8.71% of range with a top step of 1.37 to 1.42% on the extracted blocks.

Tuning step of the bank alone
-----------------------------

With the 8.75 µm unit the drawn bank alone, across the tank coils and the core but without
the mixer load and the detector, had a top step of 1.504% at ss_cold against the project's
own row of 1.5%, because its tank carries less fixed capacitance than the whole circuit's.
The step from code 1 to 2 exceeded the step from 0 to 1, so bit 0 acts about 2% light,
most likely because the wiring at its switch does not shrink with it. The unit was cut to
8.7 µm, which gives a top step of 1.44 to 1.485% on the bank alone with a range of 8.73 to
9.07%, and 1.35 to 1.40% with a range of 8.24 to 8.62% in the whole circuit.

Range lost across the open switches
-----------------------------------

The first extraction of the bank gave only 7.59% of range at ff_cold alone. The switches'
interleaved drain and source stripes, each with full Metal1 and Metal2, coupled about
0.8 fF per finger (96 fF in all) across each open switch. Contacts now cover only the
middle 40% of each stripe, and Via1 and Metal2 sit only at the stripe's own end. The
coupling across bit 3 fell from 51 to 10.6 fF for a few ohms more per finger.

Input match lost to the drawn gate wiring
-----------------------------------------

The drawn core adds about 75 fF at each input gate, mostly metal over the gate and the
DC-block capacitor's bottom plate. At tt the worst S11 rose from -19.7 dB on the schematic
to -12.3 dB, with the best match moved down to 2.3 GHz. The off-chip gate coil was
retuned from 8.2 to 7.4 nH, which centres the match again (-12.5 to -14.1 dB worst across
the channel) and keeps the noise figure within 0.05 dB.

Coupling inside the drawn core
------------------------------

With vias along each whole strip, the input devices' neighbouring drain and source strips
faced each other on Metal2, which gave 105 fF from the middle node to the source and 66 fF
to the output. Drain vias now cover only the top half of each strip and source vias the
bottom half, which brings these to 58 fF and 36 fF.

Layout rule faults met while drawing
------------------------------------

- The straps that tie the core's cascode dummies to the tie ring stopped 0.02 µm short of
  the dummies' Metal1 (M1.b). They now overlap it by 0.5 µm.
- A via anchored to one end of a strip stops about half a via short of that end, so
  connections that started at the strip end missed it. They now overlap the strip by
  0.6 µm.
- The kit's Magic cap generator limits width and length to 30 µm and silently shrinks a
  45 µm DC-block capacitor. The core's script raises that limit for those two capacitors
  (45 × 45 µm is inside the kit's 5625 µm² per MIM), and the bank draws its 31.6 µm fixed
  capacitors through the cell maker, which does not apply the check.
- With its gates joined, a one-finger device leaves its unused far gate pad at 0.08 µm²,
  under the Metal1 minimum area (M1.d). Each such pad is extended outward by 0.28 µm.
- The unconnected Metal2 pads at the far heads of the bank's rppd were 0.133 µm², under the
  Metal2 minimum area (M2.d). The two far heads of each resistor are joined on Metal2 as
  well as Metal1.
- After the switches' via coverage was cut, their stripe extensions left a 0.08 µm gap to
  the shortened Metal2, which opened the switch drains and left an M2.b notch. The
  extensions now start closer to the device.
- The Metal2 pads of the via stacks on the split cascode's gate bars and on the line
  drivers' gates were 0.084 µm², under the Metal2 minimum area (M2.d). They are now drawn
  0.3 × 0.5 µm.
- The damping resistor was first placed by a corner of its GDS outline, but Magic's box for
  an rppd cell holds only its poly, so the EXTBlock hint drawn from that corner missed the
  body and LVS found no resistor. The resistor is now placed by its centre, with the hint
  0.18 µm around its poly.
- The vdrv well's tap stood 0.2 µm inside the well's edge, under the 0.24 µm of NW.e. It
  now stands 0.3 µm inside.

Source noise read at 317 K
--------------------------

The noise figure must refer to a source at 290 K at every corner. The 50 Ω source
resistors were first given an instance temperature of 16.85 °C, but ngspice 45 read their
noise as that of 317 K at every circuit temperature, 27 K too high. A separate resistor
with ``dtemp`` behaves as expected. The figure then read 0.09 dB low at ss_hot (1.16 dB
against 1.26 dB). The source resistors are now noiseless (``noisy=0``), and
benches/noise_figure.ctl adds their noise at 290 K from the gain of each side. The lna deck
runs the same recipe on a matched 3 dB pad at the corner's temperature, whose noise figure
is known, and the row noise_figure_reference holds the difference under 0.05 dB.

Calibration transient on the extracted blocks
---------------------------------------------

Magic extracts every drawn finger as its own transistor, so the core and the bank bring
276 and 151 transistors into the whole circuit, against a few dozen in the schematics. The
calibration transient on that netlist took 25 to 27 minutes a corner, five times the
schematic's, and CI took 56 minutes. A larger maximum time step changed nothing, because
the simulator's own step control set the step, and the KLU solver took 2 min 7 s against
1 min 59 s for 60 ns at tt, so the time goes into the transistor models rather than the
matrix. A first own extraction with the fingers merged by Magic (``ext2spice merge``)
ran at nearly the schematic's speed, but gave 1.5 dB less gain and 4 dB worse S11,
because a merged device is one instance with ng fingers, and the kit's model gives such an
instance about 28% less gate capacitance than the same fingers drawn apart.

``scripts/join_fingers.py`` now joins the fingers of Magic's own netlist into one instance
of the finger's width with m equal to the finger count, averaging the junction areas and
perimeters and keeping every wiring capacitance. The kit's model multiplies an m instance
exactly, so the lna and bank decks give the same figures on both netlists at every corner
to the printed digits, and the calibration at tt and ss_hot ends on the same code with the
same gain (``runs/extraction.txt``). The core and the bank drop to 5 and 28 devices, and
the transient takes 342 s at tt and 324 s at ss_hot against 1493 and 1388 s on the stock
netlist and 325 and 306 s on the schematic blocks (``runs/extraction.txt``).

The joined copies of a device share one draw of the kit's width and length mismatch, where
separate fingers average theirs, so the halves' mismatch is overstated on the joined
netlist. The row supply_rejection is a least figure, so that error is on the safe side: its
worst sample reads 64.65 dB on the joined netlist against 66.01 dB on the stock one, with
a spread of 1.75 against 0.71 dB (``runs/extraction.txt``, run of 2026-12-24 19:01 UTC,
extracted).

Schematic devices against drawn fingers
---------------------------------------

The core's schematic gives each device its total width with ng fingers, which is what the
layout's LVS compares. The kit's model gives such a device less gate and overlap
capacitance than its fingers drawn apart, and assumes pre-layout junctions, so the
schematic is not the drawn circuit's small-signal twin. At tt the schematic blocks give
25.56 dB at their best code (code 8), a noise figure of 1.04 dB and an S11 of -14.0 dB,
against 24.92 dB (code 6), 1.09 dB and -13.0 dB on the extracted core and bank, and the
bank's range reads 9.2 to 9.5% against 8.2 to 8.6% because the drawn wiring is missing.
Schematic figures, such as those of the recorded calibration runs, therefore read about
0.5 dB more gain and choose a code one or two steps higher than the drawn blocks. The
signed-off figures are those of the extracted blocks.

Gate feeds under resistance
---------------------------

The first drawn core fed each cascode's gate ring from one corner through 0.16 µm Metal1
bars, and tapped the input gate bar on Metal3 only. Extracted with resistance, the core
alone gave 1.29 dB of noise figure at tt against 1.09 dB with capacitance only, and an S11
of -12.2 dB against -14.2 dB (doc/design_review.rst, RV11). The cascode gate ring was then fed at both ends through via
stacks to a Metal5 bar that joins them under the decoupling capacitor, and the input gate
bar is tapped between every two source strips onto a Metal3 to Metal5 strap along the row.
With resistance the core then gave 0.90 to 1.44 dB against 0.83 to 1.34 dB with
capacitance only, gain 0.13 dB lower and S11 within 0.7 dB (``runs/core-rc.txt``, run of
2026-12-24, extracted). signoff/lna_core.toml signs the core's noise figure, gain, S11 and
least μ off on that extraction.

Since the cascode was split into segments, each of its cells is tapped at both gate bars
onto a Metal3 spine that meets its line's Metal5 track over the row. The split cascode has
84 fingers a half against 50, so the middle node's wiring capacitance rose from 114 to
149 fF a half, 26 fF of it to the vdd segments' drains, and the output's from 68 to 87 fF.
Extracted with resistance, the core gives 0.93 to 1.50 dB of noise figure, 24.12 to
25.13 dB of gain, an S11 of -13.5 to -15.0 dB and a least μ of 1.0031 over the four
corners (``signoff run signoff/lna_core.toml``).

Magic's extraction gives poly no resistance, so each finger's own gate resistance is
missing from it. The kit's RF option (``rfmode=1``) carries a gate resistance, but it also
changes the model's charge geometry (``dlq``, ``dwq``) and fringe capacitance (``cfrw``),
fitted to the kit's RF cells: on every input and cascode finger of the extraction it gave
0.83 dB more gain and 0.06 dB less noise figure at tt, which no added resistance can do, so
it is recorded but not used. The estimate that stands adds a resistor in series with each
finger's gate: 7 Ω/sq of silicided poly (the kit's rsil), a 4 × 0.13 µm finger fed at both
ends (w / 12 l squares, 18 Ω) and one 15 Ω poly contact at each end (Magic's contact
value), 25.4 Ω a finger. It raised the noise figure by 0.014 to 0.019 dB at the four
corners (``runs/core-rc.txt``).

Linearity after the detector change
-----------------------------------

IIP3 at tt rose from -8.1 dBm in the first cut to +3.6 dBm with the drawn blocks, and to
+4.0 dBm on the schematic blocks. The followers no longer draw a rectified current from the
tank, and the retuned gate coil lowers the voltage gain from the source to the gate, both in
its favour. The two were not separated. The intercept is not a floor of the simulator's
accuracy: on the schematic blocks at -20 dBm a tone, the third-order products rise by 35 dB
and give +1.5 dBm.

Lose bias read from an unsettled level
--------------------------------------

The model bench's first detector run held the best branch 10 ns after the start and the new
branch 6 ns later, and read a lose bias of 20 mV at tt, against 5 mV in the detector deck.
The envelope node was still falling from its operating point without the tone, so the new
branch held a lower level than the best one. In a second cut the ladder of tone levels
came first, and the step down to the floor level had not settled, which gave 56 mV. Both
branches now follow the floor level for 20 ns before they hold, and the ladder starts after
a second window at its lowest level. The lose bias then reads 3.4 to 3.9 mV over the
corners, against 4.8 to 5.3 mV in the detector deck, which holds the branches after 40 ns.

A model that could not fail
---------------------------

The first model joined the amplifier's simulated two-port with the bank's, coils' and loads'
admittances at the tone, which is the whole circuit's own AC solution put back together: with
both source coils at 0.9 nH instead of 0.7 nH the transistors' best gain fell by 0.76 dB and
the model followed within 0.003 dB, so its agreement could not show a wrong part. The model
is now the nodal equations of one side, the core being a small-signal equivalent fitted to the
drawn core's own port currents (benches/model/core.sp) and every other part a block run of its
own, and the whole circuit's AC run is read only for the comparison. On the saved block data
of tests/cases/model_tt a source coil 30% off now moves the gain by 0.77 dB against the
model's own tolerance of 0.2 dB (``tests/test_model.py``), and the model bench's seven runs
(``make lose-bias``) agree with the transistors within 0.03 to 0.06 dB.

Lose bias set against the offset limit alone
--------------------------------------------

The lose-bias capacitor was first sized for a 5 mV step in the detector deck, so that a
comparator offset up to the specification's 4 mV could not lower the held best. In the search's
own timing the bias read 3.4 to 3.9 mV, and the threshold through the branches and the
comparator 4.1 to 4.6 mV, so the margin at the limit was 0.2 to 0.4 mV; the bias itself then
stopped the nominal search 0.5 dB below the peak, more than an offset at the limit cost. The
equation model's scan over the lose bias, with the offset anywhere within ±4 mV, put the least
worst residual about 3 mV lower. The capacitor is now the rules' least MIM square, 1.14 µm,
which gives a threshold of 1.8 to 2.1 mV (``runs/decide.txt``) and a worst residual of
0.58 dB in the model against 0.97 dB before, on the core of that time; the scan puts the least
worst a further 1 mV lower, which would need half the least MIM. On the split core the
scan gives 0.61 dB as built and 0.49 dB at its least (``runs/lose-bias.txt``).
A second, smaller MIM on the best hold driven by the same lose edge cannot take the
difference: the best hold samples in the cycle after a win, while lose is already low, so
its step is undone at every comparison (``rtl/holdtune_cal.sv``). Larger holds would halve
the step but, by estimate, settle in 12 ns at ss_hot against the 10 ns track.

Droop read with stand-in gates
------------------------------

The detector deck hangs two 4/0.5 µm gates with source and drain at ground on the holds, the
worst case for a falling hold, and reads a droop of 1.1 to 1.7 mV over 640 ns at ff and 85 °C.
The comparator itself holds the drains of its 160/0.5 µm input pair at VDD between decisions,
and with it on the holds (benches/model/droop.sp, the best hold at the gain floor and the
envelope at its quiet level for 478 ns) the hot holds rise instead, by 0.36 to 0.49 mV at the
hot crossings, against a win, and move by at most 0.16 mV at the corners. The model takes
the drift of a whole search from that deck with its sign. The droop deck holds the comparator
in its precharge, as between decisions, and does not fire it.

Decision threshold under zero out of the deck's range
-----------------------------------------------------

The decide deck bisected the new tone from 0 to 1 dB above the best one, which holds every
threshold above zero, as the 4.6 fF lose bias gave on every sample. With the least-MIM bias
the comparator on mismatch sample 18 already won at 0 dB at ss_hot and ff_cold, and the deck
printed no threshold, so the row decide_mismatch was not measured on those samples. The
bisection now starts 0.5 dB below the best tone (about -6 mV), with one more step so the
resolution stays near 0.04 mV; at tt the threshold moved from 1.937 to 1.953 mV. The
planted lose-bias capacitor a hundred times too large then left the model bench with no
threshold at all, since its step of about 160 mV needs far more than 1 dB, and the bench
stopped with an error rather than failing the residual row. When the comparator still loses
1 dB above, the bracket now moves up by 6 dB, at most three times: the fault reads 162 mV
at tt, and the nominal runs take the same steps as before.

Common mode unstable on a package's ground
------------------------------------------

Every bench returned the IP's vss to an ideal ground, where the least common-mode μ was only
1.0015 to 1.0036. The ground deck (``benches/ground.sp``) returns it through 0 to 0.5 nH, a
ground bond or down-bond, and on the core before the cascode split the common-mode μ fell
below 1 from 0.1 to 0.2 nH on and reached -0.66 at tt and -0.88 at ss_cold with 0.4 nH, a
negative resistance at the input between 8 and 10 GHz, while the differential μ did not
move (``make ground-path``, schematic, ``runs/ground-path.txt``). The path was found with
one change at a time on that core. Returning the source coils to the bench ground left
0.92 at 0.5 nH. Decoupling the cascode gate rail to the bench ground as well made it far
worse, -0.67 at 0.1 nH. An ideal 300 Ω between the cascode gates of both halves and their
decoupled rail held the common-mode μ at 1.0017 or more at every inductance at tt and
ss_cold. The loop runs through the cascodes, which work as common-gate stages whose gate
decoupling returns to the moving ground: damping that return removes the instability, and
holding it still against the bench makes it worse. These runs do not separate it further.
The gates of the two halves are one node, so the differential signal sees no current in
the damping resistance.

The cascode split gives the first part of the fix its form. Every gate line reaches the
decoupled rail vcas through its driver and a 330 Ω rppd (xrdamp) in
``circuits/lna_core.spice``, and neither the lines nor the drivers' supply vdrv is
decoupled. On the split core's schematic that held the common-mode μ at 1.0020 or more at
ss_cold, but the drawn core read 0.982 at ss_cold with 0.5 nH in gain 00, at 6 GHz
(``signoff sim signoff/holdtune.toml ground --corner ss_cold`` at commit 48da68d, extracted):
each gate line carries 36 to 52 fF of wiring, a third of it to vss or to the off lines,
which their drivers hold at vss, and that capacitance bypasses the damping. A larger
xrdamp and weaker drivers were tried on that netlist and did not close it (runs not kept).
Two more parts,
neither of which the differential signal sees, close the rest. The source coils return
through a common 3 Ω rsil (xrtail in ``circuits/holdtune.spice``), and the bias replica
carries the same 26 mV through 262 Ω of rsil, so the input devices keep their current. The
tank coil is one center-tapped coil (``circuits/tapped_coil.spice``) whose halves couple
by 0.5, so the common mode sees a third of each half's inductance while the differential
signal sees the same 1 nH and loss as before. With all three the least common-mode μ is
1.0021 at every corner with 0 to 0.5 nH in gain 00 and 11, and without either of the last
two it falls to 0.986 or 0.989 at ss_cold with 0.5 nH (``make ground-path``, extracted).
In gain 00 the split and its damping cost 0.12 to 0.25 dB of gain and 0.02 to 0.04 dB of
noise figure against the core before it (``make split``). The common return costs
linearity: the second-order common-mode current of the two tones now moves the sources and
mixes back, and the IIP3 at tt is +0.33 dBm as built against +2.84 dBm without the return
(``make ground-path``) and +3.6 dBm before the split, still 12 dB above the stretch row.

Gain 11 step short with vdd segments of one width
-------------------------------------------------

The vdd segments were first drawn 44.4 µm wide, 7.5% narrower than the 48 µm tank
segments, from the split (gm + gds)/(1 + gds·R_L) with gm·ro near 13. On the schematic at
tt gain 01 then stepped -2.57 dB, gain 10 -5.93 dB and gain 11 -11.52 dB, so gain 11 missed
its -12.04 dB by 0.53 dB (``signoff sim signoff/holdtune.toml modes --corner tt
--schematic``). Besides gds·R_L, an on segment's output conductance loads the tank, so a
mode with fewer tank segments on keeps a higher tank resistance and the steps do not follow
one ratio. Each vdd segment was sized in turn at tt, with the ones before it in place, by
the deck's own step error: 43.14, 47.58 and 53.1 µm give -2.500, -6.023 and -12.044 dB on
the schematic.

Model noise with the gate lines' common noise
---------------------------------------------

The model's core noise deck drove one side of the core and read that side's output, which
put the noise of the cascode gate lines' damping resistor and drivers on the one side in
full. In the circuit the lines are shared by both halves, so that noise is common mode and
cancels at the differential output: the model read 1.49 dB of noise figure at tt against
the transistors' 1.13 dB. The deck now gives both halves the same gate termination and
reads the difference of their outputs, and the model takes half that power as one side's
(``benches/model/core_noise.sp``); the model then reads 1.16 dB. The tank's center tap and
the source coils' common return left the model's common mode, and with it the supply's
coupling into one side, 18 dB off (-0.5 against -19.1 dB at tt) until the parts deck
measured both pairs in each mode (``benches/model/parts.sp``). Both figures are from
``signoff sim signoff/holdtune.toml model --corner tt`` before and after the change.

Detector current raised by the replica's drop
---------------------------------------------

The detector's sink reference (xmsink in ``circuits/bias.spice``) takes its gate from the
input devices' replica. Once the replica carried the source coils' 26 mV common drop, the
reference's own source stayed at vss, so it saw 26 mV more gate drive, and the detector's
current rose by 25 to 32% at the crossings (``make crossings``, 51.7 to 64.4 µA at
ff_hot_low), which moved the slope, ripple and settling. The reference now returns through
524 Ω of rsil, the replica's drop at half its current, and the detector deck reads 48.4 µA
at tt against 48.7 µA before the drop (``signoff sim signoff/holdtune.toml detector``).

CI over its time with the mode benches
--------------------------------------

With the ground, modes and mode-change benches added, ``.ci/run`` took 30 min 15 s against
its aim of 30 minutes: the models configuration's rows took 11.9 min on six cores, and its
faults 10.1 min, the lose-bias capacitor's model runs the longest. The enables' step is now
judged at ss_cold only (every corner read 5.4 to 6.3 ns in that run), the modes deck
searches one code either side of the gain-00 code instead of two and no longer repeats the
lna deck's gain-00 noise figure, and the models configuration runs on seven cores, which
the drawn blocks leave free once they end. The next run took 28 min 18 s (README,
"Results").

Drawing the bias block
----------------------

The bias block is drawn by ``layout/bias.tcl`` and signed off alone by
``signoff/bias.toml``, whose row holds the drain current of each input device, fed by the
extracted block, between 3.78 and 6.4 mA at every corner. The lower limit is the current at
which the highest-gain code keeps the 24 dB that the detector's slope needs at ss_hot. The
whole circuit gave 24.25 dB there (the datasheet's rows, gain plus code loss) with 4.04 mA
in each input device from the bias schematic, and on the schematic core the gain moves by
0.42 dB for each dB of current near 4 mA (``benches/core.sp`` with iref at 80 to 110 µA,
not kept). The upper limit is each half's share of the 16 mW power limit at tt after 0.5 mA
for the bias, detector and comparator. The extracted block gives 3.87 mA at ss_cold to 4.39
mA at ff_cold, the same as its schematic to the printed digits (``signoff run
signoff/bias.toml``).

A damped decoupling from vdd to vss (xrsnub, 21 Ω of rsil, in series with xcsnub, 1.9 pF)
is placed above the left filter caps against the resonance of the on-chip supply
capacitance with the IP's ground bond. A 2 µm Metal4 column feeds the resistor from the
well tap rail, its other head reaches the cap's top plate on TopMetal1, and the bottom
plate is tied to the ring on 2 µm Metal5. It was drawn without a DRC or LVS fault and
leaves the input current above unchanged (``signoff run signoff/bias.toml``, extracted).

The faults met while it was drawn:

- The sink reference's source resistor (xrsink) was one rsil of 73.2 µm, which shares no
  unit with the replica's 36 µm xrtail. It is now two 36 µm units in series, drawn either
  side of xrtail in one row with a dummy at each end, and the schematic holds the same two
  units (xrsink1, xrsink2). LVS merged the drawn pair to 72 µm against the schematic's
  73.2 µm until the schematic was split too. On an operating point of the parts alone at tt
  (schematic, not kept) the pair gives 512.1 Ω against 511.4 Ω for the single piece and
  256.1 Ω for xrtail.
- Without ``conn_gates`` the generator draws a one-finger device's gate pad only as wide
  as its gate (0.26 µm on the replica units, 0.96 µm on the 1 µm long units), so the diode
  stubs drawn toward a full-width pad missed it. LVS found the sink twin's gate apart from
  its drain, and M1.a and M1.b flagged notches where the stubs met the gate bars. Each
  diode is now a Metal1 strap from the drain strip up to the top of a gate bar that covers
  every pad of its row.
- Tcl divided the odd resistor lengths (19 and 77 µm) as integers, which put the via stacks
  on those heads 0.5 µm off their Metal2 pads, so LVS found iref and vbdet apart from the
  resistors (and M2.b, M2.d). The script now divides by 2.0.
- The Metal2 to Metal4 between stacked vias was a single 0.29 µm cut, under the 0.144 µm²
  minimum area (M2.d, M3.d, M4.d). Each is now a 0.3 × 0.6 µm landing.
- The deck first held the input devices' drains at vdd/2, which gave 4.14 mA at ss_cold
  against 3.87 mA under the core's cascode, because the middle node sits at 0.43 V there
  and the device's output conductance carries the difference. The deck now puts the four
  tank segments of gain 00 over each input device, with their gates on vcas.

Drawn detector
--------------

The drawn detector places both followers in one isolated p-well: an nBuLay box under an
NWell ring 1.05 µm wide on vdd, with a p-tap ring on venv inside it and the sink below it.
The ring's outline is 15.3 × 14.1 µm, and xiso now carries that size in place of the
estimate of 15 × 13 µm. The two hold capacitors sit side by side over their switch groups,
mirrored about the centre line, and the smoothing capacitor sits above them.

- The lose capacitor at 1.14 × 1.14 µm holds 1.2996 µm², under the rules' least area for a
  MIM (1.30 µm², MIM.f), although its width meets MIM.a. xclose and its twin xcbal are now
  1.14 × 1.15 µm in the schematic and the layout.
- Magic's MIM generator draws its top contact 0.385 µm inside the MIM, and its GDS output
  keeps every Vmim cut 0.36 µm inside that contact, so a MIM under about 1.9 µm got no cut
  and DRC reported MIM.h. The contact is now drawn over the whole small MIM, which leaves
  room for one cut.
- The 0.5 µm buffer NMOS carried 0.11 µm² of Metal2 on its source stripe, under the Metal2
  minimum area (M2.d). The buffers' sources are tied on Metal1 and carry no via.

Signoff's LVS hands a schematic that holds an isolbox to the kit's KLayout deck, but its own
schematic reader stops first, with "xiso uses isolbox, which is neither a defined subcircuit
nor a device of the kit". The item stands open in signoff/pending as a tool row. Without
xiso, Magic and netgen match the drawn detector, with the followers' body on the well's
net, venv. ``scripts/deck_lvs.py`` stands in for the isolbox: it runs the kit's deck on the
detector against the whole schematic and fails unless the deck reports a match with an
isolbox extracted and the isolbox's ring on the schematic's net. Magic's GDS output has no
layer for the isolbox's recognition (Recog.diode) or for its "isolbox" text, so the script
adds both to a copy, over the drawn ring, as the kit's PCell draws them. The deck's reader
skips the first line, takes ngspice's inline comments as nets and reads a subcircuit call
of a kit device as a call of an undefined subcircuit, so the script writes the deck a copy
with CDL's element letters. The deck joins nBuLay to no other layer and gives the isolbox's
nBuLay terminal a net of its own, so the copy does the same, and the ring's net is read at
its tap.

Magic extracts no isolbox, so the detector is extracted against its schematic less xiso
(``-D schematics=build/well-less -D netlist=``, where build/well-less/detector.spice is the schematic
without its xiso line). ``build/joined/detector.spice`` is that extraction with its fingers
joined by m and the schematic's xiso line put back before ``.ends``, and
signoff/detector.toml simulates it.

The detector deck first measured the branches' pedestal difference with xclose's multiplier
set near zero, an instance parameter that no extracted netlist keeps. Its second run now
ties the lose plate to vdd by the net's name. On the schematic at tt the lose bias reads
2.3737 mV against 2.3742 mV before, and the pedestal difference 0.000004 mV against
0.0005 mV, since xclose's capacitance now stays on vnew in both runs (``signoff sim`` of
both decks, bias and detector schematics, 2026-12-25).

Wiring capacitance of the drawn detector, from its extraction:

========  ==========  ======================================================
Net       Total (fF)  Largest parts (fF)
========  ==========  ======================================================
venv      75.2        vdd 41.7, vnew 9.2, vbest 9.2, vss 7.4, outp 3.1, outn 3.1
vnew      18.7        venv 9.2, vss 4.2, vdd 3.1, vbest 0.9
vbest     18.7        venv 9.2, vss 4.5, vdd 3.1, vnew 0.9
lose      2.1         vdd 0.8, vss 0.6, vnew 0.4
========  ==========  ======================================================

The 9.2 fF between each hold and venv lies across the open switch, between the switches'
interleaved source and drain stripes, and is the same on both holds. The 0.39 fF between
lose and vnew is TopMetal1 over the lose capacitor's own Metal5 plate: the plate must
enclose the MIM by 0.6 µm (MIM.c) and TopMetal1 must be 1.64 µm wide, so the top plate's
connection overhangs the bottom plate. It adds about a sixth to the lose bias.

The detector's own deck (``benches/detector_alone.sp``) feeds the sink reference from a
10 µA source into a twin of a sink unit, in place of the bias block. At tt it gives:

=========================  =========  =====
Figure                     Schematic  Drawn
=========================  =========  =====
slope (mV/dB)              12.11      12.09
settling (ns)              6.57       6.69
ripple on venv (mV)        1.18       1.10
droop of vbest (mV)        0.16       0.62
lose bias (mV)             2.37       2.75
load on each side (kΩ)     15.9       12.1
=========================  =========  =====

The schematic runs are ``signoff sim signoff/detector.toml detector --corner tt
--schematic`` and the drawn ones ``signoff run signoff/detector.toml`` (2026-12-25,
extracted). The droop rises because the extraction carries the junctions of the switches
and dummies, which the schematic's devices lack. Over the corners the drawn lose bias is
2.58 to 2.94 mV, inside the row lose_bias (0.8 to 3.0 mV), which the lose-bias scan sets
for a worst code loss within 0.75 dB. Two of the plan's detector targets are missed on the
drawn detector alone and carry no row: the slope at ss_hot is 11.95 mV/dB against 12, with
the ideal reference, and the droop with the deck's gate stand-ins at ff_cold is 1.08 mV
against 1 mV.

Comparator layout and the comp deck's time
------------------------------------------

The drawn comparator (``layout/comparator.tcl``, 37.2 × 58.2 µm) places the input pair as
one row of 32 fingers of 10/0.5 µm on a common diffusion. The even strips carry the tail,
and each odd strip is the drain of a two-finger unit. The units run ABBA ABBA ABBA ABBA, A
for xinp, so both devices are centred on the axis. Every unit reaches the gate tracks and
the dp and dm tracks through Metal2 stubs of one length that cross both tracks, and each
of these tracks runs between two vss tracks. The latch, the loads, the precharge devices
and the dummies of every row are mirrored about the axis, and xp and xm change sides on
the axis. The logic is one row of single-finger devices under the tie ring, with xp
entering it from the left and xm from the right. On signoff's extraction of commit aa6b171
(``signoff extract signoff/comparator.toml comparator``) inp and inm carry 29.47 and
28.76 fF, of which 17.92 and 17.76 fF go to vss and 0.21 and 0.17 fF to eval. The
remaining difference is to tail (5.07 against 4.52 fF), because the two units beside the
tail's riser on the axis belong to xinp. dp and dm carry 36.72 and 36.19 fF, and xp and xm
35.48 and 35.45 fF.

The extraction holds 118 transistors against the schematic's 45 instances. The comp deck
ran 37 transients of 9.9 ns at a 10 ps step limit for every sample, about 22 s a sample on
the schematic and 34 s on the extraction, so 30 samples on two cores would have taken
8.5 minutes before DRC and LVS. The operating point with the clock high is already the
precharged state, so the clock now falls at 1 ns, and win is still read 4.9 ns after the
falling edge. The bisection takes nine steps over 40 mV (0.08 mV), and the step limit is
20 ps, which left every offset of the extraction's first sample unchanged and moved its
decision time by 0.3 ps. On the schematic's first four samples at tt the old deck read
1.567, 0.542, 0.190 and 0.522 mV with decision times of 2.453 to 2.498 ns, and the new
deck 1.602, 0.508, 0.195 and 0.508 mV with 2.452 to 2.503 ns, all within the new
resolution (``signoff sim signoff/holdtune.toml comp --corner tt --schematic --samples 4``).
The new deck took 21 s for those four samples against 44 s. ``signoff run
signoff/comparator.toml -j 2`` then took 6 min 19 s, 378 s of it the 30 samples, and its
worst sample read 2.07 mV (sample 9) with decision times of 2.78 to 2.82 ns (extracted).

Faults met while drawing:

- Magic's fet generator takes w as the width of one finger. A first trial of the input
  unit with w = 20 µm and two fingers drew two 20 µm fingers. The script now gives the
  finger width, 10 µm in the input pair and 6 µm in the latch.
- The Metal1 straps from the input and latch rows' dummies to the tie ring started at the
  dummies' outer edge, 0.02 µm short of the dummies' own Metal1 (M1.b, four errors). They
  now overlap it by 0.48 µm.
- The vdd label fell on a Via2 cut of a tap stack and the vss label on a contact of the
  tie ring, so Magic moved both off their metal. Both now sit on plain metal.

Whole circuit with every block drawn
------------------------------------

signoff/holdtune.toml now simulates all five blocks from their layouts, each from Magic's
extraction with capacitance only and the fingers of each device joined by m. The detector's
extraction lacks the isolbox, so ``build/joined/detector.spice`` gets the schematic's xiso
line back before ``.ends``, at the drawn ring's size. Only the routing between the blocks
keeps estimated wire loads in ``circuits/holdtune.spice``, each written as a route length at
about 0.1 fF/µm.

The drawn detector moves the calibration's decision more than any other block. Its lose
plate's connection adds 0.39 fF to vnew, so the lose bias rises from 2.23 to 2.47 mV on
the schematic to 2.58 to 2.94 mV, and the threshold through the branches and the
comparator from 1.83 to 2.07 mV to 2.43 to 2.70 mV at the corners and crossings (``make
detector``, ``make decide``, ``make crossings``). The model's scan puts the worst code loss
as built at 0.64 dB against 0.61 dB before, and its least, 0.51 dB, 1.75 mV lower, which
would need a lose capacitor under half the rules' least (``make lose-bias``). With the
higher threshold every one of the 60 mismatch samples of ``make decide-mismatch`` keeps the
threshold above zero (0.54 to 4.02 mV), so the row decide_mismatch, missed on the
schematic blocks, is now met. The drawn detector also loads each tank side with 11.4 to
12.7 kΩ against 14.4 to 17.4 kΩ, and its holds carry the switches' junctions, which raise
the deck's droop with gate stand-ins to 1.08 mV at ff_cold and 2.06 mV at ff_hot_wcs.

The comparator in the whole circuit is its joined extraction, where the m copies of each
finger share one width and length draw. Its row comparator_offset reads a worst of
2.38 mV on 30 samples at tt there, and the comparator alone on signoff's own extraction,
each finger with its own draw, reads 2.07 mV (row comparator_offset_drawn of
signoff/comparator.toml). The joined netlist keeps the calibration transient at the
schematic's speed.

The bias adds the least: its own deck gives the input devices' current of the schematic to
the printed digits at every corner (``signoff/bias.toml``, extracted against
``--schematic``).

Common mode on a package's ground with every block drawn
--------------------------------------------------------

With the comparator, detector and bias drawn, the ground deck at ss_cold read a least
common-mode μ of 0.9933 at 5.97 GHz in gain 00 with 0.5 nH of ground, against 1.0021
with those three blocks as schematics (``make ground-blocks``, ``runs/ground-blocks.txt``,
extracted). The comparator's or the detector's schematic in place of its layout brings it
back to 1.0004 or 1.0006, and the bias's to 0.9946. In trials on copies of the detector's
joined netlist, which were not kept, its 27 fF of wiring between vdd and vss alone moved it
from 0.9933 to 0.9976, 300 Ω gate-stopper resistors on the followers gave 0.9953, and the
followers as one instance of six fingers 0.9933, so the followers' input is not the path.
The on-chip capacitance between vdd and vss resonates with the ground bond, and the wiring
and junctions that the layouts add between the rails bring that resonance closer to the
band where the common mode has little damping.

A damped decoupling between vdd and vss, 2 pF in series with 20 or 50 Ω, or 5 pF with 20 Ω,
gave 1.0027 at ss_cold with 0.5 nH, with the least μ back at 20 GHz, in trials with the
pair added to a copy of the top level (not kept). The bias block now carries it as drawn
devices (xcsnub, 1.9 pF, and xrsnub, about 21 Ω, near the bond's characteristic impedance
of about 20 Ω), and the drawn circuit reads 1.0027 there (``runs/ground-blocks.txt``, as
built) and at least 1.0024 at every corner.

CI time with every block drawn
------------------------------

The ``.ci/run`` of 2026-12-25 11:31 UTC (commit db5b065) passed but took 42 min 16 s,
against 28 min 18 s with only the core and the bank drawn (commit a75bdfc). Three
calibration transients at tt lie one after another on its path: ``make cal``, the row
calibration_typical in the spec check, and the comparator fault's copy in the faults
check, beside its clean twin. Each took 436 s before and 664 to 686 s now. Single
calibrations at tt, four at a time on eight cores, read 437 s with every block from its
schematic (``--schematic``), 537 s with every block drawn before the bias block's supply
damping (commit b210ea9), and 664 s with it. The three new layouts thus cost about 100 s a
transient and the damping's 21 Ω and 1.9 pF about 130 s more, although the bench's supply
is an ideal source and the damping's node never moves. With the damping in place, the
comparator's schematic in place of its layout gave 536 s and the detector's 571 s, and the
bias block's schematic, damping included, 496 s, or 509 s with an ideal 21 Ω in place of
the rsil, so the cost lies in the drawn bias block's extraction around the damping rather
than in the resistor's model. Neither cost is traced further yet, and these runs were made
from the command line and not kept. The drawn blocks' own
configurations, run one after another on two cores beside the models configuration on six,
ended 13 min before it and are not on the path.
