modes: gain step of the cascode split, the four modes at the code that is best in gain 00

.include circuits/coil.spice
.include circuits/holdtune.spice
.include benches/fixture.inc
.include benches/codes.inc

vdd vdd 0 dc {vdd}
xss sourcep sourcen code0 code1 code2 code3 outp outn vdd 0 small_signal

* balun, one antiphase half per side
vsp sourcep 0 dc 0 ac 0.70710678
vsn sourcen 0 dc 0 ac -0.70710678

.control
set num_threads=1
.endc

* the code is chosen in gain 00, as the calibration does
.include benches/best_code.ctl

.control
echo "code = $best_code"
set code_00 = $best_code
.endc

* noise figure in gain 11 and, for its margin, in gain 00
.control
set nf_output = "v(outp,outn)"
set nf_plus = vsp
set nf_minus = vsn
.endc
.include benches/noise_figure.ctl
.control
let nf_00_db = $nf_result
print nf_00_db
alterparam gain_mode = 3
reset
.endc
.include benches/noise_figure.ctl
.control
let nf_11_db = $nf_result
print nf_11_db
.endc

* each mode at the gain-00 code: gain and phase at 2.4 GHz, worst s11 over the channel,
* 1 v at the unbalanced port; then each mode's own best code, whose gain the gain-00 code
* should keep
.control
set s11_modes = -1e9
set code_loss_modes = 0
set mode = 0
repeat 4
  alterparam gain_mode = $mode
  alterparam code = $code_00
  reset
  ac lin 11 2.4e9 2.5e9
  let emf = 1.41421356
  let vport = v(xss.xsource.gp) - v(xss.xsource.gn)
  let s11 = vecmax(db(2 * vport / emf - 1))
  let out = (v(outp) - v(outn)) / 0.5
  let gain = db(out[0])
  let phase = 180 / pi * ph(out[0])
  set gain_$mode = "$&gain"
  set phase_$mode = "$&phase"
  echo "gain mode $mode: $&gain dB, phase $&phase deg, s11 $&s11 dB"
  if s11 > $s11_modes
    set s11_modes = "$&s11"
  end
  destroy all
  let next = $mode + 1
  set mode = "$&next"
end
let s11_modes_db = $s11_modes
let gain_00_db = $gain_0
let step_01_db = $gain_1 - $gain_0
let step_10_db = $gain_2 - $gain_0
let step_11_db = $gain_3 - $gain_0
let step_error_01_db = step_01_db - 20 * log10(3 / 4)
let step_error_10_db = step_10_db - 20 * log10(2 / 4)
let step_error_11_db = step_11_db - 20 * log10(1 / 4)
print gain_00_db step_01_db step_10_db step_11_db
print step_error_01_db step_error_10_db step_error_11_db s11_modes_db
.endc
.end
