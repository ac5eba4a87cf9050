model: noise figure and match of the whole circuit on transistors over the sweep, at the highest-gain code

* by the lna deck's recipe: noiseless 50 ohm sources, their noise added at 290 k from the
* gain of each side
.include benches/codes.inc

vdd vdd 0 dc {vdd}
xss sourcep sourcen code0 code1 code2 code3 outp outn vdd 0 small_signal
vsp sourcep 0 dc 0 ac 0.70710678
vsn sourcen 0 dc 0 ac 0.70710678 180

.control
set num_threads=1
.endc

.include benches/best_code.ctl

.control
echo "code = $best_code"
noise v(outp,outn) vsp lin 49 1.8e9 3.0e9
setplot noise1
let gain_plus = onoise_spectrum / inoise_spectrum
let output_noise = onoise_spectrum
noise v(outp,outn) vsn lin 49 1.8e9 3.0e9
setplot noise3
let gain_minus = onoise_spectrum / inoise_spectrum
let source_noise = 4 * 1.380649e-23 * 290 * 50 * (noise1.gain_plus^2 + gain_minus^2)
let figure = 10 * log10(1 + noise1.output_noise^2 / source_noise)
wrdata reference_noise.txt figure
ac lin 49 1.8e9 3.0e9
let vport = v(xss.xsource.gp) - v(xss.xsource.gn)
let s11 = db(vport / 0.70710678 - 1)
wrdata reference_match.txt s11
.endc
.end
