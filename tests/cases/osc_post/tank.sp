* ----------------------------------------------------------------------------
* tank.sp  wanted frequency of the osc_post tests
* ----------------------------------------------------------------------------
.param tank_lp=5e-09 tank_cp=5e-12 tank_rp=800 ibias=2e-05
.csparam f0_hz=1e+09
