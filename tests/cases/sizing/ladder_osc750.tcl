# ----------------------------------------------------------------------------
# ladder_osc750.tcl  750 MHz tank with a two-section gate filter
# ----------------------------------------------------------------------------
# Every size of the ladder core of the 750 MHz tank that was extracted:
# R_B of 16 um by 3.53 um, R_F of 16 um by 2.17 um, C_1 of 9 um and C_F
# of 13 um.

name        lcosc
kit         ihp-sg13g2

f0          0.75e9
offset      100e3
pn_dbchz    -98
ah0_target  2.2
nf          4

tank_lp     5e-9
tank_cp     9.006e-12
tank_rp     800

vdd         1.2
ibias       20e-6
idd_max     1.0e-3

# gate filter
filter_sections 2

# device sizes
mp_w        40
mp_l        0.13
mp_ng       8
mn_w        20
mn_l        0.13
mn_ng       4
mt_w        136
mt_l        1.0
mt_ng       17
mr_w        16
mr_l        1.0
mr_ng       2
ree_w       6
ree_l       0.58
rb_w        16
rb_l        3.53
rt_w        0.5
rt_l        39.28
rg_w        0.5
rg_l        39.09
rd_w        10
rd_l        0.99
c1_w        9
c1_l        9
cc_w        22
cc_l        22
cd_w        25
cd_l        25
rf_w        16
rf_l        2.17
cf_w        13
cf_l        13
