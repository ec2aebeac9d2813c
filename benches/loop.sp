loop gain of lcosc, loop broken at the tank pins
* ----------------------------------------------------------------------------
* loop.sp  differential loop gain T = -Y_core/Y_ext at the pins
* ----------------------------------------------------------------------------
* A series voltage source and a shunt current source sit between each core pin
* and the fixture, driven in antiphase on TP and TN. With the current sources
* idle, T = v_ext/v_core. With the voltage sources idle, the same T follows
* from the split of the injected current, T = -i_core/i_ext, which is printed
* as ah0_i for comparison. gneg_ms and gext_ms split T at the wanted mode into
* the core's net negative conductance and the fixture's conductance, both
* differential.
*
* f0_ghz and ah0 belong to the positive-real zero-phase crossing nearest the
* specified f0 (f0_hz from tank.sp), the wanted mode. ah_bw is the largest
* Re T at any other such crossing from 0.1 to 30 GHz outside 0.8 to 1.25
* times the wanted crossing, and 0 when there is none. A nearest crossing
* outside 0.8 to 1.25 times f0_hz does not count as the wanted mode. It is
* still printed as f0_ghz and ah0, and ah_bw then takes every crossing, that
* one included.

.include fixture.sp
.param vdd=1.2

vboard  bvdd  0     {vdd}
xdut    tpc   tnc   ibias vdd vss lcosc
xfix    tpx   tnx   ibias vdd vss bvdd fixture

* injection at the cell boundary
vinjp   tpx   tpc   dc 0 ac 0.5
vinjn   tnx   tnc   dc 0 ac 0.5 180
iinjp   0     tpc   dc 0 ac 0
iinjn   0     tnc   dc 0 ac 0

.control
op
let tail_a   = v(xdut.sa)
let tail_b   = v(xdut.sb)
let vtail_mv = 1000*tail_a
if tail_b < tail_a
  let vtail_mv = 1000*tail_b
end
print vtail_mv

* supply current at the operating point: tail, bias branches and the
* reference, all drawn from the board supply
let idd_op_ma = -1000*i(vboard)
print idd_op_ma

* voltage injection
ac dec 1000 0.1G 30G
let tv   = (v(tpx)-v(tnx))/(v(tpc)-v(tnc))
let tvr  = real(tv)
let tvi  = imag(tv)
let freq = real(frequency)
let gneg = -1000*real(i(vinjp)/(v(tpc)-v(tnc)))
let gext = -1000*real(i(vinjp)/(v(tpx)-v(tnx)))

* current injection
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=0.5
alter iinjn acphase=180
ac dec 1000 0.1G 30G
let iext = i(vinjp)-i(vinjn)
let ti   = -(iext+1)/(-iext)
let tir  = real(ti)

* zero-phase crossings of T with positive real part
let points     = length(ac1.freq)
let cross_freq = vector(points)
let cross_real = vector(points)
let count      = 0
let best       = 1e30
let k          = 1
while k < points
  let lower = ac1.tvi[k-1]
  let upper = ac1.tvi[k]
  if lower*upper <= 0
    if lower <> upper
      let share = lower/(lower-upper)
      let fx    = ac1.freq[k-1] + share*(ac1.freq[k]-ac1.freq[k-1])
      let rx    = ac1.tvr[k-1] + share*(ac1.tvr[k]-ac1.tvr[k-1])
      let rix   = tir[k-1] + share*(tir[k]-tir[k-1])
      let gnx   = ac1.gneg[k-1] + share*(ac1.gneg[k]-ac1.gneg[k-1])
      let gex   = ac1.gext[k-1] + share*(ac1.gext[k]-ac1.gext[k-1])
      if rx > 0
        let cross_freq[count] = fx
        let cross_real[count] = rx
        let count = count + 1
        let away  = abs(fx-f0_hz)
        if away < best
          let best      = away
          let wanted_hz = fx
          let f0_ghz    = 1e-9*fx
          let ah0       = rx
          let ah0_i     = rix
          let gneg_ms   = gnx
          let gext_ms   = gex
        end
      end
    end
  end
  let k = k + 1
end

* window around the wanted mode
* Without a wanted mode the window stays at 0 to 0, so that every crossing
* counts toward ah_bw.
let window_low  = 0
let window_high = 0
if best < 1e30
  if wanted_hz >= 0.8*f0_hz & wanted_hz <= 1.25*f0_hz
    let window_low  = 0.8*wanted_hz
    let window_high = 1.25*wanted_hz
  end
end

* largest crossing outside the window
let ah_bw    = 0
let f_bw_ghz = 0
let k        = 0
while k < count
  if cross_freq[k] < window_low | cross_freq[k] > window_high
    if cross_real[k] > ah_bw
      let ah_bw    = cross_real[k]
      let f_bw_ghz = 1e-9*cross_freq[k]
    end
  end
  let k = k + 1
end

if best < 1e30
  print f0_ghz
  print ah0
  print ah0_i
  print gneg_ms
  print gext_ms
end
print ah_bw
print f_bw_ghz
.endc

.end
