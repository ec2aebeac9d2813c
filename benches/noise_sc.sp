noise factor of lcosc from its short-circuit noise current
* ----------------------------------------------------------------------------
* noise_sc.sp  second method for the noise bench's NF
* ----------------------------------------------------------------------------
* One core in the fixture, with the loop broken at the pins as in loop.sp,
* gives the wanted crossing and g_ext there. A second core, fed from ideal
* supplies and the specified reference, has its pins shorted by vshort, and
* hsense turns the current in the short into a voltage of 1 V per A. Its
* noise density there is i_n, the core's differential short-circuit noise
* current, and NF = 1 + i_n^2/(4 k T g_ext). The shorted resistor rcal
* gives 4 k T at the run's temperature from a second noise analysis. The
* fixture's own losses count with the tank here, so nf_sc reads slightly
* below the noise bench's nf.

.include fixture.sp
.param vdd=1.2

vboard  bvdd  0     {vdd}
xdut    tpc   tnc   ibias vdd vss lcosc
xfix    tpx   tnx   ibias vdd vss bvdd fixture

* injection at the cell boundary
vinjp   tpx   tpc   dc 0 ac 0.5
vinjn   tnx   tnc   dc 0 ac 0.5 180

* core with its pins shorted
vscdd   scvdd 0     {vdd}
iscref  scvdd scib  {ibias}
xsc     sctp  sctn  scib  scvdd 0 lcosc
vshort  sctp  sctn  0
hsense  scout 0     vshort 1

* 4 k T from 1 kohm
vcal    calp  0     0
rcal    calp  0     1k
hcal    calout 0    vcal 1

.control
op
.include loop_ac.inc
if best < 1e30
  print f0_ghz
  print gext_ms
  option sparse
  noise v(calout) vinjp lin 1 $&wanted_hz $&wanted_hz
  let four_kt = 1e3*onoise_spectrum^2
  setplot ac1
  noise v(scout) vinjp lin 1 $&wanted_hz $&wanted_hz
  let four_kt = noise1.four_kt
  let in2     = onoise_spectrum^2
  let nf_sc   = 1 + in2/(four_kt*1e-3*ac1.gext_ms)
  print four_kt
  print in2
  print nf_sc
  option klu
end
.endc

.end
