noise factor of lcosc at the wanted crossing
* ----------------------------------------------------------------------------
* noise.sp  noise factor and its sources by device group
* ----------------------------------------------------------------------------
* The loop is broken at the pins as in loop.sp, whose crossing sets the
* frequency of the noise analysis. Every source's contribution at the tank
* nodes goes to noise.dat in the run folder, and benches/noise_post.tcl sums
* them by device group.

.include fixture.sp
.param vdd=1.2

vboard  bvdd  0     {vdd}
xdut    tpc   tnc   ibias vdd vss lcosc
xfix    tpx   tnx   ibias vdd vss bvdd fixture

* injection at the cell boundary
vinjp   tpx   tpc   dc 0 ac 0.5
vinjn   tnx   tnc   dc 0 ac 0.5 180

.control
op
.include loop_ac.inc
if best < 1e30
  print f0_ghz
  print ah0
  print gext_ms
  .include noise_factor.inc
  print nf
  print all > noise.dat
end
.endc

.end
