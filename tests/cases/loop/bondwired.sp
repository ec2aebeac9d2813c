* ----------------------------------------------------------------------------
* bondwired.sp  tank behind series inductors, stand-in for the loop bench
* ----------------------------------------------------------------------------
* One parallel tank rp, lp, cp between the board ends of two series
* inductors ls, set by the test with .param lines. The fixture's
* conductance seen at the pins rises with frequency through the tank's
* resonance, so a core with its own capacitance reads Re T at the
* zero-phase crossing below its R_p/R_N.

.param rp=800 lp=5n cp=5p ls=4n f0=1e9

* vectors of the control section, as in tank.sp
.csparam f0_hz={f0}
.csparam lp_h={lp}
.csparam cp_f={cp}
.csparam rp_ohm={rp}
.csparam ibias_a=0

.subckt fixture tp tn ibias vdd vss bvdd
lsp     tp     tankp  {ls}
lsn     tn     tankn  {ls}
ltank   tankp  tankn  {lp}
ctank   tankp  tankn  {cp}
rtank   tankp  tankn  {rp}
vground vss    0      0
rsupply bvdd   vdd    1
.ends fixture
