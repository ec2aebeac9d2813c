# ----------------------------------------------------------------------------
# spec_edits.tcl  one-line edits of osc1 that the tool must refuse
# ----------------------------------------------------------------------------
# case            key        new value (none: the line is deleted)
missing_key       tank_rp
missing_device    c1_w
non_numeric       mt_l       0.5u
nokit             kit        nokit
garbled           rb_l       {1.46 um}
negative          ree_w      -2
zero              ree_l      0
