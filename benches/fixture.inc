* bench parts shared by the decks

* balanced port of the balun, 50 ohm per side, and the off-chip gate coils
* the source resistors are noiseless, and benches/noise_figure.ctl adds their noise
* at 290 k itself, because ngspice reads an instance temperature of 16.85 c as 317 k
.subckt source_pair sp sn gp gn
rsp sp gp 50 noisy=0
rsn sn gn 50 noisy=0
.ends source_pair

.subckt gate_network sp sn inp inn
xsource sp sn gp gn source_pair
xlgp gp inp coil l=7.4n q=30
xlgn gn inn coil l=7.4n q=30
.ends gate_network

* mixer input, returned to vdd
.subckt mixer_load outp outn vdd
rp outp vdd 2k
rn outn vdd 2k
cp outp vdd 150f
cn outn vdd 150f
.ends mixer_load

* whole circuit with the logic at rest, for small-signal decks
* track and sample high as in reset, comparator not qualified
* feedback is a capacitance from each output to its input, zero but in the
* stability margin run
.param feedback=1e-18
.subckt small_signal sp sn code0 code1 code2 code3 outp outn vdd
xtop inp inn iref clk cmp_en track sample code0 code1 code2 code3 win outp outn vdd 0 holdtune
xsource sp sn inp inn gate_network
xmixer outp outn vdd mixer_load
iref vdd iref dc 100u
vclk clk 0 dc 0
vcmp cmp_en 0 dc 0
vtrack track 0 dc {vdd}
vsample sample 0 dc {vdd}
cfeedbackp outp inp {feedback}
cfeedbackn outn inn {feedback}
.ends small_signal
