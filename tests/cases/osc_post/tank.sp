* ----------------------------------------------------------------------------
* tank.sp  wanted frequency of the osc_post and osc bench tests
* ----------------------------------------------------------------------------
.param tank_f0=1e+09 tank_lp=5e-09 tank_cp=5e-12 tank_rp=800 ibias=2e-05
.csparam f0_hz=1e+09
.csparam lp_h=5e-09
.csparam cp_f=5e-12
.csparam rp_ohm=800
.csparam ibias_a=2e-05
.csparam offset_hz=100000
