mode_change: output envelope after the enables step from 111 to 000 and back, tone at the input, bank at its gain-00 code

.include circuits/coil.spice
.include circuits/tapped_coil.spice
.include circuits/holdtune.spice
.include benches/fixture.inc
.include benches/codes.inc

vdd vdd 0 dc {vdd}

* the small-signal fixture's parts, with the enables stepped: gain 00 until 40 ns, gain 11
* until 140 ns, then gain 00 again
xtop inp inn iref clk cmp_en track sample code0 code1 code2 code3 win en1 en2 en3 outp outn vdd 0 holdtune
xsource sourcep sourcen inp inn gate_network
xmixer outp outn vdd mixer_load
iref vdd iref dc 100u
vclk clk 0 dc 0
vcmp cmp_en 0 dc 0
vtrack track 0 dc {vdd}
vsample sample 0 dc {vdd}
ven1 en1 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 140n 0 140.05n {vdd})
ven2 en2 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 140n 0 140.05n {vdd})
ven3 en3 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 140n 0 140.05n {vdd})

* balun at -25 dBm, 35.57 mV of open-circuit peak, one antiphase half per side
vsp sourcep 0 dc 0 sin(0 25.15m 2.4g) ac 0.70710678
vsn sourcen 0 dc 0 sin(0 -25.15m 2.4g) ac -0.70710678

.control
set num_threads=1
.endc

.include benches/best_code.ctl

.control
echo "code = $best_code"
save outp outn
tran 5p 240n 0 10p
linearize
let differential = v(outp) - v(outn)
wrdata mode_change.txt differential
.endc
.end
