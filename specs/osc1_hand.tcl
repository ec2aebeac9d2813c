# ----------------------------------------------------------------------------
# osc1_hand.tcl  osc1 with the hand sizes of the first core
# ----------------------------------------------------------------------------
# Every size is given, so kiltank size only checks and predicts.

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

# pmos pair, two units a side
mp_w        40
mp_l        0.13
mp_ng       8

# nmos pair, two units a side
mn_w        20
mn_l        0.13
mn_ng       4

# split tail, two units a side, and its reference
mt_w        20
mt_l        0.5
mt_ng       10
mr_w        2
mr_l        0.5
mr_ng       1

# rppd resistors
ree_w       2
ree_l       0.77
rb_w        2
rb_l        1.46
rt_w        0.5
rt_l        38.45
rg_w        0.5
rg_l        40
rd_w        10
rd_l        0.92

# cap_cmim capacitors
c1_w        8
c1_l        8
cc_w        20
cc_l        20
cd_w        25
cd_l        25
