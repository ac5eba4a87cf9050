detector alone testbench

.include benches/detector.inc

* sink reference
* The bias block is no cell of the detector's own configuration, so the bench feeds one unit
* of its mirror, 10 uA, into a twin of a sink unit and filters it as the bias block does.
idet vdd sink dc 10u
xmdet sink sink 0 0 sg13_lv_nmos w=2u l=1u ng=1
rdet sink vbdet 20k
cdet vbdet 0 1p

xdut outp outn vbdet track sample vnew vbest vdd vssdet detector

.include benches/detector.ctl

.end
