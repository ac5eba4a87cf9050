iip3: two tones at 2.400 and 2.410 GHz, -30 dBm each, bank at its highest-gain code

.include circuits/coil.spice
.include circuits/tapped_coil.spice
.include circuits/holdtune.spice
.include benches/fixture.inc
.include benches/codes.inc

vdd vdd 0 dc {vdd}
xss sourcep sourcen code0 code1 code2 code3 outp outn vdd 0 small_signal

* balun, one antiphase half per side, two tones in series
vspa sourcep tonep dc 0 sin(0 14.142136m 2.400g) ac 0.70710678
vspb tonep 0 dc 0 sin(0 14.142136m 2.410g)
vsna sourcen tonen dc 0 sin(0 -14.142136m 2.400g) ac -0.70710678
vsnb tonen 0 dc 0 sin(0 -14.142136m 2.410g)

.control
set num_threads=1
.endc

.include benches/best_code.ctl

.control
echo "code = $best_code"
save outp outn

* 20 ns to settle, then exactly one 10 MHz beat
tran 2p 120n 20n 2p
linearize
let vout = v(outp)-v(outn)
let phase = 2*pi*time

* single-bin dft at each tone and product
let fund_low = 2*sqrt(mean(vout*cos(phase*2.400e9))^2+mean(vout*sin(phase*2.400e9))^2)
let fund_high = 2*sqrt(mean(vout*cos(phase*2.410e9))^2+mean(vout*sin(phase*2.410e9))^2)
let im3_low = 2*sqrt(mean(vout*cos(phase*2.390e9))^2+mean(vout*sin(phase*2.390e9))^2)
let im3_high = 2*sqrt(mean(vout*cos(phase*2.420e9))^2+mean(vout*sin(phase*2.420e9))^2)

* intercept from the larger product
let fund_db = db((fund_low+fund_high)/2)
let im3_db = db(max(im3_low, im3_high))
let iip3_dbm = -30+(fund_db-im3_db)/2
print iip3_dbm
.endc
.end
