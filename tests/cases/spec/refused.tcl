# ----------------------------------------------------------------------------
# refused.tcl  edits of osc1 that kiltank size must refuse
# ----------------------------------------------------------------------------
# Each line is a case: its name, the edits of specs/osc1.tcl and a phrase
# that the one-line error must hold. An edit is {set KEY VALUE}, which
# replaces the key's line or adds one, {drop KEY}, or {line TEXT}, which adds
# the text as it stands.

# keys
exec_key           {{line {{[exec touch FILE]} 1}}}          {key [exec touch FILE] is not a specification key}
exec_key_value     {{line {{[exec touch FILE]} {[exec touch FILE]}}}} {key [exec touch FILE] is not a specification key}
semicolon_key      {{line {x;exec 1}}}                       {key x;exec is not a specification key}
typo_key           {{line {mn_ww 0.01}}}                     {key mn_ww is not a specification key}
twice              {{line {nf 4}}}                           {key nf is given twice}
missing_key        {{drop tank_rp}}                          {key tank_rp is missing}
missing_supply     {{drop vdd}}                              {key vdd is missing}
garbled            {{set tank_rp {800 ohm}}}                 {is not a key and one value: tank_rp}
lone_key           {{line nf_extra}}                         {is not a key and one value: nf_extra}

# words
exec_name          {{set name {{[exec touch FILE]}}}}        {key name names a cell that the tool can't draw: [exec touch FILE]}
other_cell         {{set name osc2}}                         {key name names a cell that the tool can't draw: osc2 (known: lcosc)}
exec_kit           {{set kit {{[exec touch FILE]}}}}         {key kit names an unknown kit: [exec touch FILE]}
nokit              {{set kit nokit}}                         {key kit names an unknown kit: nokit}

# numbers
non_numeric        {{set nf 4x}}                             {key nf is not a number: 4x}
nan_f0             {{set f0 NaN}}                            {key f0 is not a number: NaN}
inf_rp             {{set tank_rp inf}}                       {key tank_rp is not a number: inf}
huge_f0            {{set f0 1e400}}                          {key f0 is out of range: 1e400}
hexadecimal        {{set tank_rp 0x320}}                     {key tank_rp is not a number: 0x320}
leading_zero       {{set nf 04}}                             {key nf is not a number: 04}

# ranges of the specification
negative           {{set tank_cp -5e-12}}                    {key tank_cp is -5e-12 F, below its limit of 2e-13 F}
zero               {{set offset 0}}                          {key offset is 0 Hz, at or below its limit of 0 Hz}
positive_noise     {{set pn_dbchz 0}}                        {key pn_dbchz is 0 dBc/Hz, at or above its limit of 0 dBc/Hz}
deep_noise         {{set pn_dbchz -201}}                     {key pn_dbchz is -201 dBc/Hz, below its limit of -200 dBc/Hz}
low_target         {{set ah0_target 0.5}}                    {key ah0_target is 0.5, below its limit of 1.8}
high_target        {{set ah0_target 3.01}}                   {key ah0_target is 3.01, above its limit of 3}
low_nf             {{set nf 0.5}}                            {key nf is 0.5, below its limit of 1}
nf_just_below      {{set nf 0.99}}                           {key nf is 0.99, below its limit of 1}
far_offset         {{set offset 5e9}}                        {key offset is 5e+09 Hz, at or above its limit of 1e+08 Hz}
offset_at_limit    {{set offset 1e8}}                        {key offset is 1e+08 Hz, at or above its limit of 1e+08 Hz}
high_supply        {{set vdd 1.8}}                           {key vdd is 1.8 V, above its limit of 1.32 V}
low_supply         {{set vdd 1.07}}                          {key vdd is 1.07 V, below its limit of 1.08 V}
low_f0             {{set f0 0.49e9}}                         {key f0 is 4.9e+08 Hz, below its limit of 5e+08 Hz}
high_f0            {{set f0 2.01e9}}                         {key f0 is 2.01e+09 Hz, above its limit of 2e+09 Hz}
low_rp             {{set tank_rp 399}}                       {key tank_rp is 399 ohm, below its limit of 400 ohm}
high_rp            {{set tank_rp 1501}}                      {key tank_rp is 1501 ohm, above its limit of 1500 ohm}
high_ibias         {{set ibias 41e-6}}                       {key ibias is 4.1e-05 A, above its limit of 4e-05 A}
off_frequency      {{set f0 1.2e9}}                          {keys tank_lp and tank_cp resonate at 1.007 GHz, more than 10% from f0 1.2 GHz}
low_q              {{set tank_lp 50e-9} {set tank_cp 0.5066e-12} {set tank_rp 400}} {keys tank_rp and tank_lp give a tank Q of 1.27, outside 5 to 200}

# device sizes against the kit
many_fingers       {{set mn_ng 1000}}                        {key mn_ng is 1000, above the kit's 100 fingers of sg13_lv_nmos}
half_finger        {{set mt_ng 2.5}}                         {key mt_ng must be a whole number of fingers: 2.5}
no_fingers         {{set mr_ng 0}}                           {key mr_ng must be positive: 0}
thin_pair          {{set mn_w 0.01}}                         {key mn_w is 0.01 um, below the kit's 0.15 um finger of sg13_lv_nmos}
thin_fingers       {{set mn_w 20} {set mn_ng 200}}           {key mn_ng is 200, above the kit's 100 fingers}
narrow_fingers     {{set mp_w 10} {set mp_ng 80}}            {key mp_ng gives fingers of 0.125 um, below the kit's 0.15 um of sg13_lv_pmos}
wide_fingers       {{set mp_w 40} {set mp_ng 2}}             {key mp_ng gives fingers of 20 um, above the kit's 10 um of sg13_lv_pmos}
off_grid_fingers   {{set mn_w 10} {set mn_ng 3}}             {key mn_ng gives fingers of 3.33333 um, off the kit's 0.005 um grid}
wide_tail          {{set mt_w 1e6}}                          {key mt_w is 1e+06 um, above the kit's 100 fingers of 10 um of sg13_lv_nmos}
wide_pair          {{set mn_w 10000}}                        {key mn_w is 10000 um, above the kit's 100 fingers of 10 um of sg13_lv_nmos}
long_pair          {{set mn_l 100}}                          {key mn_l is 100 um, outside the kit's 0.13 to 10 um of sg13_lv_nmos}
short_pair         {{set mp_l 0.12}}                         {key mp_l is 0.12 um, outside the kit's 0.13 to 10 um of sg13_lv_pmos}
untabled_length    {{set mn_l 0.2}}                          {key mn_l is 0.2 um, not a length of the device tables}
narrow_ree         {{set ree_w 0.01}}                        {key ree_w is 0.01 um, outside the kit's 0.5 to 1000 um of rppd}
narrow_rd          {{set rd_w 0.49}}                         {key rd_w is 0.49 um, outside the kit's 0.5 to 1000 um of rppd}
off_grid_rt        {{set rt_l 38.452}}                       {key rt_l is 38.452 um, off the kit's 0.005 um grid}
short_rb           {{set rb_l 0.1}}                          {key rb_l is 0.1 um, outside the kit's 0.5 to 1000 um of rppd}
rb_below_pads      {{set rb_w 10} {set rb_l 2.0}}            {key rb_l is 2 um, below the 2.1 um that the TopMetal1 pads on both ends of R_B need}
wide_rb            {{set rb_w 17}}                           {key rb_w is 17 um, above the 16 um that the filter row of the layout holds}
rb_length_alone    {{set rb_l 3}}                            {key rb_l is given without rb_w}
ree_length_alone   {{set ree_l 1}}                           {key ree_l is given without ree_w}
rb_width_too_short {{set rb_w 4}}                            {key rb_w of 4 um puts R_B of}
large_c1           {{set c1_w 100}}                          {key c1_w is 100 um, outside the kit's 2 to 30 um of cap_cmim}
small_cc           {{set cc_w 1.5}}                          {key cc_w is 1.5 um, outside the kit's 2 to 30 um of cap_cmim}
narrow_c1          {{set c1_w 2}}                            {key c1_w of 2 um needs c1_l above the kit's 30 um}

# gate-filter sections
three_sections     {{set filter_sections 3}}                 {key filter_sections is 3, above its limit of 2}
no_section         {{set filter_sections 0}}                 {key filter_sections is 0, below its limit of 1}
half_section       {{set filter_sections 1.5}}               {key filter_sections must be a whole number of sections: 1.5}
word_sections      {{set filter_sections two}}               {key filter_sections is not a number: two}
rf_in_one_section  {{set rf_w 16}}                           {key rf_w sizes the second gate-filter section, which a core of key filter_sections 1 leaves out}
cf_in_one_section  {{set filter_sections 1} {set cf_w 13}}   {key cf_w sizes the second gate-filter section, which a core of key filter_sections 1 leaves out}
rf_below_pads      {{set filter_sections 2} {set rf_w 16} {set rf_l 2.0}} {key rf_l is 2 um, below the 2.1 um that the TopMetal1 pads on both ends of R_F need}
wide_rf            {{set filter_sections 2} {set rf_w 17}}   {key rf_w is 17 um, above the 16 um that the filter row of the layout holds}
oblong_cf          {{set filter_sections 2} {set cf_w 13} {set cf_l 14}} {cf_w of 13 um and cf_l of 14 um differ, and the filter row draws C_F square}
small_ladder_c1    {{set filter_sections 2} {set c1_w 3} {set c1_l 3}} {key c1_w is 3 um, below the 4 um of C_1 that the layout draws in a ladder}

# specifications that the sizing tool can't honour
fast_tank          {{set f0 2e9} {set tank_cp 1.2665e-12} {set c1_w 30} {set c1_l 30}} {key f0 2e+09 needs R_B of 9.2 ohm for the gate-node pole at 3 f0, below the shortest R_B bar of 16 um width}

# A 10 uA reference stops the tail at 50 fingers a side (rule mirror_max).
# At 619 ohm kiltank size finds the bond-wire gain of 50 fingers above its
# bound, and the 0.64 mA of tail that it keeps leave the low corner just
# below the window (printed as 1.84). At 620 ohm that tail reaches the low
# corner but centres on 2.13, which is refused as not honoured.
unreachable        {{set ibias 10e-6} {set tank_rp 619}}     {key ah0_target 2.3 is unreachable: AH0 runs from}

bondwire_mode      {{set f0 2e9} {set tank_lp 3.183e-9} {set tank_cp 1.989e-12}} {and from 20 tail fingers a side the bond-wire mode at 3.09 GHz reaches a loop gain of 0.66 at ff -40, above 0.63}
wide_spread        {{set f0 2e9} {set tank_rp 1500} {set tank_lp 5.426e-9} {set tank_cp 1.167e-12}} {key ah0_target 2.3 is unreachable: AH0 runs from 1.84 at ss 125 to 3.21 at ff -40}
high_target_unmet  {{set tank_rp 1400} {set ah0_target 2.6}} {key ah0_target 2.6 can't be honoured: AH0 runs from 1.86 at ss 125}
high_target_capped {{set ah0_target 2.6}}                    {key ah0_target 2.6 can't be honoured}
low_target_unmet   {{set ah0_target 2.0}}                    {key ah0_target 2 can't be honoured}
no_headroom        {{set pn_dbchz -125}}                     {key pn_dbchz -125 needs a swing of}
no_supply          {{set pn_dbchz -112}}                     {key pn_dbchz -112 needs a swing of 1001 mV, which needs more tail current}

# every filter variant tried, and the nearest named with the others' margins
every_variant      {{drop filter_sections} {drop pole_ratio} {drop pair_gm_id} {set tank_rp 400}} {of 16 filter variants none keeps 1.02 of margin, and the nearest is one section with its pole at}
bad_pole_ratio     {{set pole_ratio 1.4}}                    {key pole_ratio is 1.4, below its limit of 1.5}
bad_units          {{set cc_units 2.5}}                      {key cc_units must be a whole number of units: 2.5}

# supply target at the hot fast corner
supply_target      {{set pn_dbchz -110.4}}                   {key idd_max 1 mA (0.970 mA with the 0.97 margin) is exceeded at ff 125}
supply_just_over   {{set pn_dbchz -110.25}}                  {key idd_max 1 mA (0.970 mA with the 0.97 margin) is exceeded at ff 125: 38 tail fingers a side}

# kiltank size sizes osc1 down to an idd_max of 0.7 mA. At 0.699 mA the 26
# tail fingers a side that lift the low corner draw 0.6782 mA with the rise,
# just above the 0.6780 mA target.
small_budget       {{set idd_max 0.699e-3}}                  {above the 0.678 mA target of key idd_max 0.699 mA}

# At 631 ohm kiltank size leaves the low corner at 1.83, and 32 tail fingers
# a side, one step past the budget, would lift it to 1.93. The bond-wire
# gain is above its bound from 26 fingers as well, and from 632 ohm that is
# refused first. At 657 ohm the tail kept centres on 2.21, which is refused
# as not honoured with the same budget clause, and 658 ohm is sized.
supply_caps_ah0    {{set tank_rp 631}}                       {would draw 0.985 mA with the rise at ff 125, above the 0.970 mA target of key idd_max 1 mA}
supply_caps_centre {{set tank_rp 657}}                       {can't be honoured: AH0 runs from 1.89 at ss 125 to 2.59 at ff -40 and centres on 2.21, more than 3% away, and 30 tail fingers a side}
