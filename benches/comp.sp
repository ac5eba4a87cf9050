comparator offset trim search and decision delay

.param vcm=0.9 vdiff=0
.param tclk=10n tedge=50p tfire=1n

* supply
vsupply vdd 0 dc {vdd}

* clock and enable
* t=0 stands for a rising clock edge. cmp_en follows it by 100 ps as a
* flip-flop output would, the comparator fires at the falling edge and win is
* read just before the next rising edge, half a period later. The operating
* point with the clock high is already the precharged state, so the high phase
* is cut to tfire and each decision takes 5.9 ns of transient.
vclock clock 0 pulse({vdd} 0 {tfire} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclock clock clk 100
venable enable 0 pwl(0 0 100p 0 {100p+tedge} {vdd})
renable enable cmp_en 100

* held inputs across the held-level range of the corners
* The holds float behind a few kohm, so kickback moves them as it moves the
* detector's hold capacitors. The comparator is the first instance, as in the
* top level, so a sample's draws are the same in both.
vplus plus 0 dc {vcm+vdiff/2}
vminus minus 0 dc {vcm-vdiff/2}
rplus plus inp 3k
rminus minus inm 3k
x1 inp inm clk cmp_en win vdd 0 comparator
xholdp inp vdd cap_cmim w=25.8u l=25.8u
xholdm inm vdd cap_cmim w=25.8u l=25.8u
cwin win 0 5f

* start every run with win low
.ic v(x1.q)=0 v(x1.qb)={vdd}

.control
set num_threads=1
save v(win) v(clk) v(vdd)

* bisection on the differential input at the low, middle and high held level,
* nine steps over 40 mV, to 0.08 mV
let levels = vector(3)
let levels[0] = 0.74
let levels[1] = 0.9
let levels[2] = 1.06
let offsets = vector(3)
let level = 0
while level < 3
  let common = levels[level]
  alterparam vcm = $&common
  let low = -20m
  let high = 20m
  let step = 0
  while step < 9
    let mid = (low + high)/2
    alterparam vdiff = $&mid
    reset
    tran 20p 5.9n
    let last = length(v(win)) - 1
    if v(win)[last] > v(vdd)[last]/2
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
  end
  let offsets[level] = (low + high)/2
  let level = level + 1
end
let offset_low_mv = offsets[0]*1e3
let offset_mid_mv = offsets[1]*1e3
let offset_high_mv = offsets[2]*1e3
let offset_mv = vecmax(abs(offsets))*1e3
print offset_low_mv offset_mid_mv offset_high_mv offset_mv

* decision delay at the high level, the slowest, 1 mV past the trip point
let drive = offsets[2] + 1m
alterparam vdiff = $&drive
reset
tran 20p 5.9n
let half = v(vdd)[0]/2
let time_ns = time*1e9
setscale time_ns
* using the measure makes a missed win edge void the run
meas tran tdec_ns trig v(clk) val=$&half fall=1 targ v(win) val=$&half rise=1
let found = tdec_ns
.endc
.end
