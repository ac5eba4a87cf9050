bank: tank resonance over the bank codes from the differential output impedance

.include circuits/coil.spice
.include circuits/holdtune.spice
.include benches/fixture.inc
.include benches/codes.inc

vdd vdd 0 dc {vdd}
xss sourcep sourcen code0 code1 code2 code3 outp outn vdd small_signal
vsp sourcep 0 dc 0
vsn sourcen 0 dc 0

* differential probe current
iprobe outn outp dc 0 ac 1

.control
set num_threads=1
echo "code frequency_hz" > bank_frequencies.txt
set code = 0
repeat 16
  alterparam code = $code
  reset
  ac lin 451 1.9e9 2.9e9
  let impedance_phase = ph(v(outp) - v(outn))
  meas ac resonance when impedance_phase=0
  echo "$code $&resonance" >> bank_frequencies.txt
  destroy all
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
