.subckt detector outp outn vbdet track sample vnew vbest vdd vss

* followers
* Both followers sit in one isolated p-well tied to venv, so their threshold
* does not move with the envelope and the pair keeps about 0.9 V/V.
xmfp vdd outp venv venv sg13_lv_nmos w=48u l=0.13u ng=6   $ weak inversion at 20 uA, about 47 fF on the tank
xmfn vdd outn venv venv sg13_lv_nmos w=48u l=0.13u ng=6   $ matches xmfp
xiso venv vdd vss isolbox w=14.1u l=15.3u                   $ the well as drawn around both followers, n ring on vdd
xmsink venv vbdet vss vss sg13_lv_nmos w=8u l=1u ng=4     $ four bias units, 40 uA for settling
xcenv venv vdd cap_cmim w=26u l=26u                       $ 1 pF, ripple against settling

* track buffers
xtrack1p trackb track vdd vdd sg13_lv_pmos w=4u l=0.13u     $ drives the 16u switch gate in 50 ps
xtrack1n trackb track vss vss sg13_lv_nmos w=2u l=0.13u
xtrack2p trackd trackb vdd vdd sg13_lv_pmos w=4u l=0.13u    $ same edge as trackb
xtrack2n trackd trackb vss vss sg13_lv_nmos w=2u l=0.13u
xtrack3p tracke trackd vdd vdd sg13_lv_pmos w=1u l=0.13u    $ delay only
xtrack3n tracke trackd vss vss sg13_lv_nmos w=0.5u l=0.13u
xtrack4p lose tracke vdd vdd sg13_lv_pmos w=1u l=0.13u    $ lose drive falls after the switch opens
xtrack4n lose tracke vss vss sg13_lv_nmos w=0.5u l=0.13u

* new branch
xnewn venv trackd vnew vss sg13_lv_nmos w=8u l=0.13u ng=2     $ carries the low end of venv
xnewp venv trackb vnew vdd sg13_lv_pmos w=16u l=0.13u ng=4    $ about 600 ohm at ss_cold
xnewnd vnew trackb vnew vss sg13_lv_nmos w=4u l=0.13u ng=1    $ half-size dummy
xnewpd vnew trackd vnew vdd sg13_lv_pmos w=8u l=0.13u ng=2    $ half-size dummy
xcnew vnew vdd cap_cmim w=26u l=26u                           $ 1 pF against comparator kickback
* Lose bias: lose falls from vdd after the new branch opens and steps vnew down
* by vdd * Cclose / (Cnew + Cclose), 2.35 mV at tt (benches/detector.sp), so a new
* level must beat the held best by about 1.9 mV through the branches and the
* comparator (benches/decide.sp) before it wins. The equation model's scan
* (make lose-bias) puts the least worst code loss over 200 tank shifts, with the
* comparator offset anywhere within +-4 mV and the hold's drift over a search, at
* a threshold about 1 mV lower; that needs half the rules' least MIM, or holds
* twice as large, which by estimate settle in 12 ns at ss_hot against the 10 ns
* track (8.4 ns with these, runs/detector.txt).
xclose vnew lose cap_cmim w=1.14u l=1.15u                     $ 2.1 fF, the rules' least MIM: width 1.14 um (MIM.a), area 1.30 um2 (MIM.f)

* sample buffers
xsample1p sampleb sample vdd vdd sg13_lv_pmos w=4u l=0.13u
xsample1n sampleb sample vss vss sg13_lv_nmos w=2u l=0.13u
xsample2p sampled sampleb vdd vdd sg13_lv_pmos w=4u l=0.13u
xsample2n sampled sampleb vss vss sg13_lv_nmos w=2u l=0.13u
xsample3p samplee sampled vdd vdd sg13_lv_pmos w=1u l=0.13u   $ load twin of xtrack3
xsample3n samplee sampled vss vss sg13_lv_nmos w=0.5u l=0.13u

* best branch
xbestn venv sampled vbest vss sg13_lv_nmos w=8u l=0.13u ng=2
xbestp venv sampleb vbest vdd sg13_lv_pmos w=16u l=0.13u ng=4
xbestnd vbest sampleb vbest vss sg13_lv_nmos w=4u l=0.13u ng=1
xbestpd vbest sampled vbest vdd sg13_lv_pmos w=8u l=0.13u ng=2
xcbest vbest vdd cap_cmim w=26u l=26u
xcbal vbest vss cap_cmim w=1.14u l=1.15u                      $ twin of xclose, static plate

.ends detector
