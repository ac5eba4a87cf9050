model: core noise, the gate on four terminations

vdd vdd 0 dc {vdd}
iref vdd iref dc 100u
xbias iref feedp feedn feedcas vbdet vdd 0 bias

* one side of a core with its input open, so that the dc block does not short the gate, the
* source at ground through a bias tee and the output on 1 ohm, the n side and every
* termination noiseless
.subckt core_side gate out level vdd
vcas cascode 0 dc {vdd}
xcore input 0 gate level cascode source sourcen out outn vdd vdd vdd vdd 0 lna_core    $ gain 00
linput input 0 1
lgate gate level 1
lsource source sourcedc 1
rsource sourcedc tail 1.0556 noisy=0
xrtail tail 0 0 rsil w=12u l=3.9u b=0
csource source 0 1
lsourcen sourcen sourcedc 1
lout out vdd 1
lmout outn vdd 1
cout out load 1
rload load 0 1 noisy=0
.ends core_side

xshort gateshort outshort feedp vdd core_side
cshort gateshort termshort 1
vshort termshort 0 dc 0 ac 1
xopen gateopen outopen feedp vdd core_side
iopen 0 gateopen dc 0 ac 1
xresistor gateresistor outresistor feedp vdd core_side
cresistor gateresistor termresistor 1
rresistor termresistor 0 50 noisy=0
xinductor gateinductor outinductor feedp vdd core_side
cinductor gateinductor terminductor 1
linductor terminductor 0 3.3157n

.control
set num_threads=1
noise v(outshort) vshort lin 49 1.8e9 3e9
setplot noise1
wrdata core_noise_short.txt onoise_spectrum
noise v(outopen) iopen lin 49 1.8e9 3e9
setplot noise3
wrdata core_noise_open.txt onoise_spectrum
noise v(outresistor) vshort lin 49 1.8e9 3e9
setplot noise5
wrdata core_noise_resistor.txt onoise_spectrum
noise v(outinductor) vshort lin 49 1.8e9 3e9
setplot noise7
wrdata core_noise_inductor.txt onoise_spectrum
.endc
.end
