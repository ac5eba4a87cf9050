model: detector transfer, the held level against gain on a ladder of tone levels

* peak tone on each output for a gain of g dB at -25 dBm: the unbalanced 50 ohm source's
* open-circuit peak, split by the ideal balun, times the gain, over 2 sqrt(2)
.param emf={sqrt(8*50*1e-3*10**(-2.5))}
.func aside(g) {emf/sqrt(2)*10**(g/20)/(2*sqrt(2))}

* the gain floor until 30 ns, then 16 to 32 dB in 2 dB steps of 20 ns from 50 ns, the first
* level twice from 30 ns, because the step down to it is the slowest
vsupply vdd 0 {vdd}
vamp amp 0 pwl(0 {aside(24)} 30n {aside(24)}
+ 30n {aside(16)} 49.95n {aside(16)} 50n {aside(16)} 69.95n {aside(16)}
+ 70n {aside(18)} 89.95n {aside(18)} 90n {aside(20)} 109.95n {aside(20)}
+ 110n {aside(22)} 129.95n {aside(22)} 130n {aside(24)} 149.95n {aside(24)}
+ 150n {aside(26)} 169.95n {aside(26)} 170n {aside(28)} 189.95n {aside(28)}
+ 190n {aside(30)} 209.95n {aside(30)} 210n {aside(32)} 229.95n {aside(32)})
btonep tonep 0 v = vdd + v(amp)*sin(2*pi*2.4e9*time)
btonen tonen 0 v = vdd - v(amp)*sin(2*pi*2.4e9*time)
rtonep tonep outp 120
rtonen tonen outn 120

* both branches follow throughout
vtrack track 0 dc {vdd}
vsample sample 0 dc {vdd}

iref vdd iref dc 100u
xbias iref vgp vgn vcas vbdet vdd 0 bias
xdetector outp outn vbdet track sample vnew vbest vdd 0 detector
xcomparator vnew vbest 0 0 win vdd 0 comparator
cwin win 0 10f

.control
set num_threads=1
save vnew vbest
tran 5p 230n 0 10p
linearize
wrdata detector_levels.txt vnew vbest
.endc
.end
