core: noise figure, gain, input match and stability of the lna core alone, bank at its highest-gain code

.include circuits/coil.spice
.include circuits/tapped_coil.spice
.include circuits/lna_core.spice
.include circuits/bias.spice
.include circuits/cap_bank.spice
.include benches/fixture.inc
.include benches/codes.inc

vdd vdd 0 dc {vdd}
iref vdd iref dc 100u

xcore inp inn vgp vgn vcas sp sn outp outn en1 en2 en3 vdd 0 lna_core

* gain-step enables from gain_mode (benches/fixture.inc): gain 00, then gain 11 for its step
ven1 en1 0 dc {gain_mode < 1 ? vdd : 0}
ven2 en2 0 dc {gain_mode < 2 ? vdd : 0}
ven3 en3 0 dc {gain_mode < 3 ? vdd : 0}
xbias iref vgp vgn vcas vbdet vdd 0 bias
xbank outp outn code0 code1 code2 code3 vdd 0 cap_bank

* balun ports, off-chip gate coils and the pad capacitance
xgate sourcep sourcen inp inn gate_network
cpadp inp 0 80f
cpadn inn 0 80f

* source and tank coils
xlsp sp tail coil l=0.7n q=10
xlsn sn tail coil l=0.7n q=10
xrtail tail 0 0 rsil w=12u l=3.9u b=0
xlt outp outn vdd tapped_coil l=1n q=10 k=0.5

xmixer outp outn vdd mixer_load

* balun, one antiphase half per side
vsp sourcep 0 dc 0 ac 0.70710678
vsn sourcen 0 dc 0 ac -0.70710678

* output port drive, open until the reverse run
iport outn outp dc 0 ac 0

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
let nf_db = $nf_result
print nf_db

* gain at 2.4 ghz and match over the channel, 1 v at the unbalanced port
ac lin 11 2.4e9 2.5e9
let emf = 1.41421356
let vport = v(xgate.gp) - v(xgate.gn)
let gain = db((v(outp) - v(outn)) / 0.5)
let gain_db = gain[0]
let s11_db = vecmax(db(2 * vport / emf - 1))
set gain_00 = "$&gain_db"
print gain_db s11_db

* two-port, forward then reverse
ac dec 40 1e8 2e10
set two_port_forward = $curplot
let v1 = v(xgate.gp) - v(xgate.gn)
let i1 = (v(sourcep) - v(xgate.gp) - v(sourcen) + v(xgate.gn)) / 100
let v2 = v(outp) - v(outn)
alter vsp acmag=0
alter vsn acmag=0
alter iport acmag=1
ac dec 40 1e8 2e10
let v1r = v(xgate.gp) - v(xgate.gn)
let i1r = (v(sourcep) - v(xgate.gp) - v(sourcen) + v(xgate.gn)) / 100
let v2r = v(outp) - v(outn)
set two_port_ohms = 100
.endc

.include benches/two_port.ctl

.control
let mu_min = vecmin(mu)
print mu_min

* gain 11 at the same code
alterparam gain_mode = 3
reset
alter iport acmag=0
alter vsp acmag=0.70710678
alter vsn acmag=-0.70710678
ac lin 11 2.4e9 2.5e9
let vport = v(xgate.gp) - v(xgate.gn)
let gain = db((v(outp) - v(outn)) / 0.5)
let step_11_db = gain[0] - $gain_00
let step_error_11_db = step_11_db - 20 * log10(1 / 4)
let s11_11_db = vecmax(db(2 * vport / 1.41421356 - 1))
print step_11_db step_error_11_db s11_11_db
.endc
.end
