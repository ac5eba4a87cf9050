bias: input device current from the bias block's gate feeds, cascode rail and detector sink

.include circuits/coil.spice
.include circuits/bias.spice

vdd vdd 0 dc {vdd}
iref vdd iref dc 100u
xbias iref vgp vgn vcas vbdet vdd 0 bias

* input devices as the core draws them, 80 fingers of 4 um, sources through the coils'
* common return, drains under the four tank segments of gain 00 with their gates on vcas
xm1p midp vgp sp 0 sg13_lv_nmos w=4u l=0.13u m=80
xm1n midn vgn sn 0 sg13_lv_nmos w=4u l=0.13u m=80
xlsp sp tail coil l=0.7n q=10
xlsn sn tail coil l=0.7n q=10
xrtail tail 0 0 rsil w=12u l=3.9u b=0
xm2p drainp vcas midp 0 sg13_lv_nmos w=4u l=0.13u m=48
xm2n drainn vcas midn 0 sg13_lv_nmos w=4u l=0.13u m=48
vdrainp vdd drainp dc 0
vdrainn vdd drainn dc 0

* one unit of the detector's sink, drain at the envelope's quiet level
xsink envelope vbdet 0 0 sg13_lv_nmos w=2u l=1u
venvelope envelope 0 dc {vdd - 0.3}

.control
set num_threads=1
op
let input_ma = i(vdrainp)*1e3
print input_ma
let input_ma = i(vdrainn)*1e3
print input_ma
let vcas_v = v(vcas)
let sink_ua = -i(venvelope)*1e6
print vcas_v sink_ua
.endc

.end
