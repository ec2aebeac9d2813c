oscillation of lcosc from the supply ramp
* ----------------------------------------------------------------------------
* osc.sp  start-up, frequency, supply current and tones
* ----------------------------------------------------------------------------
* The board supply ramps from 0 V in 20 ns and the fixture's seed kicks the
* tank at 40 ns. The run writes the pin and tank voltages and the board's
* supply current to osc.dat in the run folder, and benches/osc_post.tcl takes
* the figures from it.

.include fixture.sp
.param vdd=1.2

vboard  bvdd  0     pwl(0 0 20n {vdd})
xdut    tp    tn    ibias vdd vss lcosc
xfix    tp    tn    ibias vdd vss bvdd fixture

.control
* time scale of the wanted mode
* Fifty points a period keep f0 within 0.1% and the tones within 0.2 dB of a
* run at a hundred, in half the time, and give the post script's spectrum of
* the last 200 ns a span of at least 10 f0.
let step = 1/(50*f0_hz)
let stop = 1.5u

tran $&step $&stop 0 $&step
let pins = v(tp)-v(tn)
let tank = v(xfix.tankp)-v(xfix.tankn)
let idd  = -i(vboard)

* waveforms for the post script
set wr_singlescale
set wr_vecnames
wrdata osc.dat pins tank idd
.endc

.end
