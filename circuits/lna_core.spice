* inductively degenerated cascode pair, pseudo-differential, with the cascode split
* into four tank segments and three vdd segments a half for the gain step
*
* gain 00, 01, 10, 11 = en1 en2 en3 111, 011, 001, 000: tank segment 0 always conducts,
* and en_k high turns tank segment k on and vdd segment k off, low the reverse, so that
* four segments always conduct and the input device, the middle node and zin stay put

.subckt lna_core inp inn vgp vgn vcas sp sn outp outn en1 en2 en3 vdd vss

* dc block
xcbp inp vgp cap_cmim w=45u l=45u       $ 3 pF, six times the gate capacitance
xcbn inn vgn cap_cmim w=45u l=45u

* input devices
xm1p midp vgp sp vss sg13_lv_nmos w=320u l=0.13u ng=80    $ cgs resonates with lg below 8.4 nH
xm1n midn vgn sn vss sg13_lv_nmos w=320u l=0.13u ng=80

* tank segments, four 48 um like the earlier 200 um cascode: middle-node pole well above 2.4 GHz
xm2p0 outp gt0 midp vss sg13_lv_nmos w=48u l=0.13u ng=12   $ always on
xm2p1 outp gt1 midp vss sg13_lv_nmos w=48u l=0.13u ng=12
xm2p2 outp gt2 midp vss sg13_lv_nmos w=48u l=0.13u ng=12
xm2p3 outp gt3 midp vss sg13_lv_nmos w=48u l=0.13u ng=12
xm2n0 outn gt0 midn vss sg13_lv_nmos w=48u l=0.13u ng=12
xm2n1 outn gt1 midn vss sg13_lv_nmos w=48u l=0.13u ng=12
xm2n2 outn gt2 midn vss sg13_lv_nmos w=48u l=0.13u ng=12
xm2n3 outn gt3 midn vss sg13_lv_nmos w=48u l=0.13u ng=12

* vdd segments: a tank segment's admittance at the middle node is (gm + gds)/(1 + gds rl)
* against the tank's rl, a vdd segment's gm + gds, and an on segment loads the tank, so
* each vdd segment is sized in turn, with the ones before it in place, for its mode's
* step 20 log10(n/4) at tt on the extracted core (doc/design_notes.rst, "Gain 11 step
* short with vdd segments of one width")
xm3p1 vdd gv1 midp vss sg13_lv_nmos w=44.28u l=0.13u ng=12   $ gain 01, -2.50 dB
xm3p2 vdd gv2 midp vss sg13_lv_nmos w=48.48u l=0.13u ng=12   $ gain 10, -6.02 dB
xm3p3 vdd gv3 midp vss sg13_lv_nmos w=54.12u l=0.13u ng=12    $ gain 11, -12.04 dB
xm3n1 vdd gv1 midn vss sg13_lv_nmos w=44.28u l=0.13u ng=12
xm3n2 vdd gv2 midn vss sg13_lv_nmos w=48.48u l=0.13u ng=12
xm3n3 vdd gv3 midn vss sg13_lv_nmos w=54.12u l=0.13u ng=12

* cascode gate rail: vcas is vdd through the bias block's few hundred ohms, decoupled here;
* every gate line reaches it through rdamp and its driver, and no line is decoupled, so the
* common mode of the cascode gates sees a resistance that the differential signal, with
* each line shared by both halves, does not
xccp vcas vss cap_cmim w=30u l=30u      $ 1.35 pF, bulk decoupling of the rail
xccn vcas vss cap_cmim w=30u l=30u
xrdamp vcas vdrv vss rppd w=2u l=2.3u b=0    $ 330 ohm, damps the common mode with 0.5 nH of ground

* line drivers from the damped rail, one a line; tank line 0 is held on by a driver like
* the others, so that every conducting line sees the same source
xp0 gt0 vss vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2   $ 0.3 pF line in well under 1 ns
xp1 gt1 enb1 vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2
xn1 gt1 enb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2 gt2 enb2 vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2
xn2 gt2 enb2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp3 gt3 enb3 vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2
xn3 gt3 enb3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xq1 gv1 en1 vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2
xr1 gv1 en1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xq2 gv2 en2 vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2
xr2 gv2 en2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xq3 gv3 en3 vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2
xr3 gv3 en3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* enable inverters from vdd
xpe1 enb1 en1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ drives four driver gates
xne1 enb1 en1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpe2 enb2 en2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xne2 enb2 en2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpe3 enb3 en3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xne3 enb3 en3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends lna_core
