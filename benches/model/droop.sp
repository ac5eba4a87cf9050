model: droop of the best hold over a whole search, the envelope at its quiet level

vsupply vdd 0 {vdd}
iref vdd iref dc 100u
xbias iref vgp vgn vcas vbdet vdd 0 bias
xdetector vdd vdd vbdet vdd sample vnew vbest vdd 0 detector
vsample samplesource 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rsample samplesource sample 100
xcomparator vnew vbest 0 0 win vdd 0 comparator
cwin win 0 10f

.control
set num_threads=1
save vbest
tran 50p 510n 0 1n
meas tran start find v(vbest) at=30n
meas tran stop find v(vbest) at=510n
let droop_mv = (start - stop) * 1e3
print droop_mv
.endc
.end
