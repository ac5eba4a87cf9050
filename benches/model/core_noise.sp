model: core noise, the gate on four terminations

vdd vdd 0 dc {vdd}
iref vdd iref dc 100u
xbias iref feedp feedn feedcas vbdet vdd 0 bias

* a core with its inputs open, so that the dc blocks do not short the gates, the sources at
* ground through bias tees and each output on 1 ohm, every termination noiseless; both
* halves take the same gate termination and the deck reads their difference, in which the
* gate lines' common noise cancels as it does in the circuit, so one side has half its power
.subckt core_side gate gaten out outn level vdd
vcas cascode 0 dc {vdd}
xcore input inputn gate gaten cascode source sourcen out outn vdd vdd vdd vdd 0 lna_core    $ gain 00
linput input 0 1
linputn inputn 0 1
lgate gate level 1
lgaten gaten level 1
lsource source sourcedc 1
lsourcen sourcen sourcedc 1
rsource sourcedc tail 1.0556 noisy=0
xrtail tail 0 0 rsil w=12u l=3.9u b=0
csource source 0 1
csourcen sourcen 0 1
lout out vdd 1
loutn outn vdd 1
cout out load 1
rload load 0 1 noisy=0
coutn outn loadn 1
rloadn loadn 0 1 noisy=0
.ends core_side

xshort gateshort gateshortn outshort outshortn feedp vdd core_side
cshort gateshort termshort 1
vshort termshort 0 dc 0 ac 1
cshortn gateshortn termshortn 1
vshortn termshortn 0 dc 0
xopen gateopen gateopenn outopen outopenn feedp vdd core_side
iopen 0 gateopen dc 0 ac 1
xresistor gateresistor gateresistorn outresistor outresistorn feedp vdd core_side
cresistor gateresistor termresistor 1
rresistor termresistor 0 50 noisy=0
cresistorn gateresistorn termresistorn 1
rresistorn termresistorn 0 50 noisy=0
xinductor gateinductor gateinductorn outinductor outinductorn feedp vdd core_side
cinductor gateinductor terminductor 1
linductor terminductor 0 3.3157n
cinductorn gateinductorn terminductorn 1
linductorn terminductorn 0 3.3157n

.control
set num_threads=1
noise v(outshort,outshortn) vshort lin 49 1.8e9 3e9
setplot noise1
wrdata core_noise_short.txt onoise_spectrum
noise v(outopen,outopenn) iopen lin 49 1.8e9 3e9
setplot noise3
wrdata core_noise_open.txt onoise_spectrum
noise v(outresistor,outresistorn) vshort lin 49 1.8e9 3e9
setplot noise5
wrdata core_noise_resistor.txt onoise_spectrum
noise v(outinductor,outinductorn) vshort lin 49 1.8e9 3e9
setplot noise7
wrdata core_noise_inductor.txt onoise_spectrum
.endc
.end
