* lumped coil, series loss set by its quality factor at 2.4 GHz

.subckt coil a b l=1n q=10
l1 a mid {l}
r1 mid b {2*3.14159265*2.4e9*l/q}
.ends coil

