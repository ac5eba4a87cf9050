* tone levels at the 24 dB gain floor
.param tone=2.4e9 afloor=0.141
.param alow={afloor*10**(-0.5/20)} ahigh={afloor*10**(0.5/20)}
.param astep={ahigh-0.02} aidle={ahigh/2}

vsupply vdd 0 {vdd}
vground vssdet 0 0

* antiphase tones through the tank resistance
vamp amp 0 pwl(0 {afloor} 50n {afloor} 50.05n {alow} 110n {alow} 110.05n {ahigh}
+ 170n {ahigh} 170.05n {astep} 230n {astep} 230.05n {ahigh} 260n {ahigh} 260.05n {aidle})
btonep tonep 0 v = vdd + v(amp)*sin(2*pi*tone*time)
btonen tonen 0 v = vdd - v(amp)*sin(2*pi*tone*time)
rtonep tonep outp 120
rtonen tonen outn 120

* reset until 40 ns, then one code every 30 ns
vtrackreset trackreset 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
vtrackcode trackcode trackreset pulse(0 {vdd} 50n 50p 50p 9.95n 30n)
rtrack trackcode track 100
vsample samplesource 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 130n 0 130.05n {vdd} 140n {vdd} 140.05n 0)
rsample samplesource sample 100

* comparator input gates
* Source and drain sit at ground, the worst case for the gates' leakage.
xcomparenew 0 vnew 0 0 sg13_lv_nmos w=4u l=0.5u
xcomparebest 0 vbest 0 0 sg13_lv_nmos w=4u l=0.5u

* lose plate hold for the pedestal run, open in the first run
rlosehold xdut.lose losehold 1e12
vlosehold losehold 0 {vdd}
