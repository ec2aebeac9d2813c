* ----------------------------------------------------------------------------
* fixture.sp  off-chip tank, bond wires, pads and supplies
* ----------------------------------------------------------------------------
* Board ground is node 0. The chip side is tp tn ibias vdd vss, and bvdd is the
* board supply, which each bench drives.

.subckt fixture tp tn ibias vdd vss bvdd

* tank between the board ends of the bond wires
lbondp  tp     bondp   4n
rbondp  bondp  tankp   1.0
lbondn  tn     bondn   4n
rbondn  bondn  tankn   1.0
ltank   tankp  tankn   5n
ctank   tankp  tankn   5p
rtank   tankp  tankn   800

* pads and ESD on each tank pin
xpadp   tp     vss     cap_cmim w=8u l=8u
xpadn   tn     vss     cap_cmim w=8u l=8u
xesdvp  vdd    tp  vss diodevdd_2kv
xesdsp  vdd    tp  vss diodevss_2kv
xesdvn  vdd    tn  vss diodevdd_2kv
xesdsn  vdd    tn  vss diodevss_2kv

* supply bond wires
lbondvdd bvdd   bondvdd 4n
rbondvdd bondvdd vdd    1.0
lbondvss 0      bondvss 4n
rbondvss bondvss vss    1.0

* reference current from the board supply
iref    bvdd   ibias   dc 20u

* start seed, 145 aC into tp at 40 ns
iseed   0      tp      pulse(0 145n 40n 1p 1p 1n)

.ends fixture
