# ----------------------------------------------------------------------------
# spec_edits.tcl  one-line edits of osc1 that the tool must refuse
# ----------------------------------------------------------------------------
# case            key        new value (none: the line is deleted)
missing_key       tank_rp
missing_supply    vdd
non_numeric       nf         4x
nokit             kit        nokit
garbled           tank_rp    {800 ohm}
negative          tank_cp    -5e-12
zero              offset     0
positive_noise    pn_dbchz   0
off_frequency     f0         1.2e9
unreachable       ibias      10e-6
no_headroom       pn_dbchz   -125
