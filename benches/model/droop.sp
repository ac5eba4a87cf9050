model: drift of the best hold over a whole search, the envelope at its quiet level

* The best branch samples the tone of the 24 dB gain floor until 40 ns, then holds while the
* tone is off, so venv sits at its quiet level, the farthest under the held level that a code
* far from the peak can bring it. Leakage of the open switches, of the pmos drains to their
* wells and of the comparator's gates moves the hold; a fall is in a lower new level's favour.
.param tone=2.4e9 afloor=0.141

vsupply vdd 0 {vdd}
vamp amp 0 pwl(0 {afloor} 40.05n {afloor} 40.1n 0)
btonep tonep 0 v = vdd + v(amp)*sin(2*pi*tone*time)
btonen tonen 0 v = vdd - v(amp)*sin(2*pi*tone*time)
rtonep tonep outp 120
rtonen tonen outn 120

iref vdd iref dc 100u
xbias iref vgp vgn vcas vbdet vdd 0 bias
xdetector outp outn vbdet vdd sample vnew vbest vdd 0 detector
vsample samplesource 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
rsample samplesource sample 100
xcomparator vnew vbest 0 0 win vdd 0 comparator
cwin win 0 10f

.control
set num_threads=1
save vbest
* After the tone the step may grow to 0.5 ns. The held level is then about 0.7 mV off the
* 10 ps run's at tt, but the drift is not (-0.074 against -0.070 mV, 4 s against 40 s).
tran 10p 530n 0 0.5n
meas tran start avg v(vbest) from=48n to=50n
meas tran stop avg v(vbest) from=526n to=528n
let droop_mv = (start - stop) * 1e3
print droop_mv
.endc
.end
