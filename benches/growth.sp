envelope growth of lcosc after the start seed
* ----------------------------------------------------------------------------
* growth.sp  loop gain from the small-signal envelope growth rate
* ----------------------------------------------------------------------------
* The supply is steady from the operating point, so the only kick is the seed
* at 40 ns. Between 55 and 85 ns the tank voltage is below 50 mV and the
* envelope grows as exp(sigma t) with sigma = (AH0 - 1)/(2 Rp C), where C is
* the total tank capacitance at the running frequency, 1/(w^2 L).

.include fixture.sp
.param vdd=1.2

vboard  bvdd  0     {vdd}
xdut    tp    tn    ibias vdd vss lcosc
xfix    tp    tn    ibias vdd vss bvdd fixture

.control
let rp    = 800
let ltank = 5n

tran 5p 90n
let across = v(xfix.tankp)-v(xfix.tankn)
meas tran early  max across from=55n to=65n
meas tran late   max across from=75n to=85n
meas tran cross1 when across=0 rise=1 from=60n
meas tran cross2 when across=0 rise=11 from=60n
let period        = (cross2-cross1)/10
let f_growth_ghz  = 1e-9/period
let growth_per_us = 1e-6*ln(late/early)/20n
let c_total_pf    = 1e12*period^2/(4*pi^2*ltank)
let ah0_growth    = 1 + 2*rp*c_total_pf*1e-12*growth_per_us*1e6
print early late
print f_growth_ghz growth_per_us c_total_pf ah0_growth
.endc

.end
