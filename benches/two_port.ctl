* edwards-sinsky mu of a two-port at $two_port_ohms a port, from a forward run in plot
* $two_port_forward (v1, i1, v2, output open) and a reverse run in the current plot
* (v1r, i1r, v2r, input source off, 1 a into the output), left in vector mu
.control
let a1 = ({$two_port_forward}.v1 + $two_port_ohms * {$two_port_forward}.i1) / 2
let b1 = ({$two_port_forward}.v1 - $two_port_ohms * {$two_port_forward}.i1) / 2
let a2 = {$two_port_forward}.v2 / 2
let b2 = {$two_port_forward}.v2 / 2
let a1r = (v1r + $two_port_ohms * i1r) / 2
let b1r = (v1r - $two_port_ohms * i1r) / 2
let a2r = (v2r + $two_port_ohms) / 2
let b2r = (v2r - $two_port_ohms) / 2
let det = a1 * a2r - a1r * a2
let s11 = (b1 * a2r - b1r * a2) / det
let s12 = (b1r * a1 - b1 * a1r) / det
let s21 = (b2 * a2r - b2r * a2) / det
let s22 = (b2r * a1 - b2 * a1r) / det
let delta = s11 * s22 - s12 * s21
let mu = (1 - mag(s11)^2) / (mag(s22 - delta * conj(s11)) + mag(s12 * s21))
.endc
