* ----------------------------------------------------------------------------
* fixture.sp  plain tanks in series, stand-in for the loop bench tests
* ----------------------------------------------------------------------------
* Three parallel tanks in series between the pins. Each resonates at its own
* frequency with its own resistance, set by the test with .param lines. The
* impedance at each resonance is close to that tank's resistance. The first
* tank's l1 and c1 default to 5 nH and 5 pF, and the specified f0 to 1 GHz.
* ngspice keeps the last .param of a name, so a test that sets them puts its
* line after the include.

.param l1=5n c1=5p f0=1e9

* vectors of the control section, as in tank.sp
* The stand-in has no reference current, so ibias_a is 0.
.csparam f0_hz={f0}
.csparam lp_h={l1}
.csparam cp_f={c1}
.csparam rp_ohm={r1}
.csparam ibias_a=0

.subckt fixture tp tn ibias vdd vss bvdd
l1      tp     n1     {l1}
c1      tp     n1     {c1}
r1      tp     n1     {r1}
l2      n1     n2     {l2}
c2      n1     n2     {c2}
r2      n1     n2     {r2}
l3      n2     tn     {l3}
c3      n2     tn     {c3}
r3      n2     tn     {r3}
vground vss    0      0
rsupply bvdd   vdd    1
.ends fixture
