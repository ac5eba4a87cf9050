core_tran: the amplifier at -25 dBm in transient against its ac gain, bank at its highest-gain code

.include circuits/coil.spice
.include circuits/tapped_coil.spice
.include circuits/holdtune.spice
.include benches/fixture.inc
.include benches/codes.inc

vdd vdd 0 dc {vdd}
xss sourcep sourcen code0 code1 code2 code3 outp outn vdd 0 small_signal

* balun at -25 dBm, 35.57 mV of open-circuit peak, one antiphase half per side
vsp sourcep 0 dc 0 sin(0 25.15m 2.4g) ac 0.70710678
vsn sourcen 0 dc 0 sin(0 -25.15m 2.4g) ac -0.70710678

.control
set num_threads=1
.endc

.include benches/best_code.ctl

.control
echo "code = $best_code"
save outp outn vdd

ac lin 1 2.4e9 2.4e9
let gain_ac_db = db((v(outp) - v(outn)) / 0.5)
set gain_ac_db = "$&gain_ac_db"

* 20 ns to settle, then 48 periods
tran 2p 40n 20n 2p
linearize
let phase = 2*pi*2.4e9*time
let swingp = v(outp) - v(vdd)
let swingn = v(outn) - v(vdd)
let differential = swingp - swingn
let amplitude = 2*sqrt(mean(differential*cos(phase))^2 + mean(differential*sin(phase))^2)
let swing_mv = max(vecmax(abs(swingp - mean(swingp))), vecmax(abs(swingn - mean(swingn))))*1e3
let gain_tran_db = db(amplitude / 17.785m)
let gain_ac_db = $gain_ac_db
let gain_difference_db = gain_tran_db - gain_ac_db
print swing_mv gain_tran_db gain_ac_db gain_difference_db
.endc
.end
