# ----------------------------------------------------------------------------
# osc500.tcl  oscillator 1 core behind a 500 MHz tank
# ----------------------------------------------------------------------------

name        lcosc
kit         ihp-sg13g2

# wanted oscillator
f0          0.5e9
offset      100e3
pn_dbchz    -98
ah0_target  2.3
nf          4

# tank
tank_lp     10e-9
tank_cp     10e-12
tank_rp     1000

# supply, reference current and supply budget
vdd         1.2
ibias       20e-6
idd_max     1.0e-3
