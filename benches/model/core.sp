model: core and bias feeds, small-signal

vdd vdd 0 dc {vdd} ac 0
iref vdd iref dc 100u
xbias iref feedp feedn feedcas vbdet vdd 0 bias
igp 0 feedp dc 0 ac 0
ign 0 feedn dc 0 ac 0
icas 0 feedcas dc 0 ac 0

* ports through bias tees, so the core runs at the amplifier's own levels
* the source returns through the source coil's resistance, 1.06 ohm, and the coils' common 3 ohm
vip inport 0 dc 0 ac 0
vin inport_n 0 dc 0 ac 0
vgp gateport 0 dc 0 ac 0
vgn gateport_n 0 dc 0 ac 0
vsp sourceport 0 dc 0 ac 0
vsn sourceport_n 0 dc 0 ac 0
vop outport 0 dc 0 ac 0
von outport_n 0 dc 0 ac 0
vcas casport 0 dc 0 ac 0
ctip inport inp 1
ctin inport_n inn 1
ctgp gateport vgp 1
ctgn gateport_n vgn 1
ctsp sourceport sp 1
ctsn sourceport_n sn 1
ctop outport outp 1
cton outport_n outn 1
ctcas casport vcas 1
ltip inp 0 1
ltin inn 0 1
ltgp vgp feedp 1
ltgn vgn feedn 1
ltsp sp sourcedc 1
ltsn sn sourcedc_n 1
rsp sourcedc tail 1.0556
rsn sourcedc_n tail 1.0556
xrtail tail 0 0 rsil w=12u l=3.9u b=0
ltop outp vdd 1
lton outn vdd 1
ltcas vcas vdd 1
xcore inp inn vgp vgn vcas sp sn outp outn vdd vdd vdd vdd 0 lna_core    $ gain 00

.control
set num_threads=1
save vip#branch vin#branch vgp#branch vgn#branch vsp#branch vsn#branch vop#branch von#branch vcas#branch
+ xcore.midp xcore.midn feedp feedn feedcas

* bias feeds from current drives at the tone, their open levels from vdd
alter igp acmag=0.5
alter ign acmag=0.5
alter ign acphase=180
ac lin 1 2.4e9 2.4e9
wrdata feed_differential.txt feedp feedn
alter igp acmag=1
alter ign acmag=1
alter ign acphase=0
ac lin 1 2.4e9 2.4e9
wrdata feed_common.txt feedp
alter igp acmag=0
alter ign acmag=0
alter icas acmag=1
ac lin 1 2.4e9 2.4e9
wrdata feed_cascode.txt feedcas
alter icas acmag=0
alter vdd acmag=1
ac lin 1 2.4e9 2.4e9
wrdata feed_supply.txt feedp feedcas
alter vdd acmag=0

* differential, half a volt antiphase on each side
alter vip acmag=0.5
alter vin acmag=0.5
alter vin acphase=180
ac lin 49 1.8e9 3e9
wrdata core_differential_input.txt vip#branch vin#branch vgp#branch vgn#branch vsp#branch vsn#branch vop#branch von#branch xcore.midp xcore.midn
alter vip acmag=0
alter vin acmag=0
alter vgp acmag=0.5
alter vgn acmag=0.5
alter vgn acphase=180
ac lin 49 1.8e9 3e9
wrdata core_differential_gate.txt vip#branch vin#branch vgp#branch vgn#branch vsp#branch vsn#branch vop#branch von#branch xcore.midp xcore.midn
alter vgp acmag=0
alter vgn acmag=0
alter vsp acmag=0.5
alter vsn acmag=0.5
alter vsn acphase=180
ac lin 49 1.8e9 3e9
wrdata core_differential_source.txt vip#branch vin#branch vgp#branch vgn#branch vsp#branch vsn#branch vop#branch von#branch xcore.midp xcore.midn
alter vsp acmag=0
alter vsn acmag=0
alter vop acmag=0.5
alter von acmag=0.5
alter von acphase=180
ac lin 49 1.8e9 3e9
wrdata core_differential_out.txt vip#branch vin#branch vgp#branch vgn#branch vsp#branch vsn#branch vop#branch von#branch xcore.midp xcore.midn
alter vop acmag=0
alter von acmag=0
alter vin acphase=0
alter vgn acphase=0
alter vsn acphase=0
alter von acphase=0

* common mode, one volt in phase, the cascode gate as a fifth port
alter vip acmag=1
alter vin acmag=1
ac lin 49 1.8e9 3e9
wrdata core_common_input.txt vip#branch vgp#branch vsp#branch vop#branch vcas#branch xcore.midp
alter vip acmag=0
alter vin acmag=0
alter vgp acmag=1
alter vgn acmag=1
ac lin 49 1.8e9 3e9
wrdata core_common_gate.txt vip#branch vgp#branch vsp#branch vop#branch vcas#branch xcore.midp
alter vgp acmag=0
alter vgn acmag=0
alter vsp acmag=1
alter vsn acmag=1
ac lin 49 1.8e9 3e9
wrdata core_common_source.txt vip#branch vgp#branch vsp#branch vop#branch vcas#branch xcore.midp
alter vsp acmag=0
alter vsn acmag=0
alter vop acmag=1
alter von acmag=1
ac lin 49 1.8e9 3e9
wrdata core_common_out.txt vip#branch vgp#branch vsp#branch vop#branch vcas#branch xcore.midp
alter vop acmag=0
alter von acmag=0
alter vcas acmag=1
ac lin 49 1.8e9 3e9
wrdata core_common_cascode.txt vip#branch vgp#branch vsp#branch vop#branch vcas#branch xcore.midp
.endc
.end
