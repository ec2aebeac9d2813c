loop gain of lcosc, loop broken at the tank pins
* ----------------------------------------------------------------------------
* loop.sp  differential loop gain T = -Y_core/Y_ext at the pins
* ----------------------------------------------------------------------------
* A series voltage source and a shunt current source sit between each core pin
* and the fixture, driven in antiphase on TP and TN. loop_ac.inc sweeps the
* voltage injection, finds the crossings and reads AH0 at the loaded
* resonance. With the voltage sources idle, the same T follows from the split
* of the injected current, T = -i_core/i_ext, which is printed as ah0_i
* beside ah0_t, Re T at the wanted crossing.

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

.include loop_ac.inc

* current injection
* The same T follows from the split of the injected current, and ah0_i
* takes it at the wanted crossing of the voltage injection.
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=0.5
alter iinjn acphase=180
ac dec 1000 0.1G 30G
let iext = i(vinjp)-i(vinjn)
let tir  = real(-(iext+1)/(-iext))
setplot ac1
if best < 1e30
  let ah0_i = ac2.tir[wanted_k-1] + wanted_share*(ac2.tir[wanted_k]-ac2.tir[wanted_k-1])
  print f0_ghz
  print ah0_t
  print ah0_i
  print gneg_ms
  print gext_ms
end
if resonance_best < 1e30
  print ah0
  print f_res_ghz
  print gneg_res_ms
  print gext_res_ms
end
print ah_bw
print f_bw_ghz
.endc

.end
