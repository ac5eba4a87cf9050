ground: stability with the IP's ground returned to the bench's through a package's ground inductance, bank at its highest-gain code

.include circuits/coil.spice
.include circuits/tapped_coil.spice
.include circuits/holdtune.spice
.include benches/fixture.inc
.include benches/codes.inc

* the IP's vss reaches the bench ground through lground, a ground bond or down-bond of
* 0.1 to 0.5 nH; 1 fH stands for none, since ngspice needs an inductance
lground chip 0 1e-15
vdd vdd 0 dc {vdd}
xss sourcep sourcen code0 code1 code2 code3 outp outn vdd chip small_signal

* balun, one antiphase half per side
vsp sourcep 0 dc 0 ac 0.70710678
vsn sourcen 0 dc 0 ac -0.70710678

* output port drives, open until the reverse runs
iport outn outp dc 0 ac 0
icommonp 0 outp dc 0 ac 0
icommonn 0 outn dc 0 ac 0

.control
set num_threads=1
.endc

.include benches/best_code.ctl

.control
echo "code = $best_code"
echo "mode ground_nh mu_differential mu_common common_hz" > ground.txt
set gain_mode_now = 0
.endc

* gain 00, then 11: 0 to 0.5 nH in steps of 0.1 nH
.control
set ground_nh = 0
.endc
.include benches/ground_two_ports.ctl
.control
alter lground 0.1e-9
set ground_nh = 0.1
.endc
.include benches/ground_two_ports.ctl
.control
alter lground 0.2e-9
set ground_nh = 0.2
.endc
.include benches/ground_two_ports.ctl
.control
alter lground 0.3e-9
set ground_nh = 0.3
.endc
.include benches/ground_two_ports.ctl
.control
alter lground 0.4e-9
set ground_nh = 0.4
.endc
.include benches/ground_two_ports.ctl
.control
alter lground 0.5e-9
set ground_nh = 0.5
.endc
.include benches/ground_two_ports.ctl
.control
set gain_mode_now = 3
alterparam gain_mode = 3
reset
alter lground 1e-15
set ground_nh = 0
.endc
.include benches/ground_two_ports.ctl
.control
alter lground 0.1e-9
set ground_nh = 0.1
.endc
.include benches/ground_two_ports.ctl
.control
alter lground 0.2e-9
set ground_nh = 0.2
.endc
.include benches/ground_two_ports.ctl
.control
alter lground 0.3e-9
set ground_nh = 0.3
.endc
.include benches/ground_two_ports.ctl
.control
alter lground 0.4e-9
set ground_nh = 0.4
.endc
.include benches/ground_two_ports.ctl
.control
alter lground 0.5e-9
set ground_nh = 0.5
.endc
.include benches/ground_two_ports.ctl
.end
