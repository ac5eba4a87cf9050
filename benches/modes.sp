modes: gain step of the cascode split, the four modes at the code that is best in gain 00

.include circuits/coil.spice
.include circuits/tapped_coil.spice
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

* noise figure in gain 11; the lna deck gives gain 00's
.control
set nf_output = "v(outp,outn)"
set nf_plus = vsp
set nf_minus = vsn
alterparam gain_mode = 3
reset
.endc
.include benches/noise_figure.ctl
.control
let nf_11_db = $nf_result
print nf_11_db
.endc

* each mode at the gain-00 code: gain and phase at 2.4 GHz and the worst s11 over the
* channel, 1 v at the unbalanced port, then the gain of the mode's own best code, written
* to modes.txt; an on segment's reflected capacitance moves the tank by a third of a step
* at most, so the codes either side of the gain-00 code are searched
.control
echo "mode gain_db phase_deg s11_db best_gain_db" > modes.txt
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
  set gain_here = "$&gain"
  set phase_here = "$&phase"
  set s11_here = "$&s11"
  destroy all
  set best_gain = -1e9
  let first = $code_00 - 1
  set code = "$&first"
  repeat 3
    if $code >= 0 and $code <= 15
      alterparam code = $code
      reset
      ac lin 1 2.4e9 2.4e9
      let gain = db((v(outp) - v(outn)) / 0.5)
      if gain > $best_gain
        set best_gain = "$&gain"
      end
      destroy all
    end
    let next = $code + 1
    set code = "$&next"
  end
  echo "$mode $gain_here $phase_here $s11_here $best_gain" >> modes.txt
  let next = $mode + 1
  set mode = "$&next"
end
.endc
.end
