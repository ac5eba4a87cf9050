* holdtune top level: the five blocks, the on-chip coils and the estimated wire loads

.subckt holdtune inp inn iref clk cmp_en track sample code0 code1 code2 code3 win en1 en2 en3 outp outn vdd vss

* The comparator comes first, so that it takes the first mismatch draws of a
* sample, as it does in the comp and decide decks, and a sample's offset there
* is its offset here.
xcomparator vnew vbest clk cmp_en win vdd vss comparator
xamplifier inp inn iref vbdet en1 en2 en3 outp outn vdd vss amplifier
xbank outp outn code0 code1 code2 code3 vdd vss cap_bank
xdetector outp outn vbdet track sample vnew vbest vdd vss detector
xtank outp outn vdd tank_coils

* wire loads
* Every block is drawn and its extracted netlist carries its own wiring, so only the
* routing between blocks stays an estimate, at about 0.1 fF/um for a minimum-width
* Metal2 or Metal3 line beside its neighbours.
* held levels, 50 um from the detector's holds to the comparator beside them
cwvnew vnew vss 5f
cwvbest vbest vss 5f
* control lines, 100 um from the logic, the clock 150 um
cwclk clk vss 15f
cwcmp cmp_en vss 10f
cwtrack track vss 10f
cwsample sample vss 10f
cwcode0 code0 vss 10f
cwcode1 code1 vss 10f
cwcode2 code2 vss 10f
cwcode3 code3 vss 10f
cwwin win vss 10f
* gain-step enables, 100 um from the logic
cwen1 en1 vss 10f
cwen2 en2 vss 10f
cwen3 en3 vss 10f
* detector bias feed, 100 um from the bias
cwvbdet vbdet vss 10f

.ends holdtune

* bias, core, source coils, pads and gate feeds, which the model takes as one two-port
.subckt amplifier inp inn iref vbdet en1 en2 en3 outp outn vdd vss
xbias iref vgp vgn vcas vbdet vdd vss bias
xcore inp inn vgp vgn vcas sp sn outp outn en1 en2 en3 vdd vss lna_core
xlsp sp tail coil l=0.7n q=10
xlsn sn tail coil l=0.7n q=10
xrtail tail vss vss rsil w=12u l=3.9u b=0    $ 3 ohm, common-mode damping on a package's ground

* pad and esd capacitance
cwinp inp vss 80f
cwinn inn vss 80f

* bias feeds, 100 um from the bias to the core's gate feeds
cwvgp vgp vss 10f
cwvgn vgn vss 10f
cwvcas vcas vss 10f
.ends amplifier

.subckt tank_coils outp outn vdd
xlt outp outn vdd tapped_coil l=1n q=10 k=0.5    $ one center-tapped coil, the common mode sees a third of its halves
.ends tank_coils
