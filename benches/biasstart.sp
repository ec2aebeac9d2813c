start-up of the lcosc bias from its held-off state
* ----------------------------------------------------------------------------
* biasstart.sp  bias start-up from branches held off
* ----------------------------------------------------------------------------
* The transient starts from an operating point at the full supply in which
* .ic holds the bias gates off (NMOS gates at VSS, PMOS gates at VDD). Without
* uic every piece of an extracted net follows its label. The forced operating
* point is the running state, reached through nodesets on the same nets.
*
* The core's own supply current is read at its VDD pin, so IBIAS, which keeps
* part of the tail running even with a dead slope branch, is not counted.
* The tail carries all of it but the slope's 14 uA. The core may
* oscillate from the seed within the microsecond, so the current is averaged
* over the last 100 ns.

.include fixture.sp
.param vdd=1.2

vboard  bvdd  0     {vdd}
vcore   vdd   vddc  0
xdut    tp    tn    ibias vddc vss lcosc
xfix    tp    tn    ibias vdd vss bvdd fixture

* bias held off
.ic v(xdut.vn)=0 v(xdut.sx)=0 v(xdut.vm)=0 v(xdut.vp)={vdd}

* running state
.nodeset v(xdut.vn)=0.3 v(xdut.vp)={vdd-0.5}

.control
op
let core_forced_ma = 1000*i(vcore)
let idd_forced_ma  = -1000*i(vboard)
let vn_forced_mv   = 1000*v(xdut.vn)
print core_forced_ma
print idd_forced_ma
print vn_forced_mv

tran 0.5n 1u
meas tran core_late avg i(vcore) from=0.9u to=1u
meas tran vn_late avg v(xdut.vn) from=0.9u to=1u
let core_held_ma  = 1000*i(vcore)[0]
let core_start_ma = 1000*core_late
let vn_start_mv   = 1000*vn_late
print core_held_ma
print core_start_ma
print vn_start_mv

* ngspice drops an .ic on a net that the netlist lacks without an error, and
* the run would then start from the running state and pass. The ratio stays
* 0 unless VN is found held below 50 mV at the start.
let start_ratio = 0
let vn_held_mv  = 1000*v(xdut.vn)[0]
print vn_held_mv
if vn_held_mv < 50
  let start_ratio = core_start_ma/op1.core_forced_ma
else
  echo "the slope branch was not held off: VN starts at $&vn_held_mv mV"
end
print start_ratio
.endc

.end
