psrr: signal gain against supply gain at 2.4 GHz, bank at its highest-gain code

.include circuits/coil.spice
.include circuits/tapped_coil.spice
.include circuits/holdtune.spice
.include benches/fixture.inc
.include benches/codes.inc

vdd vdd 0 dc {vdd} ac 0
xss sourcep sourcen code0 code1 code2 code3 outp outn vdd 0 small_signal

* balun, one antiphase half per side
vsp sourcep 0 dc 0 ac 0.70710678
vsn sourcen 0 dc 0 ac -0.70710678

.control
set num_threads=1
.endc

.include benches/best_code.ctl

.control
echo "code = $best_code"
save outp outn

* signal, 1 v at the unbalanced port
ac lin 1 2.4e9 2.4e9
set signal = $curplot
let signal_db = db((v(outp) - v(outn)) / 0.5)

* supply, 1 v on vdd
alter vsp acmag=0
alter vsn acmag=0
alter vdd acmag=1
ac lin 1 2.4e9 2.4e9
let supply_db = db(v(outp) - v(outn))

let rejection_db = {$signal}.signal_db - supply_db
print rejection_db

* one output about vdd, and the halves' difference against it
let side = (v(outp) + v(outn))/2 - 1
let side_db = db(side)
let mismatch_pct = 100*mag(v(outp) - v(outn))/mag(side)
print side_db
print mismatch_pct

* gain 11 at the same code: the gate rail's filtering of vdd and the vdd segments' drains
* both move with the mode
alter vdd acmag=0
alterparam gain_mode = 3
reset
alter vsp acmag=0.70710678
alter vsn acmag=-0.70710678
ac lin 1 2.4e9 2.4e9
set signal_11 = $curplot
let signal_11_db = db((v(outp) - v(outn)) / 0.5)
alter vsp acmag=0
alter vsn acmag=0
alter vdd acmag=1
ac lin 1 2.4e9 2.4e9
let rejection_11_db = {$signal_11}.signal_11_db - db(v(outp) - v(outn))
print rejection_11_db
.endc
.end
