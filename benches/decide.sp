decide: threshold of the held new level against the held best through the detector and comparator

* tone at the 24 dB gain floor for the best branch, a larger one for the new branch
.param tone=2.4e9 abest=0.141 ratio=1.06
.param anew={abest*ratio}

vsupply vdd 0 {vdd}

* antiphase tones through the tank resistance, stepped at the code change
vamp amp 0 pwl(0 {abest} 35n {abest} 35.05n {anew})
btonep tonep 0 v = vdd + v(amp)*sin(2*pi*tone*time)
btonen tonen 0 v = vdd - v(amp)*sin(2*pi*tone*time)
rtonep tonep outp 120
rtonen tonen outn 120

* clock through 100 ohm, rising at 5 ns and every 10 ns after
vclk clksource 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clksource clk 100

* both branches follow in reset, best holds at 35 ns, new holds at 45 ns
* the comparator is qualified from 45 to 55 ns and fires at the falling edge at 50 ns
vtrack tracksource 0 pwl(0 {vdd} 45n {vdd} 45.05n 0)
rtrack tracksource track 100
vsample samplesource 0 pwl(0 {vdd} 35n {vdd} 35.05n 0)
rsample samplesource sample 100
vcmp cmpsource 0 pwl(0 0 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0)
rcmp cmpsource cmp_en 100

* comparator first, as in the top level, for the same mismatch draws
xcomparator vnew vbest clk cmp_en win vdd 0 comparator

* bias network from the bench reference
iref vdd iref dc 100u
xbias iref vgp vgn vcas vbdet vdd 0 bias

xdetector outp outn vbdet track sample vnew vbest vdd 0 detector
cwin win 0 10f
.csparam vsupply={vdd}

.control
set num_threads=1
save xdetector.venv win

* bisection on the new tone, from 0.5 dB below the best one to 1 dB above it, so that a
* threshold under zero, on a sample whose offset favours a win, is found too
* If the comparator still loses 1 dB above, the bracket moves up by 6 dB, at most three
* times, so that a lose bias far beyond the design's is measured as well.
let low = 0.9441
let high = 1.122
let lowgap = 0
let highgap = 0
let checks = 0
let step = 0
let moves = 0
while step < 11
  if step = 0
    let ratio = low
  else
    if step = 1
      let ratio = high
    else
      let ratio = (low + high) / 2
    end
  end
  alterparam ratio = $&ratio
  reset

  * near the threshold win settles up to 4 ns after the falling edge at ss_hot,
  * so it is read just before the logic reads it at 55 ns
  tran 5p 55n 0 10p
  meas tran vbestlevel find v(xdetector.venv) at=34.9n
  meas tran vnewlevel find v(xdetector.venv) at=44.9n
  meas tran decision find v(win) at=54.9n
  let gapvalue = (vnewlevel - vbestlevel) * 1e3
  let wonvalue = decision gt vsupply / 2
  set gap = "$&gapvalue"
  set won = "$&wonvalue"
  set run = $curplot
  setplot const
  destroy $run
  let gap = $gap
  let won = $won
  if step = 0
    let checks = checks + (1 - won)
    let lowgap = gap
  else
    if step = 1
      if won
        let checks = checks + 1
        let highgap = gap
      else
        if moves < 3
          let low = high
          let lowgap = gap
          let high = 2 * high
          let moves = moves + 1
          let step = 0
        end
      end
    else
      if won
        let high = ratio
        let highgap = gap
      else
        let low = ratio
        let lowgap = gap
      end
    end
  end
  let step = step + 1
end

* the threshold is only defined when the bounds decide opposite ways
if checks = 2
  let threshold_mv = (lowgap + highgap) / 2
  print threshold_mv
else
  echo "the comparator did not lose at -0.5 dB and win at 19 dB or below, so no threshold is given"
end
.endc
.end
