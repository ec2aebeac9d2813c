oscillation of lcosc from a 100 us supply ramp
* ----------------------------------------------------------------------------
* osc_slow.sp  oscillation from a slow supply ramp
* ----------------------------------------------------------------------------
* A study outside CI: the board supply takes 100 us to reach its value, a
* thousand times slower than in the osc bench. Only the nets that the
* figures need are saved, and 25 points a period suffice for the envelope.
* t_start and vdd_at_vn are the times at which the pins first swing 0.1 V
* and VN first reaches 0.1 V; the supply then is 1.2 V times t/100 us.

.include fixture.sp
.param vdd=1.2

vboard  bvdd  0     pwl(0 0 100u {vdd})
xdut    tp    tn    ibias vdd vss lcosc
xfix    tp    tn    ibias vdd vss bvdd fixture

.control
save v(tp) v(tn) i(vboard) v(xdut.vn) v(xdut.vm) v(ibias)
let step = 1/(25*f0_hz)
tran 1n 101.5u 0 $&step
let pins = v(tp)-v(tn)
meas tran swing_end_mv max pins from=101u to=101.5u
meas tran idd_end_ma avg i(vboard) from=101u to=101.5u
meas tran vn_end_mv avg v(xdut.vn) from=101u to=101.5u
let apins = abs(pins)
meas tran t_start when apins=0.1 rise=1
meas tran vdd_at_vn when v(xdut.vn)=0.1 rise=1
let swing_end_mv = 1000*swing_end_mv
let idd_end_ma = -1000*idd_end_ma
let vn_end_mv = 1000*vn_end_mv
print swing_end_mv idd_end_ma vn_end_mv t_start vdd_at_vn
.endc
.end
