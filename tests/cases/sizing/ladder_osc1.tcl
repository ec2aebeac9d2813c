# ----------------------------------------------------------------------------
# ladder_osc1.tcl  osc1 with the ladder of the study of both filters
# ----------------------------------------------------------------------------
# Every size of the ladder core of osc1 that was compared with one section:
# R_B of 16 um by 3.40 um, R_F of 16 um by 2.17 um, C_1 of 4 um and C_F
# of 13 um.

name        lcosc
kit         ihp-sg13g2

f0          1.0e9
offset      100e3
pn_dbchz    -98
ah0_target  2.3
nf          4

tank_lp     5e-9
tank_cp     5e-12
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
ree_w       8
ree_l       0.54
rb_w        16
rb_l        3.40
rt_w        0.5
rt_l        37.73
rg_w        0.5
rg_l        39.09
rd_w        10
rd_l        0.99
c1_w        4
c1_l        4
cc_w        22
cc_l        22
cd_w        25
cd_l        25
rf_w        16
rf_l        2.17
cf_w        13
cf_l        13
