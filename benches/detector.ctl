.control
set num_threads=1
save v(xdut.venv) v(vnew) v(vbest) v(tonep) v(outp) i(vground)
tran 5p 790n 0 10p
linearize
let dt = 5p
let index = vector(length(time))

* load on the tank at the gain floor, 11 periods
let drive = (v(tonep) - v(outp))/120
let drive = drive[35n/dt, 39.5833n/dt] - mean(drive[35n/dt, 39.5833n/dt])
let phase = 2*pi*2.4e9*time[35n/dt, 39.5833n/dt]
let load_ff = 2*mean(drive*cos(phase))/(2*pi*2.4e9*0.141)*1e15
let load_kohm = 0.141/(2*mean(drive*sin(phase)))/1e3

* level and ripple with both branches open, 21 periods of 4.8 GHz
let envelope = v(xdut.venv)[44n/dt, 48.375n/dt]
let venv_v = mean(envelope)
let envelope = envelope - venv_v
let phase = 2*pi*4.8e9*time[44n/dt, 48.375n/dt]
let ripple_mv = 2*sqrt(mean(envelope*cos(phase))^2 + mean(envelope*sin(phase))^2)*1e3

* ripple left on vnew while it tracks
let tracked = v(vnew)[145n/dt, 149.375n/dt]
let tracked = tracked - mean(tracked)
let phase = 2*pi*4.8e9*time[145n/dt, 149.375n/dt]
let hold_ripple_mv = 2*sqrt(mean(tracked*cos(phase))^2 + mean(tracked*sin(phase))^2)*1e3

* slope from settled holds 1 dB apart
let heldlow = mean(v(vnew)[94n/dt, 98n/dt])
let heldhigh = mean(v(vnew)[154n/dt, 158n/dt])
let slope_mv_db = (heldhigh - heldlow)*1e3

* settling after 20 mV steps of the tone
* Each step is judged against the level that vnew tracks at the end of a
* second track window on the same tone, so droop and pedestal drop out.
let trackstep = mean(v(vnew)[209.5n/dt, 209.95n/dt])
let trackhigh = mean(v(vnew)[149.5n/dt, 149.95n/dt])
let outside = abs(v(vnew) - trackstep) gt 1m
let fallend = vecmax(outside[170n/dt, 180n/dt]*index[170n/dt, 180n/dt])
let outside = abs(v(vnew) - trackhigh) gt 1m
let riseend = vecmax(outside[230n/dt, 240n/dt]*index[230n/dt, 240n/dt])
let settle_ns = max(fallend*dt - 170n, riseend*dt - 230n)*1e9
let heldfall = mean(v(vnew)[184n/dt, 188n/dt])
let heldstep = mean(v(vnew)[214n/dt, 218n/dt])
let heldrise = mean(v(vnew)[244n/dt, 248n/dt])
let held_error_mv = max(abs(heldfall - heldstep), abs(heldrise - heldhigh))*1e3

* droop of the best hold through the idle codes
let droop_mv = abs(mean(v(vbest)[784n/dt, 788n/dt]) - mean(v(vbest)[144n/dt, 148n/dt]))*1e3

* branch difference and supply current
let branches = v(vnew) - v(vbest)
let together = mean(branches[44n/dt, 48n/dt])
let margin_mv = -mean(branches[154n/dt, 158n/dt])*1e3
let current_ua = mean(i(vground)[50n/dt, 290n/dt])*1e6

print load_ff load_kohm venv_v ripple_mv hold_ripple_mv slope_mv_db held_error_mv droop_mv margin_mv current_ua
if settle_ns < 9.99
  print settle_ns
else
  echo "vnew is not within 1 mV of its level at the end of a track window"
end
set together = "$&together"

* pedestal difference with the lose plate held at vdd
* The second run ties the lose plate to vdd, so that vnew takes only the pedestals. The
* plate is reached by its net's name, which the extracted netlists keep, where an instance
* parameter such as xclose's multiplier is not, since their devices are renumbered.
alter rlosehold = 1m
tran 5p 50n 0 10p
linearize
let pedestal = mean(v(vnew)[44n/5p, 48n/5p] - v(vbest)[44n/5p, 48n/5p])
let pedestal_mv = abs(pedestal)*1e3
let lose_mv = (pedestal - $together)*1e3
print pedestal_mv lose_mv
.endc

