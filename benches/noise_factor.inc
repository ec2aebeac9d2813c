* ----------------------------------------------------------------------------
* noise_factor.inc  noise factor at the wanted crossing
* ----------------------------------------------------------------------------
* Control lines that a deck includes after loop_ac.inc has found a wanted
* crossing. NF = 1 + (every source but Rp)/(Rp), both read at the tank nodes
* at the crossing, with the contributions as power densities. .noise on the
* closed core is finite, because the net conductance (1 - AH0)/Rp is not
* zero, but its totals scale as 1/(AH0 - 1)^2, so only the ratio is used.
* The ratio also cancels the step-up of the bond wires. The fixture's other
* losses (bond-wire and supply-wire resistance, pads and ESD) count with the
* core, which reads NF slightly high.
*
* A last argument of 1 makes ngspice keep each source's contribution.
* ngspice runs no noise analysis under KLU, so the sparse solver takes it,
* and KLU, which lcosc.toml sets for every simulation, is restored after.

option sparse
noise v(xfix.tankp,xfix.tankn) vinjp lin 1 $&wanted_hz $&wanted_hz 1
let nf = (onoise_spectrum/onoise_r.xfix.rtank)^2
option klu
