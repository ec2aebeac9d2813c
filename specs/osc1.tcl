# ----------------------------------------------------------------------------
# osc1.tcl  chapter oscillator 1 tank on sg13g2 at 1.2 V
# ----------------------------------------------------------------------------
# Device sizes come from kiltank::sizing. A size given here is kept as given.

name        lcosc
kit         ihp-sg13g2

# wanted oscillator
f0          1.0e9
offset      100e3
pn_dbchz    -98
ah0_target  2.3
nf          4

# reference tank
tank_lp     5e-9
tank_cp     5e-12
tank_rp     800

# supply, reference current and supply budget
vdd         1.2
ibias       20e-6
idd_max     1.0e-3
