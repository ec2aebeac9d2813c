envelope growth of lcosc after the start seed
* ----------------------------------------------------------------------------
* growth.sp  loop gain from the small-signal envelope growth rate
* ----------------------------------------------------------------------------
* The supply is steady from the operating point, so the only kick is the seed
* at 40 ns. The envelope then grows as exp(sigma t) with
* sigma = (AH0 - 1)/(2 Rp C), where C is the total tank capacitance at the
* running frequency, 1/(w^2 L). The two peak windows lie 1.875 to 3.125 and
* 4.375 to 5.625 times tau = 2 Rp Cp after the seed, with Cp the specified
* tank capacitance. Note that at the fast corners the late window can reach
* about 0.2 V, where the core is no longer small-signal, so ah0_growth reads
* high there.

.include fixture.sp
.param vdd=1.2

vboard  bvdd  0     {vdd}
xdut    tp    tn    ibias vdd vss lcosc
xfix    tp    tn    ibias vdd vss bvdd fixture

.control
* time scale of the tank
* These vectors are made before the first analysis, so they land in the const
* plot and the measurements on the tran plot can still read them.
let seed       = 40n
let tau        = 2*rp_ohm*cp_f
let step       = 1/(200*f0_hz)
let stop       = seed + 6.25*tau
let early_from = seed + 1.875*tau
let early_to   = seed + 3.125*tau
let late_from  = seed + 4.375*tau
let late_to    = seed + 5.625*tau
let count_from = seed + 2.5*tau

tran $&step $&stop
let across = v(xfix.tankp)-v(xfix.tankn)
meas tran early  max across from=$&early_from to=$&early_to
meas tran late   max across from=$&late_from to=$&late_to
meas tran cross1 when across=0 rise=1 from=$&count_from
meas tran cross2 when across=0 rise=11 from=$&count_from

* growth rate and loop gain
let period        = (cross2-cross1)/10
let f_growth_ghz  = 1e-9/period
let growth_per_us = 1e-6*ln(late/early)/(late_from-early_from)
let c_total_pf    = 1e12*period^2/(4*pi^2*lp_h)
let ah0_growth    = 1 + 2*rp_ohm*c_total_pf*1e-12*growth_per_us*1e6
print early late
print f_growth_ghz growth_per_us c_total_pf ah0_growth
.endc

.end
