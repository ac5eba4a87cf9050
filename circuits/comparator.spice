* strongarm comparator with set-reset latch

.subckt comparator inp inm clk cmp_en win vdd vss

* clock qualifier
* The latch evaluates only while clk is low and cmp_en is high. clk enters the
* nor gate directly and cmp_en through three inverters, so an enable that
* changes at the rising clock edge arrives after clk has closed the gate.
xen1n en1 cmp_en vss vss sg13_lv_nmos w=0.5u l=0.13u                  $ minimum, delay only
xen1p en1 cmp_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xen2n en2 en1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xen2p en2 en1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xen3n enb en2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xen3p enb en2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgo1n go clk vss vss sg13_lv_nmos w=0.5u l=0.13u                      $ minimum, drives one inverter
xgo2n go enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xgo1p gomid enb vdd vdd sg13_lv_pmos w=2u l=0.13u                     $ series pair, wider to balance
xgo2p go clk gomid vdd sg13_lv_pmos w=2u l=0.13u

* clock driver
xdr1n gob go vss vss sg13_lv_nmos w=1u l=0.13u                        $ taper toward the driver
xdr1p gob go vdd vdd sg13_lv_pmos w=2u l=0.13u
xdr2n eval gob vss vss sg13_lv_nmos w=3u l=0.13u ng=2                 $ tail and eight microns of precharge gates
xdr2p eval gob vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* strongarm
xtail tail eval vss vss sg13_lv_nmos w=4u l=1u ng=2                   $ long, so the input pair stays near weak inversion at a held level near vdd
xinp dp inp tail vss sg13_lv_nmos w=160u l=0.5u ng=16                 $ 80 um2, the pair sets the offset near vdd
xinm dm inm tail vss sg13_lv_nmos w=160u l=0.5u ng=16
xlnp xp xm dp vss sg13_lv_nmos w=48u l=0.5u ng=8                      $ wide and long, latch offset divided by input gain
xlnm xm xp dm vss sg13_lv_nmos w=48u l=0.5u ng=8
xlpp xp xm vdd vdd sg13_lv_pmos w=48u l=0.4u ng=8                     $ fast regeneration, length against dl mismatch
xlpm xm xp vdd vdd sg13_lv_pmos w=48u l=0.4u ng=8
xpxp xp eval vdd vdd sg13_lv_pmos w=2u l=0.13u                        $ precharge within the clk-high half
xpxm xm eval vdd vdd sg13_lv_pmos w=2u l=0.13u
xpdp dp eval vdd vdd sg13_lv_pmos w=2u l=0.13u
xpdm dm eval vdd vdd sg13_lv_pmos w=2u l=0.13u

* output inverters
* two inverters on each side keep the set-reset latch off xp and xm, whose
* load would otherwise depend on the stored state and give 1 mV of hysteresis.
xop1n xpb xp vss vss sg13_lv_nmos w=0.5u l=0.13u                      $ minimum load on xp and xm
xop1p xpb xp vdd vdd sg13_lv_pmos w=1u l=0.13u
xop2n setb xpb vss vss sg13_lv_nmos w=0.5u l=0.13u
xop2p setb xpb vdd vdd sg13_lv_pmos w=1u l=0.13u
xom1n xmb xm vss vss sg13_lv_nmos w=0.5u l=0.13u
xom1p xmb xm vdd vdd sg13_lv_pmos w=1u l=0.13u
xom2n resetb xmb vss vss sg13_lv_nmos w=0.5u l=0.13u
xom2p resetb xmb vdd vdd sg13_lv_pmos w=1u l=0.13u

* nand latch
xsp1 q setb vdd vdd sg13_lv_pmos w=1u l=0.13u                         $ small, holds between decisions
xsp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xsn2 q qb sq vss sg13_lv_nmos w=1u l=0.13u
xsn1 sq setb vss vss sg13_lv_nmos w=1u l=0.13u
xrp1 qb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xrn2 qb q rq vss sg13_lv_nmos w=1u l=0.13u
xrn1 rq resetb vss vss sg13_lv_nmos w=1u l=0.13u

* output buffer
xwinn win qb vss vss sg13_lv_nmos w=1u l=0.13u                        $ drives gates and wiring only
xwinp win qb vdd vdd sg13_lv_pmos w=2u l=0.13u
xdumn qdum q vss vss sg13_lv_nmos w=1u l=0.13u                        $ matches the load on q
xdump qdum q vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends comparator
