lna: gain, noise figure, input match and stability at 2.4 GHz, bank at its highest-gain code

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

* output port drives, open until the reverse runs
iport outn outp dc 0 ac 0
icommonp 0 outp dc 0 ac 0
icommonn 0 outn dc 0 ac 0

* known answer for the noise figure: a matched 3 db pad a side at the circuit's
* temperature, into a noiseless load, has f = 1 + (l - 1) t / 290
vcheckp checksp 0 dc 0 ac 0.70710678
vcheckn checksn 0 dc 0 ac -0.70710678
xchecksource checksp checksn checkp checkn source_pair
rpad1p checkp padmidp 8.55
rpad3p padmidp 0 141.9
rpad2p padmidp padp 8.55
rloadp padp 0 50 noisy=0
rpad1n checkn padmidn 8.55
rpad3n padmidn 0 141.9
rpad2n padmidn padn 8.55
rloadn padn 0 50 noisy=0

* plain 50 ohm resistor, whose noise gives the circuit's temperature
iprobe 0 probe dc 0 ac 0
rprobe probe 0 50

.control
set num_threads=1
.endc

.include benches/best_code.ctl

.control
echo "code = $best_code"
set nf_output = "v(outp,outn)"
set nf_plus = vsp
set nf_minus = vsn
.endc

.include benches/noise_figure.ctl

.control
set nf_db = "$nf_result"
set nf_output = "v(padp,padn)"
set nf_plus = vcheckp
set nf_minus = vcheckn
.endc

.include benches/noise_figure.ctl

.control
let nf_db = $nf_db
print nf_db

* noise figure check on the pad
set nf_check = "$nf_result"
noise v(probe) iprobe lin 1 2.4e9 2.4e9
let kelvin = onoise_spectrum^2 / (4 * 1.380649e-23 * 50)
set kelvin = "$&kelvin"
ac lin 1 2.4e9 2.4e9
let loss = (0.70710678 / mag(v(padp) - v(padn)))^2
let expected = 10 * log10(1 + (loss - 1) * $kelvin / 290)
let nf_check_error_db = abs($nf_check - expected)
print nf_check_error_db

save vdd vdd#branch sourcep sourcen xss.xsource.gp xss.xsource.gn outp outn

op
let power_mw = -i(vdd) * v(vdd) * 1e3
print power_mw

* gain and match over the channel, 1 v at the unbalanced port
ac lin 11 2.4e9 2.5e9
let emf = 1.41421356
let vport = v(xss.xsource.gp) - v(xss.xsource.gn)
let gain = db((v(outp) - v(outn)) / 0.5)
let gain_db = gain[0]
let s11_db = vecmax(db(2 * vport / emf - 1))
print gain_db s11_db

* two-port, forward then reverse
ac dec 40 1e8 2e10
set two_port_forward = $curplot
let v1 = v(xss.xsource.gp) - v(xss.xsource.gn)
let i1 = (v(sourcep) - v(xss.xsource.gp) - v(sourcen) + v(xss.xsource.gn)) / 100
let v2 = v(outp) - v(outn)
alter vsp acmag=0
alter vsn acmag=0
alter iport acmag=1
ac dec 40 1e8 2e10
let v1r = v(xss.xsource.gp) - v(xss.xsource.gn)
let i1r = (v(sourcep) - v(xss.xsource.gp) - v(sourcen) + v(xss.xsource.gn)) / 100
let v2r = v(outp) - v(outn)
set two_port_ohms = 100
.endc

.include benches/two_port.ctl

.control
let mu_min = vecmin(mu)
print mu_min

* common-mode two-port, 25 ohm ports
* The halves share vcas and the substrate, so the common mode is its own case.
alter iport acmag=0
alter vsp acmag=0.70710678
alter vsn acmag=0.70710678
ac dec 40 1e8 2e10
set two_port_forward = $curplot
let v1 = (v(xss.xsource.gp) + v(xss.xsource.gn)) / 2
let i1 = (v(sourcep) - v(xss.xsource.gp) + v(sourcen) - v(xss.xsource.gn)) / 50
let v2 = (v(outp) + v(outn)) / 2
alter vsp acmag=0
alter vsn acmag=0
alter icommonp acmag=0.5
alter icommonn acmag=0.5
ac dec 40 1e8 2e10
let v1r = (v(xss.xsource.gp) + v(xss.xsource.gn)) / 2
let i1r = (v(sourcep) - v(xss.xsource.gp) + v(sourcen) - v(xss.xsource.gn)) / 50
let v2r = (v(outp) + v(outn)) / 2
set two_port_ohms = 25
.endc

.include benches/two_port.ctl

.control
let mu_common_min = vecmin(mu)
print mu_common_min
.endc
.end
