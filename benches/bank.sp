bank: tank resonance over the bank codes from the differential output impedance

.include circuits/coil.spice
.include circuits/tapped_coil.spice
.include circuits/holdtune.spice
.include benches/fixture.inc
.include benches/codes.inc

vdd vdd 0 dc {vdd}
xss sourcep sourcen code0 code1 code2 code3 outp outn vdd 0 small_signal
vsp sourcep 0 dc 0
vsn sourcen 0 dc 0

* differential probe current
iprobe outn outp dc 0 ac 1

.include benches/tank_resonance.ctl
.end
