* tank capacitor bank

.subckt cap_bank outp outn code0 code1 code2 code3 vdd vss

* fixed tank capacitance, returned to vdd so that supply ripple does not ring the tank
xcfp1 outp vdd cap_cmim w=31.6u l=31.6u    $ 3.0 pf a side with xcfp2, centres the range on 2.4 ghz with the drawn blocks
xcfp2 outp vdd cap_cmim w=31.6u l=31.6u
xcfn1 outn vdd cap_cmim w=31.6u l=31.6u
xcfn2 outn vdd cap_cmim w=31.6u l=31.6u

* bit drivers
xd0 code0 g0 h0 vdd vss bank_driver wn=0.5u wp=1.2u
xd1 code1 g1 h1 vdd vss bank_driver wn=1u wp=2.4u
xd2 code2 g2 h2 vdd vss bank_driver wn=2u wp=4.8u
xd3 code3 g3 h3 vdd vss bank_driver wn=4u wp=9.6u    $ 0.25 pf of switch gate in 50 ps

* bit 0, one unit per side
xu0p0 outp a0 cap_bank_unit
xu0n0 outn b0 cap_bank_unit
xs0 a0 g0 b0 vss sg13_lv_nmos w=20u l=0.13u ng=8     $ 33 ohm, unit q of 40 at 2.4 ghz
xk0 a0 b0 g0 h0 vss cap_bank_bias wk=0.5u

* bit 1, two units per side
xu1p0 outp a1 cap_bank_unit
xu1p1 outp a1 cap_bank_unit
xu1n0 outn b1 cap_bank_unit
xu1n1 outn b1 cap_bank_unit
xs1 a1 g1 b1 vss sg13_lv_nmos w=40u l=0.13u ng=16
xk1 a1 b1 g1 h1 vss cap_bank_bias wk=1u

* bit 2, four units per side
xu2p0 outp a2 cap_bank_unit
xu2p1 outp a2 cap_bank_unit
xu2p2 outp a2 cap_bank_unit
xu2p3 outp a2 cap_bank_unit
xu2n0 outn b2 cap_bank_unit
xu2n1 outn b2 cap_bank_unit
xu2n2 outn b2 cap_bank_unit
xu2n3 outn b2 cap_bank_unit
xs2 a2 g2 b2 vss sg13_lv_nmos w=80u l=0.13u ng=32
xk2 a2 b2 g2 h2 vss cap_bank_bias wk=2u

* bit 3, eight units per side
xu3p0 outp a3 cap_bank_unit
xu3p1 outp a3 cap_bank_unit
xu3p2 outp a3 cap_bank_unit
xu3p3 outp a3 cap_bank_unit
xu3p4 outp a3 cap_bank_unit
xu3p5 outp a3 cap_bank_unit
xu3p6 outp a3 cap_bank_unit
xu3p7 outp a3 cap_bank_unit
xu3n0 outn b3 cap_bank_unit
xu3n1 outn b3 cap_bank_unit
xu3n2 outn b3 cap_bank_unit
xu3n3 outn b3 cap_bank_unit
xu3n4 outn b3 cap_bank_unit
xu3n5 outn b3 cap_bank_unit
xu3n6 outn b3 cap_bank_unit
xu3n7 outn b3 cap_bank_unit
xs3 a3 g3 b3 vss sg13_lv_nmos w=160u l=0.13u ng=64   $ scaled with the bit
xk3 a3 b3 g3 h3 vss cap_bank_bias wk=4u

.ends cap_bank

* one switched unit of a side
.subckt cap_bank_unit top bottom
xc top bottom cap_cmim w=8.7u l=8.7u      $ 114 ff, top step under 1.5% on the drawn bank alone
.ends cap_bank_unit

* switch node bias
* the rppd holds an open bit's plates at vdd, which keeps the switch junctions
* reverse biased; the shunt devices pull a closing bit's plates to ground within
* a nanosecond, because the rppd alone would take several cycles
.subckt cap_bank_bias a b g h vss wk=1u
xra a h vss rppd w=0.5u l=77u b=0    $ 40 kohm, small loss on an open bit
xrb b h vss rppd w=0.5u l=77u b=0
xna a g vss vss sg13_lv_nmos w={wk} l=0.13u ng=1    $ 1/40 of the switch
xnb b g vss vss sg13_lv_nmos w={wk} l=0.13u ng=1
.ends cap_bank_bias

* two inverters from the code line: g follows the code, h is its complement
.subckt bank_driver code g h vdd vss wn=1u wp=2.4u
xn1 h code vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1 h code vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xn2 g h vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xp2 g h vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends bank_driver
