bank_alone: tank resonance over the bank codes, bank alone across the tank coils and the core

.include circuits/coil.spice
.include circuits/tapped_coil.spice
.include circuits/lna_core.spice
.include circuits/bias.spice
.include circuits/cap_bank.spice
.include benches/fixture.inc
.include benches/codes.inc

vdd vdd 0 dc {vdd}
iref vdd iref dc 100u

* core at its operating point, inputs through the gate network with the sources at zero
xbias iref vgp vgn vcas vbdet vdd 0 bias
xcore inp inn vgp vgn vcas sp sn outp outn vdd vdd vdd vdd 0 lna_core    $ gain 00
xsource sourcep sourcen inp inn gate_network
vsp sourcep 0 dc 0
vsn sourcen 0 dc 0
xlsp sp tail coil l=0.7n q=10
xlsn sn tail coil l=0.7n q=10
xrtail tail 0 0 rsil w=12u l=3.9u b=0

* tank
xlt outp outn vdd tapped_coil l=1n q=10 k=0.5
xbank outp outn code0 code1 code2 code3 vdd 0 cap_bank

* differential probe current
iprobe outn outp dc 0 ac 1

.include benches/tank_resonance.ctl
.end
