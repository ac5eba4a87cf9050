model: the whole circuit on transistors at every code, gain over the sweep and supply coupling at the tone

* compared with the model only, never fitted to
.include benches/codes.inc

vdd vdd 0 dc {vdd} ac 0
xss sourcep sourcen code0 code1 code2 code3 outp outn vdd 0 small_signal
vsp sourcep 0 dc 0 ac 0.70710678
vsn sourcen 0 dc 0 ac 0.70710678 180

.control
set num_threads=1
save outp outn
set code = 0
repeat 16
  alterparam code = $code
  reset
  ac lin 49 1.8e9 3.0e9
  wrdata reference_{$code}.txt v(outp) v(outn)
  alter vsp acmag=0
  alter vsn acmag=0
  alter vdd acmag=1
  ac lin 1 2.4e9 2.4e9
  wrdata reference_supply_{$code}.txt v(outp) v(outn)
  alter vdd acmag=0
  alter vsp acmag=0.70710678
  alter vsn acmag=0.70710678
  destroy all
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
