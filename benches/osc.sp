oscillation of lcosc from the supply ramp
* ----------------------------------------------------------------------------
* osc.sp  start-up, frequency, supply current and tones
* ----------------------------------------------------------------------------
* The loop is broken at the pins as in loop.sp, with the injection sources
* idle in the transient. At the board supply's dc value, loop_ac.inc takes
* AH0 and noise_factor.inc NF at the wanted crossing, and both go to
* osc_loop.dat in the run folder. Then the board supply ramps from 0 V in
* 20 ns and the fixture's seed kicks the tank at 40 ns. The run writes the
* pin and tank voltages and the board's supply current to osc.dat, and
* benches/osc_post.tcl takes the figures and the Leeson phase noise from
* both files.

.include fixture.sp
.param vdd=1.2

vboard  bvdd  0     dc {vdd} pwl(0 0 20n {vdd})
xdut    tpc   tnc   ibias vdd vss lcosc
xfix    tpx   tnx   ibias vdd vss bvdd fixture

* injection at the cell boundary
vinjp   tpx   tpc   dc 0 ac 0.5
vinjn   tnx   tnc   dc 0 ac 0.5 180

.control
* time scale of the wanted mode
* Fifty points a period keep f0 within 0.1% and the tones within 0.2 dB of a
* run at a hundred, in half the time, and give the post script's spectrum of
* the last 200 ns a span of at least 10 f0.
let step = 1/(50*f0_hz)
let stop = 1.5u

* loop gain and noise factor
op
.include loop_ac.inc
if best < 1e30
  print ah0
  print ah0 > osc_loop.dat
  .include noise_factor.inc
  print nf
  print nf >> osc_loop.dat
end

tran $&step $&stop 0 $&step
let pins = v(tpc)-v(tnc)
let tank = v(xfix.tankp)-v(xfix.tankn)
let idd  = -i(vboard)

* voltages during the ramp
* The reference and the nmos gates at their peaks over the first 200 ns, the
* most that IBIAS rises above the board supply there, and the largest voltage
* across any terminal pair of the core's transistors and capacitors, over the
* ramp and over the whole run, with the pair that sets it.
meas tran ibias_peak_v max v(ibias) from=0 to=200n
meas tran nga_peak_v   max v(xdut.nga) from=0 to=200n
meas tran ngb_peak_v   max v(xdut.ngb) from=0 to=200n
let ibias_above = v(ibias)-v(bvdd)
meas tran ibias_above_v max ibias_above from=0 to=200n

let device_v  = 0*time
let device_max = 0
set device_pair = none
foreach across v(vdd)-v(xdut.ga) v(xdut.ga)-v(tpc) v(vdd)-v(tpc) v(vdd)-v(xdut.gb) v(xdut.gb)-v(tnc) v(vdd)-v(tnc) v(xdut.nga)-v(xdut.sa) v(xdut.nga)-v(tpc) v(tpc)-v(xdut.sa) v(xdut.nga)-v(vss) v(tpc)-v(vss) v(xdut.sa)-v(vss) v(xdut.ngb)-v(xdut.sb) v(xdut.ngb)-v(tnc) v(tnc)-v(xdut.sb) v(xdut.ngb)-v(vss) v(tnc)-v(vss) v(xdut.sb)-v(vss) v(xdut.vm)-v(vss) v(xdut.vm)-v(xdut.sa) v(xdut.vm)-v(xdut.sb) v(xdut.ga)-v(xdut.gb) v(xdut.ga)-v(xdut.nga) v(xdut.ngb)-v(xdut.gb) v(vdd)-v(xdut.dm) v(vdd)-v(vss)
  let magnitude = abs($across)
  let device_v = (device_v + magnitude + abs(device_v - magnitude))/2
  let largest = vecmax(magnitude)
  if largest > device_max
    let device_max = largest
    set device_pair = "$across"
  end
end
meas tran device_ramp_v max device_v from=0 to=200n
meas tran device_run_v  max device_v
echo "largest device voltage across $device_pair"

* waveforms for the post script
set wr_singlescale
set wr_vecnames
wrdata osc.dat pins tank idd
.endc

.end
