steady swing and tail headroom of lcosc
* ----------------------------------------------------------------------------
* swing.sp  steady differential swing and lowest tail voltage
* ----------------------------------------------------------------------------
* The supply is steady from the operating point and the seed at 40 ns starts
* the core. The run ends 45 times tau = 2 Rp Cp of the specified tank after
* the seed, and the figures are taken over its last 40 periods of f0.

.include fixture.sp
.param vdd=1.2

vboard  bvdd  0     {vdd}
xdut    tp    tn    ibias vdd vss lcosc
xfix    tp    tn    ibias vdd vss bvdd fixture

.control
* time scale of the tank
* These vectors are made before the first analysis, so they land in the const
* plot and the measurements on the tran plot can still read them.
let seed   = 40n
let tau    = 2*rp_ohm*cp_f
let step   = 1/(100*f0_hz)
let stop   = seed + 45*tau
let steady = stop - 40/f0_hz

tran $&step $&stop 0 $&step
let pins  = v(tp)-v(tn)
let tank  = v(xfix.tankp)-v(xfix.tankn)
meas tran pin_peak  max pins       from=$&steady to=$&stop
meas tran pin_low   min pins       from=$&steady to=$&stop
meas tran tank_peak max tank       from=$&steady to=$&stop
meas tran tail_a    min v(xdut.sa) from=$&steady to=$&stop
meas tran tail_b    min v(xdut.sb) from=$&steady to=$&stop
meas tran tp_low    min v(tp)      from=$&steady to=$&stop
meas tran tp_high   max v(tp)      from=$&steady to=$&stop
meas tran idd_avg   avg i(vboard)  from=$&steady to=$&stop

* figures
let swing_mv      = 500*(pin_peak-pin_low)
let tank_swing_mv = 1000*tank_peak
let vtail_min_mv  = 1000*tail_a
if tail_b < tail_a
  let vtail_min_mv = 1000*tail_b
end
let pin_low_mv    = 1000*tp_low
let pin_high_mv   = 1000*tp_high
let idd_steady_ma = -1000*idd_avg
print swing_mv tank_swing_mv vtail_min_mv pin_low_mv pin_high_mv idd_steady_ma
.endc

.end
