* highest-gain code at 2.4 ghz, left applied and in $best_code
* shell variables hold the state, because destroy all takes every vector but the constants
.control
set best_gain = 0
set best_code = 0
set code = 0
repeat 16
  alterparam code = $code
  reset
  ac lin 1 2.4e9 2.4e9
  let gain = mag(v(outp) - v(outn))
  if gain > $best_gain
    set best_gain = "$&gain"
    set best_code = $code
  end
  destroy all
  let next = $code + 1
  set code = "$&next"
end
alterparam code = $best_code
reset
.endc
