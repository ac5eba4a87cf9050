* differential and common-mode two-ports of the ground deck at the present ground
* inductance and gain mode, whose least mu goes to ground.txt as a row of mode, ground
* inductance, differential least, common-mode least and the latter's frequency; the deck
* sets gain_mode_now and ground_nh
.control
alter icommonp acmag=0
alter icommonn acmag=0
alter iport acmag=0
alter vsp acmag=0.70710678
alter vsn acmag=-0.70710678
ac dec 40 1e8 2e10
set two_port_forward = $curplot
let v1 = v(xss.xsource.gp) - v(xss.xsource.gn)
let i1 = (v(sourcep) - v(xss.xsource.gp) - v(sourcen) + v(xss.xsource.gn)) / 100
let v2 = v(outp) - v(outn)
alter vsp acmag=0
alter vsn acmag=0
alter iport acmag=1
ac dec 40 1e8 2e10
let v1r = v(xss.xsource.gp) - v(xss.xsource.gn)
let i1r = (v(sourcep) - v(xss.xsource.gp) - v(sourcen) + v(xss.xsource.gn)) / 100
let v2r = v(outp) - v(outn)
set two_port_ohms = 100
.endc

.include benches/two_port.ctl

.control
let least = vecmin(mu)
set differential = "$&least"
alter iport acmag=0
alter vsp acmag=0.70710678
alter vsn acmag=0.70710678
ac dec 40 1e8 2e10
set two_port_forward = $curplot
let v1 = (v(xss.xsource.gp) + v(xss.xsource.gn)) / 2
let i1 = (v(sourcep) - v(xss.xsource.gp) + v(sourcen) - v(xss.xsource.gn)) / 50
let v2 = (v(outp) + v(outn)) / 2
alter vsp acmag=0
alter vsn acmag=0
alter icommonp acmag=0.5
alter icommonn acmag=0.5
ac dec 40 1e8 2e10
let v1r = (v(xss.xsource.gp) + v(xss.xsource.gn)) / 2
let i1r = (v(sourcep) - v(xss.xsource.gp) + v(sourcen) - v(xss.xsource.gn)) / 50
let v2r = (v(outp) + v(outn)) / 2
set two_port_ohms = 25
.endc

.include benches/two_port.ctl

.control
let least = vecmin(mu)
let at = 0
let k = 0
while k < length(mu)
  if mu[k] = least
    let at = frequency[k]
  end
  let k = k + 1
end
echo "$gain_mode_now $ground_nh $differential $&least $&at" >> ground.txt
.endc
