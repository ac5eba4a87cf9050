* center-tapped coil: each half l to a differential signal and l (1 - k)/(1 + k) to a common
* mode, series loss set by q at 2.4 GHz; the coupling is negative because a differential
* current enters one half at a and leaves the other at b
.subckt tapped_coil a b tap l=1n q=10 k=0.5
la a ma {l/(1+k)}
ra ma tap {2*3.14159265*2.4e9*l/q}
lb b mb {l/(1+k)}
rb mb tap {2*3.14159265*2.4e9*l/q}
kab la lb {-k}
.ends tapped_coil
