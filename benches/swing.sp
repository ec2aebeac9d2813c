steady swing and tail headroom of lcosc
* ----------------------------------------------------------------------------
* swing.sp  steady differential swing and lowest tail voltage
* ----------------------------------------------------------------------------
* The supply is steady from the operating point and the seed starts the core.
* Figures are taken over the last 40 ns of 400 ns.

.include fixture.sp
.param vdd=1.2

vboard  bvdd  0     {vdd}
xdut    tp    tn    ibias vdd vss lcosc
xfix    tp    tn    ibias vdd vss bvdd fixture

.control
tran 10p 400n 0 10p
let pins  = v(tp)-v(tn)
let tank  = v(xfix.tankp)-v(xfix.tankn)
meas tran pin_peak  max pins    from=360n to=400n
meas tran pin_low   min pins    from=360n to=400n
meas tran tank_peak max tank    from=360n to=400n
meas tran tail_a    min v(xdut.sa) from=360n to=400n
meas tran tail_b    min v(xdut.sb) from=360n to=400n
meas tran tp_low    min v(tp)   from=360n to=400n
meas tran tp_high   max v(tp)   from=360n to=400n
meas tran idd_avg   avg i(vboard) from=360n to=400n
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
