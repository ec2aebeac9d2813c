# ----------------------------------------------------------------------------
# osc750.tcl  oscillator 1 core behind a 750 MHz tank
# ----------------------------------------------------------------------------

name        lcosc
kit         ihp-sg13g2

# wanted oscillator
f0          0.75e9
offset      100e3
pn_dbchz    -98
# behind this tank the corners centre on 2.22 at most
ah0_target  2.2
nf          4

# tank
tank_lp     5e-9
tank_cp     9.006e-12
tank_rp     800

# supply, reference current and supply budget
vdd         1.2
ibias       20e-6
idd_max     1.0e-3
