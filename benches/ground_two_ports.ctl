* differential and common-mode two-ports of the ground deck at the present ground
* inductance and gain mode, each folded into the least mu so far, kept in the variables
* mu_ground_min and mu_common_ground_min, which the deck sets first with ground_nh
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
if least < $mu_ground_min
  set mu_ground_min = "$&least"
end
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
echo "common-mode mu at $ground_nh nH: $&least at $&at Hz"
if least < $mu_common_ground_min
  set mu_common_ground_min = "$&least"
end
.endc
