* ----------------------------------------------------------------------------
* fixture.sp  off-chip tank, bond wires, pads and supplies
* ----------------------------------------------------------------------------
* Board ground is node 0. The chip side is tp tn ibias vdd vss, and bvdd is the
* board supply, which each bench drives. The tank and the reference current
* are those of the specification, read from the tank.sp that kiltank size
* writes, so the core must be sized before any bench runs.

.include ../build/lcosc/tank.sp

.subckt fixture tp tn ibias vdd vss bvdd

* tank between the board ends of the bond wires
lbondp  tp     bondp   4n
rbondp  bondp  tankp   1.0
lbondn  tn     bondn   4n
rbondn  bondn  tankn   1.0
ltank   tankp  tankn   {tank_lp}
ctank   tankp  tankn   {tank_cp}
rtank   tankp  tankn   {tank_rp}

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
iref    bvdd   ibias   dc {ibias}

* start seed into tp at 40 ns
* The charge is close to the kT/C charge of the tank, sqrt(k T C) at 300 K,
* and scales with sqrt(C) from 145 aC at 5 pF.
iseed   0      tp      pulse(0 {145n*sqrt(tank_cp/5p)} 40n 1p 1p 1n)

.ends fixture
