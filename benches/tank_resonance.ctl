* resonance of the tank at each bank code, from the phase of the differential impedance
* that the probe current between outn and outp sees, written to bank_frequencies.txt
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
