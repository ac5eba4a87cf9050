model: parts of the tank, loads, coils and bias feeds at the tone

vdd vdd 0 dc {vdd} ac 0
iref vdd iref dc 100u

* bank, driven about vdd
xbank bankp bankn code0 code1 code2 code3 vdd 0 cap_bank
vbankp bankp vdd dc 0 ac 0
vbankn bankn vdd dc 0 ac 0

* mixer input and detector, each driven about vdd
xmixer mixerp mixern vdd mixer_load
vmixerp mixerp vdd dc 0 ac 0
vmixern mixern vdd dc 0 ac 0
xbias iref feedp feedn feedcas vbdet vdd 0 bias
xdetector detp detn vbdet vdd vdd vnew vbest vdd 0 detector
vdetp detp vdd dc 0 ac 0
vdetn detn vdd dc 0 ac 0

* coils of the design: the tank and the source coils with their common return are pairs,
* driven in antiphase and then in phase
xtank tank tankn vdd tapped_coil l=1n q=10 k=0.5
vtank tank vdd dc 0 ac 0
vtankn tankn vdd dc 0 ac 0
xdegeneration degeneration tail coil l=0.7n q=10
xdegenerationn degenerationn tail coil l=0.7n q=10
xrtail tail 0 0 rsil w=12u l=3.9u b=0
vdegeneration degeneration 0 dc 0 ac 0
vdegenerationn degenerationn 0 dc 0 ac 0
xgate gatecoil 0 coil l=7.4n q=30
vgatecoil gatecoil 0 dc 0 ac 0

.include codes.inc

.control
set num_threads=1
save vbankp#branch vbankn#branch vmixerp#branch vmixern#branch vdetp#branch vdetn#branch vtank#branch vdegeneration#branch vgatecoil#branch

* coils
alter vtank acmag=1
alter vtankn acmag=1
alter vtankn acphase=180
alter vdegeneration acmag=1
alter vdegenerationn acmag=1
alter vdegenerationn acphase=180
alter vgatecoil acmag=1
ac lin 1 2.4e9 2.4e9
wrdata coils_differential.txt vtank#branch vdegeneration#branch vgatecoil#branch
alter vtankn acphase=0
alter vdegenerationn acphase=0
ac lin 1 2.4e9 2.4e9
wrdata coils_common.txt vtank#branch vdegeneration#branch vgatecoil#branch
alter vtank acmag=0
alter vtankn acmag=0
alter vdegeneration acmag=0
alter vdegenerationn acmag=0
alter vgatecoil acmag=0

* loads, differential then common
alter vmixerp acmag=0.5
alter vmixern acmag=0.5
alter vmixern acphase=180
alter vdetp acmag=0.5
alter vdetn acmag=0.5
alter vdetn acphase=180
ac lin 1 2.4e9 2.4e9
wrdata loads_differential.txt vmixerp#branch vmixern#branch vdetp#branch vdetn#branch
alter vmixerp acmag=1
alter vmixern acmag=1
alter vmixern acphase=0
alter vdetp acmag=1
alter vdetn acmag=1
alter vdetn acphase=0
ac lin 1 2.4e9 2.4e9
wrdata loads_common.txt vmixerp#branch vmixern#branch vdetp#branch vdetn#branch
alter vmixerp acmag=0
alter vmixern acmag=0
alter vdetp acmag=0
alter vdetn acmag=0

* the same with 1 v on vdd and every port at zero about its own reference
alter vdd acmag=1
ac lin 1 2.4e9 2.4e9
wrdata loads_supply.txt vmixerp#branch vdetp#branch
alter vdd acmag=0

* bank at each code
set code = 0
repeat 16
  alterparam code = $code
  reset
  alter vbankp acmag=0.5
  alter vbankn acmag=0.5
  alter vbankn acphase=180
  ac lin 1 2.4e9 2.4e9
  wrdata bank_differential_{$code}.txt vbankp#branch vbankn#branch
  alter vbankp acmag=1
  alter vbankn acmag=1
  alter vbankn acphase=0
  ac lin 1 2.4e9 2.4e9
  wrdata bank_common_{$code}.txt vbankp#branch vbankn#branch
  alter vbankp acmag=0
  alter vbankn acmag=0
  alter vdd acmag=1
  ac lin 1 2.4e9 2.4e9
  wrdata bank_supply_{$code}.txt vbankp#branch vbankn#branch
  alter vdd acmag=0
  destroy all
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
