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
* track and sample high as in reset, comparator not qualified, gain step in mode gain_mode
* (0 to 3 for gain 00 to 11, thermometer enables 111, 011, 001, 000); the logic's levels
* are the IP's, so they are returned to its ground, the port chip, which a deck ties to the
* bench ground directly or through a package's ground inductance
* feedback is a capacitance from each output to its input, zero but in the
* stability margin run
.param feedback=1e-18
.param gain_mode=0
.subckt small_signal sp sn code0 code1 code2 code3 outp outn vdd chip
xtop inp inn iref clk cmp_en track sample code0 code1 code2 code3 win en1 en2 en3 outp outn vdd chip holdtune
xsource sp sn inp inn gate_network
xmixer outp outn vdd mixer_load
iref vdd iref dc 100u
vclk clk chip dc 0
vcmp cmp_en chip dc 0
vtrack track chip dc {vdd}
vsample sample chip dc {vdd}
ven1 en1 chip dc {gain_mode < 1 ? vdd : 0}
ven2 en2 chip dc {gain_mode < 2 ? vdd : 0}
ven3 en3 chip dc {gain_mode < 3 ? vdd : 0}
cfeedbackp outp inp {feedback}
cfeedbackn outn inn {feedback}
.ends small_signal
