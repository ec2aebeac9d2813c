supply sweep of the lcosc bias from 0 V
* ----------------------------------------------------------------------------
* supply_sweep.sp  DC sweep of the board supply from zero
* ----------------------------------------------------------------------------
* Each step of 10 mV starts from the solution of the step before, so the
* sweep ends in the state that a very slow ramp would reach. It is a study
* outside CI: a beta multiplier without its start-up device also ends
* running here, because PSP's weak inversion leaves it no zero-current
* solution.

.include fixture.sp
.param vdd=1.2

vboard  bvdd  0     {vdd}
vcore   vdd   vddc  0
xdut    tp    tn    ibias vddc vss lcosc
xfix    tp    tn    ibias vdd vss bvdd fixture

.nodeset v(xdut.vn)=0.3 v(xdut.vp)={vdd-0.5}

.control
op
let core_forced_ma = 1000*i(vcore)
print core_forced_ma

dc vboard 0 1.2 0.01
let core_ma  = 1000*i(vcore)
let vn_mv    = 1000*v(xdut.vn)
let last     = length(core_ma) - 1
let core_sweep_ma = core_ma[last]
let vn_sweep_mv   = vn_mv[last]
let sweep_ratio   = core_sweep_ma/op1.core_forced_ma
print core_sweep_ma
print vn_sweep_mv
print sweep_ratio
.endc

.end
