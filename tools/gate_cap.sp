gate capacitance of the pair units at the tt operating point
* ----------------------------------------------------------------------------
* gate_cap.sp  gate capacitance of the pair units from a 1 GHz AC run
* ----------------------------------------------------------------------------
* The PSP models report the gate overlaps (cgsol, cgdol) apart from cgg, so
* cgg alone is a quarter to a third of what an AC run measures. Bias voltages
* are the schematic operating point of the core at tt, drains and bulk held
* at AC ground.

vdp     dp    0     -0.511
vgp     gp    0     dc -0.511 ac 1
xp      dp    gp    0   0   sg13_lv_pmos w=40u l=0.13u ng=8
vdn     dn    0     0.393
vgn     gn    0     dc 0.554 ac 1
vbn     bn    0     -0.296
xn      dn    gn    0   bn  sg13_lv_nmos w=20u l=0.13u ng=4

.control
op
let pmos_cgg_model_ff = 1e15*@n.xp.nsg13_lv_pmos[cgg]
let nmos_cgg_model_ff = 1e15*@n.xn.nsg13_lv_nmos[cgg]
echo "pmos_cgg_model_ff = $&pmos_cgg_model_ff"
echo "nmos_cgg_model_ff = $&nmos_cgg_model_ff"
ac lin 1 1e9 1e9
let pmos_cgg_ac_ff = -1e15*imag(i(vgp))/(2*pi*1e9)
let nmos_cgg_ac_ff = -1e15*imag(i(vgn))/(2*pi*1e9)
echo "pmos_cgg_ac_ff = $&pmos_cgg_ac_ff"
echo "nmos_cgg_ac_ff = $&nmos_cgg_ac_ff"
.endc

.end
