* ----------------------------------------------------------------------------
* loop_ac.inc  loop-gain sweep, its crossings and the loaded resonance
* ----------------------------------------------------------------------------
* Control lines that a deck includes after its operating point. The deck
* breaks the loop at the pins with vinjp and vinjn, driven in antiphase,
* between the core pins tpc, tnc and the fixture pins tpx, tnx. T is
* v_ext/v_core = -Y_core/Y_ext, both admittances differential at the pins.
*
* f0_ghz belongs to the positive-real zero-phase crossing of T nearest the
* specified f0 (f0_hz from tank.sp), the wanted crossing, and ah0_t is Re T
* there. gneg_ms and gext_ms split T at that crossing into the core's net
* negative conductance and the fixture's conductance. ah_bw is the largest
* Re T at any other such crossing from 0.1 to 30 GHz outside 0.8 to 1.25
* times the wanted crossing, and 0 when there is none. A nearest crossing
* outside 0.8 to 1.25 times f0_hz does not count as the wanted mode. It is
* still given as f0_ghz and ah0_t, and ah_bw then takes every crossing, that
* one included. best stays at 1e30 when T has no positive-real crossing,
* and wanted_k and wanted_share then locate nothing.
*
* ah0 is R_p/R_N, the core's negative conductance over the fixture's, taken
* where the two susceptances cancel (f_res_ghz): the rising zero of
* Im(Y_core + Y_ext) nearest the wanted crossing, or nearest f0_hz without
* one. Re T at the wanted crossing is the same ratio at the frequency where
* the fixture cancels only 1/AH0 of the core's susceptance, so it reads low
* wherever the fixture's conductance rises with frequency, as it does behind
* the bond wires.

* voltage injection
ac dec 1000 0.1G 30G
let tv    = (v(tpx)-v(tnx))/(v(tpc)-v(tnc))
let tvr   = real(tv)
let tvi   = imag(tv)
let freq  = real(frequency)
let idiff = (i(vinjp)-i(vinjn))/2
let ycore = idiff/(v(tpc)-v(tnc))
let yext  = -idiff/(v(tpx)-v(tnx))
let gneg  = -1000*real(ycore)
let gext  = 1000*real(yext)
let bsum  = imag(ycore)+imag(yext)

* zero-phase crossings of T with positive real part
let points       = length(freq)
let cross_freq   = vector(points)
let cross_real   = vector(points)
let count        = 0
let best         = 1e30
let wanted_k     = 0
let wanted_share = 0
let k            = 1
while k < points
  let lower = tvi[k-1]
  let upper = tvi[k]
  if lower*upper <= 0
    if lower <> upper
      let share = lower/(lower-upper)
      let fx    = freq[k-1] + share*(freq[k]-freq[k-1])
      let rx    = tvr[k-1] + share*(tvr[k]-tvr[k-1])
      let gnx   = gneg[k-1] + share*(gneg[k]-gneg[k-1])
      let gex   = gext[k-1] + share*(gext[k]-gext[k-1])
      if rx > 0
        let cross_freq[count] = fx
        let cross_real[count] = rx
        let count = count + 1
        let away  = abs(fx-f0_hz)
        if away < best
          let best         = away
          let wanted_hz    = fx
          let wanted_k     = k
          let wanted_share = share
          let f0_ghz       = 1e-9*fx
          let ah0_t        = rx
          let gneg_ms      = gnx
          let gext_ms      = gex
        end
      end
    end
  end
  let k = k + 1
end

* loaded resonance
let resonance_near = f0_hz
if best < 1e30
  let resonance_near = wanted_hz
end
let resonance_best = 1e30
let k              = 1
while k < points
  let lower = bsum[k-1]
  let upper = bsum[k]
  if lower < 0 & upper >= 0
    let share = lower/(lower-upper)
    let fx    = freq[k-1] + share*(freq[k]-freq[k-1])
    let away  = abs(fx-resonance_near)
    if away < resonance_best
      let resonance_best = away
      let f_res_ghz      = 1e-9*fx
      let gneg_res_ms    = gneg[k-1] + share*(gneg[k]-gneg[k-1])
      let gext_res_ms    = gext[k-1] + share*(gext[k]-gext[k-1])
      let ah0            = gneg_res_ms/gext_res_ms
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
