detector testbench

.include benches/detector.inc

* bias network from the bench reference
iref vdd iref dc 100u
xbias iref vgp vgn vcas vbdet vdd 0 bias

xdut outp outn vbdet track sample vnew vbest vdd vssdet detector

.include benches/detector.ctl

.end
