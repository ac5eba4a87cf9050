* reference mirrors and filtered gate feeds

.subckt bias iref vgp vgn vcas vbdet vdd vss

* input device replica
xmref iref iref tail vss sg13_lv_nmos w=7.2u l=0.13u ng=2   $ 1/44 of the input device, 4.3 mA per half
xrtail tail vss vss rsil w=1u l=36u b=0    $ 262 ohm, the source coils' common 3 ohm at the replica's current

* gate feeds
xrap iref feedp vss rppd w=1u l=19u b=0    $ 5 kohm
xcfp feedp vss cap_cmim w=36u l=36u        $ 1.9 pF
xrfp feedp vgp vss rppd w=1u l=58u b=0     $ 15 kohm, sets isolation and feed noise
xran iref feedn vss rppd w=1u l=19u b=0
xcfn feedn vss cap_cmim w=36u l=36u
xrfn feedn vgn vss rppd w=1u l=58u b=0

* cascode gate rail at vdd: no dc current, so nothing drops; a few hundred ohms, so that a
* mode change, which moves up to six gate lines of the core, settles in nanoseconds
xrcas vdd vcas vss rppd w=1u l=1.5u b=0    $ 455 ohm, 1.8 ns with the 4 pF of the rail
xccas vcas vss cap_cmim w=30u l=30u        $ 1.35 pF

* detector sink reference
xmsink mirror iref sinktail vss sg13_lv_nmos w=3.6u l=0.13u ng=1   $ half the replica, 50 uA
* The sink's source resistor is drawn as two units of xrtail in series, either side of it
* in one row, so that the 2:1 ratio holds with the contacts (73.2 um in one piece before).
xrsink1 sinktail sinkmid vss rsil w=1u l=36u b=0    $ twice xrtail, the replica's drop at half its current
xrsink2 sinkmid vss vss rsil w=1u l=36u b=0
xmpd mirror mirror vdd vdd sg13_lv_pmos w=10u l=1u ng=5       $ five units
xmps sink mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1          $ one unit, 10 uA
xmdet sink sink vss vss sg13_lv_nmos w=2u l=1u ng=1            $ twin of the detector sinks
xrdet sink vbdet vss rppd w=1u l=77u b=0                      $ 20 kohm
xcdet vbdet vss cap_cmim w=26u l=26u                          $ 1 pF

* supply damping
xrsnub vdd snub vss rsil w=2u l=6u b=0     $ 21 ohm, near the ground bond's characteristic impedance
xcsnub snub vss cap_cmim w=36u l=36u       $ 1.9 pF, damps the supply's resonance with a ground bond

.ends bias
