# ----------------------------------------------------------------------------
# sizing.test  passive models and the tt prediction of osc1
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root kiltank]
package require kiltank

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

set osc1 [kiltank::sizing::derive [kiltank::spec::read [file join $root specs osc1.tcl]]]

# ---------------------------------------------------------------- passives
# kit model values at tt: 134.5, 223.7 and 30.9 ohm, 97.3 and 603 fF
test passive-1 {rppd within 1% of the kit model for the short bars} -body {
    list [near [kiltank::sizing::rppd 2 0.77] 134.5 0.01] [near [kiltank::sizing::rppd 2 1.46] 223.7 0.01] \
        [near [kiltank::sizing::rppd 10 0.92] 30.9 0.01]
} -result {1 1 1}

# A bar of a third shape against the kit model run here, at the corners
# where body and heads move apart most.
proc kit_rppd {w l res temp} {
    global env root
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set folder [scratch]
    write_file [file join $folder run.sp] [join [list "rppd $w x $l at $res, $temp C" \
        ".lib $kit/models/cornerRES.lib res_$res" ".temp $temp" \
        "v1 a 0 1" "x1 a 0 0 rppd w=${w}u l=${l}u b=0" \
        ".control" "op" "let r = -1/i(v1)" "print r" ".endc" ".end"] \n]
    file copy [file join $kit .spiceinit] $folder
    set here [pwd]
    cd $folder
    set saved [expr {[info exists env(PDK)] ? $env(PDK) : {}}]
    set env(PDK) ihp-sg13g2
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    set env(PDK) $saved
    cd $here
    file delete -force $folder
    if {$status || ![regexp -line {^r = (\S+)} $output -> value]} {
        error "ngspice gave no resistance: [lindex [split [string trim $output] \n] end]"
    }
    return $value
}

test passive-3 {rppd of a 4 x 1.24 um bar within 1% of the kit model at ss 125 C and ff -40 C} -body {
    list [near [kiltank::sizing::rppd 4 1.24 ss 125] [kit_rppd 4 1.24 wcs 125] 0.01] \
        [near [kiltank::sizing::rppd 4 1.24 ff -40] [kit_rppd 4 1.24 bcs -40] 0.01]
} -result {1 1}

test passive-4 {a corner without rppd figures fails} -body {
    kiltank::sizing::rppd 4 1.24 tt 125
} -returnCodes error -result {no rppd figures at tt, 125 C}

test passive-5 {a garbled rppd corner table fails} -body {
    set folder [scratch]
    write_file [file join $folder rppd_corners.csv] "# case\nprocess,temp,res,sheet_ohm_sq,head_ohm_um\nss,125,wcs,29x,62\n"
    set saved $kiltank::devices::folder
    set kiltank::devices::folder $folder
    set kiltank::sizing::rppd_corners {}
    set status [catch {kiltank::sizing::rppd 4 1.24 ss 125} message]
    set kiltank::devices::folder $saved
    set kiltank::sizing::rppd_corners {}
    file delete -force $folder
    list $status [string match {*garbled line: ss,125,wcs,29x,62} $message]
} -result {1 1}

# ---------------------------------------------------------------- access resistance
# heads: 15 ohm a poly contact, 9 ohm a Via1 and a Via2 cut, one row each
test access-1 {head resistance of a 10 um and a 2 um bar} -body {
    list [format %.3f [kiltank::sizing::head_resistance 10]] [format %.3f [kiltank::sizing::head_resistance 2]]
} -result {1.267 6.550}

test access-2 {the narrowest bar whose heads fit the budget, the widest where none does} -body {
    list [lindex [kiltank::sizing::access_bar 200 rb 0.025] 0] [lindex [kiltank::sizing::access_bar 90 rb 0.025] 0]
} -result {6 10}

test access-2b {R_B is refused where its TopMetal1 pads would not fit, not before} -body {
    list [kiltank::sizing::access_bar 65 rb 0.025 2.1] [kiltank::sizing::access_bar 60 rb 0.025] \
        [catch {kiltank::sizing::access_bar 60 rb 0.025 2.1} message] $message
} -result {{10 2.12} {10 1.92} 1 {R = 60.0 ohm is below the shortest rppd bar with its access resistance}}

test access-3 {a resistance below the shortest bar with its access fails} -body {
    kiltank::sizing::access_bar 15 ree
} -returnCodes error -match glob -result {R = 15.0 ohm is below the shortest rppd bar*}

test access-4 {the effective R_B adds the access less the postsim share of the heads} -body {
    set sizing [dict create rb_w 10 rb_l 3.09]
    format %.3f [expr {[kiltank::sizing::effective $sizing rb tt 27] - [kiltank::sizing::rppd 10 3.09]}]
} -result [format %.3f [expr {2*1.2671 + [dict get $kiltank::sizing::wiring rb 1] - 0.9}]]

test passive-2 {cap_cmim within 1% of the kit model} -body {
    list [near [kiltank::sizing::cmim 8 8] 97.3e-15 0.01] [near [kiltank::sizing::cmim 20 20] 603e-15 0.01]
} -result {1 1}

# ---------------------------------------------------------------- prediction
# `signoff sim signoff/lcosc.toml loop --schematic --samples 0` on osc1 reads,
# at tt, AH0 = 2.535 at the loaded resonance of 0.94718 GHz, the zero-phase
# crossing at 0.97644 GHz, 0.5892 mA from the board supply and 227.29 mV at
# the tail. It reads AH0 = 2.1177 at ss 125 C, 2.5196 at ss -40 C, 2.8732 at
# ff -40 C and 2.647 at ff 125 C. `tclsh tools/bias_op.tcl tt` after
# `make netlist` reads 0.5552 mA through the four tail devices. The supply
# adds up by hand: the tail, 20 uA of IBIAS, the 6.68 uA slope copy and the
# beta multiplier's two branches of 3.34 uA make 0.5886 mA.
# The predicted AH0 carries the resonance factor down to the extracted bench,
# so it is divided out before the schematic comparison.
proc schematic_ah0 {sizing process temp} {
    expr {[dict get [kiltank::sizing::predict $sizing $process $temp] ah0]/[kiltank::sizing::rule resonance_factor]}
}

test predict-1 {tail current and bias of osc1 at tt} -body {
    set prediction [kiltank::sizing::predict $osc1 tt 27]
    list [near [dict get $prediction itail] 0.5552e-3 0.03] \
        [near [dict get $prediction v_tail] 0.22729 0.05]
} -result {1 1}

test predict-2 {AH0 of osc1 at tt within 3% of the loop bench} -body {
    near [schematic_ah0 $osc1 tt 27] 2.535 0.03
} -result 1

test predict-6 {supply current, loop crossing and loaded resonance of osc1 at tt} -body {
    set prediction [kiltank::sizing::predict $osc1 tt 27]
    list [near [dict get [kiltank::sizing::bias $osc1 tt 27] idd] 0.5892e-3 0.03] \
        [near [dict get $prediction f_loop] 0.97644e9 0.01] [near [dict get $prediction f_res] 0.94718e9 0.01]
} -result {1 1 1}

test predict-7 {AH0 of osc1 at ff -40 C within 3% of the loop bench} -body {
    near [schematic_ah0 $osc1 ff -40] 2.8732 0.03
} -result 1

miss predict-7b {AH0 of osc1 at ss 125 C within 3% of the loop bench} -body {
    near [schematic_ah0 $osc1 ss 125] 2.1177 0.03
} -result 1

miss predict-7c {AH0 of osc1 at ss -40 C within 3% of the loop bench} -body {
    near [schematic_ah0 $osc1 ss -40] 2.5196 0.03
} -result 1

miss predict-7d {AH0 of osc1 at ff 125 C within 3% of the loop bench} -body {
    near [schematic_ah0 $osc1 ff 125] 2.647 0.03
} -result 1

test derive-1 {osc1 is sized inside the window with its margins} -body {
    lassign [kiltank::sizing::ah0_spread $osc1] low where high
    list [expr {$low >= 1.8*1.02}] [expr {$high <= 3.0/1.02}] $where
} -result {1 1 {ss 125}}

test derive-2 {C_1 holds three times half the device load at the gate node} -body {
    set c1 [kiltank::sizing::cmim [dict get $osc1 c1_w] [dict get $osc1 c1_l]]
    set point [kiltank::sizing::bias $osc1 tt 27]
    set cc [kiltank::sizing::cmim [dict get $osc1 cc_w] [dict get $osc1 cc_l]]
    set load [expr {[dict get $point cgg_p] + [kiltank::sizing::series_c $cc [dict get $point cgg_n]]}]
    expr {$c1 >= 1.5*$load}
} -result 1

test derive-3 {a dead core predicts AH0 of 0, not an error} -body {
    dict get [kiltank::sizing::predict [dict replace $osc1 rg_w 10 rg_l 0.5] tt 27] ah0
} -result 0.0

test predict-3 {AH0 falls at ss and 125 C against tt} -body {
    expr {[dict get [kiltank::sizing::predict $osc1 ss 125] ah0] < [dict get [kiltank::sizing::predict $osc1 tt 27] ah0]}
} -result 1

test predict-4 {a larger C_1 lowers the filter pole} -body {
    set larger [dict replace $osc1 c1_w 16 c1_l 16]
    expr {[dict get [kiltank::sizing::predict $larger tt 27] fp] < [dict get [kiltank::sizing::predict $osc1 tt 27] fp]}
} -result 1

test predict-5 {a reference current beyond the tables fails} -body {
    kiltank::sizing::predict [dict replace $osc1 ibias 5e-3] tt 27
} -returnCodes error -match glob -result {*outside the table range*}

# ---------------------------------------------------------------- range
# `tclsh tools/tank_range.tcl SPEC -limits`, with SPEC osc1 and its filter
# variant given as below, finds it sized with ah0_target from 2.168 to 2.372
# and idd_max down to 0.6992 mA.
set reference [kiltank::spec::read [file join $root specs osc1.tcl]]

# osc1's filter variant given, so that a case sizes one variant and not
# every one that the tool tries
set pinned [dict merge $reference {filter_sections 1 pole_ratio 3.0 pair_gm_id 13}]

proc refusal {spec} {
    if {[catch {kiltank::sizing::derive $spec} message]} {
        return $message
    }
    return sized
}

# a tank of osc1 at f0 in GHz, R_p and Q
proc tank {spec f0 rp q} {
    set lp [expr {$rp/($q*2*acos(-1)*$f0*1e9)}]
    set cp [expr {1.0/((2*acos(-1)*$f0*1e9)**2*$lp)}]
    return [dict replace $spec f0 [expr {$f0*1e9}] tank_rp $rp \
        tank_lp [format %.4g $lp] tank_cp [format %.4g $cp]]
}

test budget-1 {osc1 is sized with idd_max just above what it needs} -body {
    refusal [dict replace $pinned idd_max 0.704e-3]
} -result sized

test budget-2 {osc1 is refused with idd_max just below what it needs, naming the budget} -body {
    set message [refusal [dict replace $pinned idd_max 0.694e-3]]
    list [string match {key ah0_target 2.3 *} $message] [string match {*key idd_max 0.694 mA*} $message]
} -result {1 1}

test budget-3 {the supply target follows idd_max} -body {
    set sizing [kiltank::sizing::derive [dict replace $pinned idd_max 0.704e-3]]
    set highest 0
    foreach {process temp} $kiltank::sizing::corners {
        set highest [expr {max($highest, [dict get [kiltank::sizing::bias $sizing $process $temp] idd])}]
    }
    expr {$highest*[kiltank::sizing::rule supply_rise] <= 0.97*0.704e-3}
} -result 1

test target-1 {osc1 accepts ah0_target just inside its low end} -body {
    refusal [dict replace $pinned ah0_target 2.175]
} -result sized

test target-2 {osc1 refuses ah0_target just outside its low end} -body {
    refusal [dict replace $pinned ah0_target 2.16]
} -match glob -result {key ah0_target 2.16 can't be honoured*}

test target-3 {osc1 accepts ah0_target just inside its high end} -body {
    refusal [dict replace $pinned ah0_target 2.365]
} -result sized

test target-4 {osc1 refuses ah0_target just outside its high end} -body {
    refusal [dict replace $pinned ah0_target 2.38]
} -match glob -result {key ah0_target 2.38 *}

test ends-1 {a 0.5 GHz tank of 1000 ohm and Q 20 is sized inside the window} -body {
    set sizing [kiltank::sizing::derive [tank $pinned 0.5 1000 20]]
    lassign [kiltank::sizing::ah0_spread $sizing] low - high
    list [expr {$low >= 1.8*1.02}] [expr {$high <= 3.0/1.02}] [dict get $sizing rb_w]
} -result {1 1 6}

# The 2 GHz tanks of 800 ohm are refused at Q 15 and Q 20, their AH0 running
# from 1.84 at ss 125 C to 3.42 and 3.16 at ff -40 C, so the R_B wider than
# 10 um is shown on the 1.5 GHz tank of Q 20.
test ends-2 {a 1.5 GHz tank of 800 ohm and Q 20 gets an R_B wider than 10 um} -body {
    set sizing [kiltank::sizing::derive [tank $pinned 1.5 800 20]]
    lassign [kiltank::sizing::ah0_spread $sizing] low - high
    list [expr {$low >= 1.8*1.02}] [expr {$high <= 3.0/1.02}] [dict get $sizing rb_w] \
        [expr {[dict get $sizing rb_l] >= [kiltank::spec::limit rb_l_min]}]
} -result {1 1 12 1}

test ends-3 {a 400 ohm tank is refused by the budget, which the message names} -body {
    refusal [tank $pinned 1.0 400 20]
} -match glob -result {key ah0_target 2.3 is unreachable: AH0 runs from 1.4* above the 0.970 mA target of key idd_max 1 mA*}

test ends-4 {a 2 GHz tank of 400 ohm is refused by the swing that the phase noise needs} -body {
    refusal [tank $pinned 2.0 400 15]
} -match glob -result {key pn_dbchz -98 needs a swing of 476 mV, which needs more tail current than key idd_max 1 mA*}

# A ladder keeps each bar's heads and wiring within 5% of it, while one
# section takes the pole's R_B and only limits its heads.
miss ends-5 {the R_B of a 1.5 GHz tank of 800 ohm and Q 20 keeps its path within 5%} -body {
    set sizing [kiltank::sizing::derive [tank $pinned 1.5 800 20]]
    set w [dict get $sizing rb_w]
    expr {[kiltank::sizing::path_resistance rb $w] <= 0.05*[kiltank::sizing::rppd $w [dict get $sizing rb_l]]}
} -result 1

test bias-1 {a larger reference gives the slope branch and the mirror more fingers} -body {
    set sizing [kiltank::sizing::mirror [kiltank::sizing::slope_bias [dict replace $reference ibias 40e-6] 0.25] {}]
    list [dict get $sizing mb_ng] [dict get $sizing mk_ng] [dict get $sizing mq_ng] [dict get $sizing mr_ng] \
        [dict get $sizing mb_w] [dict get $sizing mr_w]
} -result {2 8 2 4 10 32}

# The extracted loop bench of osc1 as it was sized with slope share 0.20,
# before AH0 was read at the loaded resonance, reads ah_bw = 0.371 at tt and
# 0.586 at ff -40 C (sizing notes, section 17.4). ah_bw is still Re T at its
# crossing, so that core, with every size given below, is compared with
# them. The 2 GHz core of 800 ohm reads 1.10 at 3.25 GHz at ff -40 C on its
# schematic, and its tank of Q 20 is refused.
set extracted_osc1 [kiltank::sizing::slope_bias [dict merge $reference {
    filter_sections 1
    mp_w  35    mp_l  0.13  mp_ng 7
    mn_w  20    mn_l  0.13  mn_ng 4
    mt_w  112   mt_l  1.0   mt_ng 14
    mr_w  16    mr_l  1.0   mr_ng 2
    ree_w 10    ree_l 0.65
    rb_w  10    rb_l  3.17
    rt_w  0.5   rt_l  35.04
    rg_w  0.5   rg_l  39.09
    rd_w  10    rd_l  0.99
    c1_w  13    c1_l  13
    cc_w  22    cc_l  22
    cd_w  25    cd_l  25
}] 0.20]

test bondwire-1 {bond-wire gain of the extracted osc1 within 10% of its loop bench} -body {
    set figures {}
    foreach {process temp measured} {tt 27 0.371 ff -40 0.586} {
        set prediction [kiltank::sizing::predict $extracted_osc1 $process $temp]
        lappend figures [near [lindex [kiltank::sizing::bondwire $extracted_osc1 $prediction] 0] $measured 0.10]
    }
    set figures
} -result {1 1}

test bondwire-2 {the 2 GHz tank of 800 ohm and Q 20 is refused by its bond-wire mode} -body {
    refusal [tank $pinned 2.0 800 20]
} -match glob -result {key ah0_target 2.3 is unreachable: AH0 runs from 1.* at ss 125 *, and from * tail fingers a side the bond-wire mode at 3.0* GHz reaches a loop gain of 0.6* at ff -40, above 0.63*}

# The 2 GHz tank of Q 15 is refused (ends-2), so the fast tank sized below
# the row is the 1.5 GHz one of Q 20, at 0.628 against 0.631.
test bondwire-3 {the 1.5 GHz tank of 800 ohm and Q 20 is sized below the row} -body {
    set sizing [kiltank::sizing::derive [tank $pinned 1.5 800 20]]
    lassign [kiltank::sizing::bondwire_spread $sizing] gain
    list [expr {$gain <= [kiltank::sizing::bondwire_bound $sizing]}] [dict get $sizing rb_w]
} -result {1 12}

# ---------------------------------------------------------------- gate-filter ladder
set ladder_pin {filter_sections 2 pole_ratio 2.6 pair_gm_id 13}
set ladder500 [kiltank::sizing::derive [dict merge [kiltank::spec::read [file join $cases benches osc500.tcl]] $ladder_pin]]
set ladder750 [kiltank::sizing::derive [dict merge [tank $reference 0.75 1000 20] $ladder_pin]]

# device load on the pair gates at tt
proc gate_load {sizing} {
    set point [kiltank::sizing::bias $sizing tt 27]
    set cc [kiltank::sizing::cmim [dict get $sizing cc_w] [dict get $sizing cc_l]]
    expr {[dict get $point cgg_p] + [kiltank::sizing::series_c $cc [dict get $point cgg_n]]}
}

test ladder-1 {a ladder core gets both sections, C_F over the device load, each bar within its access limit} -body {
    set result {}
    foreach sizing [list $ladder500 $ladder750] {
        set cf [kiltank::sizing::cmim [dict get $sizing cf_w] [dict get $sizing cf_l]]
        set shares {}
        foreach name {rb rf} {
            set w [dict get $sizing ${name}_w]
            lappend shares [expr {[kiltank::sizing::path_resistance $name $w 2] <= 0.05*[kiltank::sizing::rppd $w [dict get $sizing ${name}_l]]}]
        }
        lappend result [list [dict get $sizing filter_sections] [expr {$cf >= 1.5*[gate_load $sizing]}] \
            [expr {[dict get $sizing cf_w] == [dict get $sizing cf_l]}] {*}$shares]
    }
    set result
} -result {{2 1 1 1 1} {2 1 1 1 1}}

# Lower pole of the bars with their access and the capacitors with the
# device load, wiring left out, as the sizing rule places it. The 500 MHz
# tank's C_1 puts it at 2.6 f0, the largest C_1 that keeps it there. For a
# 750 MHz tank of 1000 ohm the bars at their access floors leave it lower
# with the smallest C_1 that the layout draws.
proc lower_pole {sizing} {
    set c1 [kiltank::sizing::cmim [dict get $sizing c1_w] [dict get $sizing c1_l]]
    set cf [kiltank::sizing::cmim [dict get $sizing cf_w] [dict get $sizing cf_l]]
    kiltank::sizing::ladder_pole [kiltank::sizing::effective $sizing rb tt 27] $c1 \
        [kiltank::sizing::effective $sizing rf tt 27] [expr {2*$cf + [gate_load $sizing]}]
}

test ladder-2 {the ladder's lower pole sits at 2.6 f0 where C_1 can place it, lower with the smallest C_1} -body {
    set larger [dict replace $ladder500 c1_w [expr {[dict get $ladder500 c1_w] + 1}] c1_l [expr {[dict get $ladder500 c1_l] + 1}]]
    list [expr {[lower_pole $ladder500] >= 2.6*0.5e9}] [expr {[lower_pole $larger] < 2.6*0.5e9}] \
        [dict get $ladder750 c1_w] [expr {[lower_pole $ladder750] < 2.6*0.75e9}]
} -result {1 1 4 1}

test ladder-3 {a ladder core is sized inside the window and below the bond-wire row} -body {
    set result {}
    foreach sizing [list $ladder500 $ladder750] {
        lassign [kiltank::sizing::ah0_spread $sizing] low - high
        lassign [kiltank::sizing::bondwire_spread $sizing] gain
        lappend result [expr {$low >= 1.8*1.02}] [expr {$high <= 3.0/1.02}] [expr {$gain <= 0.7/1.02}]
    }
    set result
} -result {1 1 1 1 1 1}

# The bars that keep their heads and wiring within 5% lower osc1's pole
# to about 1.6 f0, and AH0 at ss 125 C falls out of the window.
test ladder-3b {osc1 is refused a ladder, naming AH0 at the slow hot corner} -body {
    refusal [dict replace $pinned filter_sections 2]
} -match glob -result {key ah0_target 2.3 is unreachable: AH0 runs from 1.* at ss 125 to *}

test ladder-4 {a vanishing second section leaves the loop gain of one section} -body {
    set prediction [kiltank::sizing::predict $osc1 tt 27]
    lassign [dict get $prediction core] g_m filter rg g_out
    lassign [lindex $filter 0] r c
    set one [kiltank::sizing::loop_gain $osc1 1e9 $g_m $filter $rg $g_out]
    set two [kiltank::sizing::loop_gain $osc1 1e9 $g_m [list [list $r $c] {1e-9 1e-24}] $rg $g_out]
    list [near [dict get $two real] [dict get $one real] 1e-6] [near [dict get $two imaginary] [dict get $one imaginary] 1e-6]
} -result {1 1}

# The extracted loop bench of three ladder cores, AH0 at tt, ss 125 C,
# ss -40 C, ff -40 C and ff 125 C and ah_bw at ff -40 C (sizing notes,
# section 19.4): the first ladder that was drawn, the ladder of osc1 that
# was compared with one section and a ladder of the 750 MHz tank. Each is a
# specification of every size in tests/cases/sizing with the slope share
# that its sizing took. The wiring allowances of the ladder come from the
# first two. Those benches read Re T at the zero-phase crossing, which the
# loop bench still prints as ah0_t, so the tool's ah0_t is compared with them.
proc fixed_core {name share} {
    global cases
    kiltank::sizing::slope_bias [kiltank::spec::read [file join $cases sizing $name.tcl]] $share
}

proc ladder_agreement {sizing figures corners} {
    set result {}
    foreach {process temp} $corners {
        set ah0_t [dict get [kiltank::sizing::predict $sizing $process $temp] ah0_t]
        lappend result [near $ah0_t [dict get $figures "$process $temp"] 0.05]
    }
    return $result
}

proc ladder_bondwire {sizing measured} {
    set prediction [kiltank::sizing::predict $sizing ff -40]
    expr {abs([lindex [kiltank::sizing::bondwire $sizing $prediction] 0] - $measured) <= 0.1}
}

set prototype [fixed_core ladder_prototype 0.25]
set prototype_figures {{tt 27} 2.4189 {ss 125} 1.9473 {ss -40} 2.3091 {ff -40} 2.8335 {ff 125} 2.607}
set study [fixed_core ladder_osc1 0.15]
set study_figures {{tt 27} 2.3853 {ss 125} 1.8337 {ss -40} 2.424 {ff -40} 2.9776 {ff 125} 2.4739}
set study750 [fixed_core ladder_osc750 0.10]
set study750_figures {{tt 27} 2.4201 {ss 125} 1.8296 {ss -40} 2.5035 {ff -40} 2.9749 {ff 125} 2.3576}

test predict-ladder-1 {the first ladder's AH0 within 5% of its extraction at five corners, ah_bw within 0.1} -body {
    list {*}[ladder_agreement $prototype $prototype_figures {tt 27 ss 125 ss -40 ff -40 ff 125}] \
        [ladder_bondwire $prototype 0.57261]
} -result {1 1 1 1 1 1}

test predict-ladder-2 {osc1's ladder within 5% of its extraction, ah_bw within 0.1} -body {
    list {*}[ladder_agreement $study $study_figures {tt 27 ss 125 ff -40 ff 125}] \
        [ladder_bondwire $study 0.53065]
} -result {1 1 1 1 1}

miss predict-ladder-2c {osc1's ladder at ss -40 C within 5% of its extraction} -body {
    ladder_agreement $study $study_figures {ss -40}
} -result 1

test predict-ladder-3 {the 750 MHz ladder within 5% of its extraction, ah_bw within 0.1} -body {
    list {*}[ladder_agreement $study750 $study750_figures {tt 27 ss 125 ff 125}] \
        [ladder_bondwire $study750 0.4787]
} -result {1 1 1 1}

miss predict-ladder-3c {the 750 MHz ladder at -40 C within 5% of its extraction} -body {
    ladder_agreement $study750 $study750_figures {ss -40 ff -40}
} -result {1 1}

# Every device size given, the tool picks among the slope shares those whose
# bond-wire gain stays below 0.7/1.02 over the extracted ratio of its
# section count, 0.6308 for one section and 0.5729 for two. A reference
# current raises the gain with the tail. The 700 ohm core of one section is
# sized at 25.71 uA and refused at 25.79 uA, the first ladder at 26.15 uA
# and 26.25 uA.
proc given_core {edits} {
    global pinned
    set spec [dict merge $pinned [dict create idd_max 1.5e-3] $edits]
    set sizing [kiltank::sizing::derive $spec]
    foreach key [kiltank::spec::device_keys [kiltank::sizing::sections $sizing]] {
        dict set spec $key [dict get $sizing $key]
    }
    return $spec
}

# refusal with ah0_target on the centre of the corners
proc centred_refusal {spec} {
    set message [refusal $spec]
    if {[regexp {centres on ([0-9.]+)} $message -> centre]} {
        set message [refusal [dict replace $spec ah0_target $centre]]
    }
    return $message
}

set given_one [given_core {tank_rp 700}]
set given_two [kiltank::spec::read [file join $cases sizing ladder_prototype.tcl]]

test bondwire-4 {one section with every size given: just inside the bond-wire row} -body {
    centred_refusal [dict replace $given_one ibias 25.71e-6]
} -result sized

test bondwire-5 {one section with every size given: just outside the bond-wire row, refused naming it} -body {
    centred_refusal [dict replace $given_one ibias 25.79e-6]
} -match glob -result {the bond-wire mode at 2.4* GHz reaches a loop gain of 0.63 at ff -40, above 0.63, * with the gate-node pole at 2.* f0}

test bondwire-6 {a ladder with every size given: just inside the bond-wire row} -body {
    centred_refusal [dict replace $given_two ibias 26.15e-6]
} -result sized

test bondwire-7 {a ladder with every size given: just outside the bond-wire row, refused naming it} -body {
    centred_refusal [dict replace $given_two ibias 26.25e-6]
} -match glob -result {the bond-wire mode at 2.1* GHz reaches a loop gain of 0.57 at ff -40, above 0.57, * with the ladder's lower pole at 2.* f0}

test sections-1 {a section count that the template and the layout can't draw is refused naming the key} -body {
    set messages {}
    foreach edits {{filter_sections 3} {filter_sections 0} {filter_sections 1.5} {rf_w 16}} {
        catch {kiltank::spec::check [dict merge $reference $edits]} message
        lappend messages $message
    }
    set messages
} -result {{key filter_sections is 3, above its limit of 2} {key filter_sections is 0, below its limit of 1} {key filter_sections must be a whole number of sections: 1.5} {key rf_w sizes the second gate-filter section, which a core of key filter_sections 1 leaves out}}

test sections-2 {osc1 without filter_sections gets one section and the netlist of one} -body {
    set netlist [kiltank::netlist::fill [kiltank::netlist::read_template [file join $root templates lcosc.spice]] $osc1]
    list [dict get $osc1 filter_sections] [regexp -all -line {^XRF|^XCF} $netlist] \
        [regexp -line {^XMP1A TP  GA } $netlist] [regexp -line {^XCC1  GA  NGA } $netlist]
} -result {1 0 1 1}

test sections-3 {a ladder's netlist puts R_F, C_F, the pmos gates and the coupling on PA and PB} -body {
    set netlist [kiltank::netlist::fill [kiltank::netlist::read_template [file join $root templates lcosc.spice]] $ladder750]
    list [regexp -line {^XRF1  GA  PA  VSS rppd } $netlist] [regexp -line {^XRF2  GB  PB  VSS rppd } $netlist] \
        [regexp -line {^XCF   PA  PB  cap_cmim } $netlist] [regexp -all -line {^XMP\S+ +T[PN] +P[AB] } $netlist] \
        [regexp -line {^XCC1  PA  NGA } $netlist] [regexp -line {^XCC2  NGB PB } $netlist] [regexp -line {^[^*].*@} $netlist]
} -result {1 1 1 4 1 1 0}

test sections-4 {a template line with a garbled section mark fails} -body {
    kiltank::netlist::fill "*@x XRF1 GA PA VSS rppd\n" $osc1
} -returnCodes error -result {template line has a section mark that is not a count: *@x XRF1 GA PA VSS rppd}

test bias-3 {K stays 8 for every reference current and share} -body {
    set ratios {}
    foreach ibias {10e-6 25e-6 30e-6 35e-6 40e-6} {
        foreach share [kiltank::sizing::rule slope_shares] {
            set sizing [kiltank::sizing::slope_bias [dict replace $reference ibias $ibias] $share]
            lappend ratios [expr {2.0*[dict get $sizing mk_w]/[dict get $sizing mb_w]}]
        }
    }
    lsort -unique $ratios
} -result 8.0

test bias-2 {the slope share of osc1 and its R_S} -body {
    list [dict get $osc1 slope_share] [dict get $osc1 rs_l] [dict get $osc1 mb_ng] [dict get $osc1 mr_ng]
} -result {0.25 51.17 1 2}

# ---------------------------------------------------------------- filter variants
test choose-1 {osc1 keeps one section at 3.0 f0 and g_m/I_D 13, with the margin of every variant} -body {
    set margins {}
    set limits {}
    dict for {key value} $osc1 {
        if {[string match margin_* $key]} { lappend margins [string range $key 7 end] $value }
        if {[string match limit_* $key]} { lappend limits [string range $key 6 end] }
    }
    set feasible [lmap {key value} $margins { if {$value eq "none" || $value < 1.02} continue; set value }]
    list [dict get $osc1 filter_sections] [dict get $osc1 pole_ratio] [dict get $osc1 pair_gm_id] \
        [dict get $osc1 cc_units] [llength [kiltank::sizing::variants $reference]] [expr {[llength $margins]/2}] \
        [expr {[lsort -dictionary [dict keys $margins]] eq [lsort -dictionary $limits]}] \
        [dict get $margins s1_p3_g13] [expr {[dict get $margins s1_p3_g13]*1.005 >= [tcl::mathfunc::max 0 {*}$feasible]}] \
        [dict get $osc1 limit_s1_p3_g13]
} -result {1 3.0 13 1 16 16 1 1.0778 1 ah0_ss_hot}

# The plan's remedy for a tank whose one section can't hold the bond-wire
# mode is the ladder. The 2 GHz tank of 800 ohm and Q 20 is such a tank,
# but its ladder's bars at their access floors hold the lower pole near
# 1 f0, so every ladder variant has less margin than one section.
miss choose-1b {a 2 GHz tank that one section can't size is sized with two} -body {
    set message [refusal [tank $reference 2.0 800 20]]
    expr {$message eq "sized" ? "sized" : [regexp -inline {s2_p26_g13 [^,]*} $message]}
} -result sized

test choose-2 {a given key leaves only its value on its axis, and a given R_B or C_1 one section} -body {
    lmap spec [list $pinned [dict remove $pinned pole_ratio] [dict remove $pinned filter_sections pair_gm_id] \
            $reference [dict replace $reference c1_w 12] [dict replace $reference rb_w 10 filter_sections 2]] {
        llength [kiltank::sizing::variants $spec]
    }
} -result {1 4 4 16 8 8}

# outcomes as the tool records them, margin and supply current in A
proc outcome {name feasible margin {supply 1e-3}} {
    dict create variant $name feasible $feasible margin $margin supply $supply
}

proc kept {outcomes} {
    lassign [kiltank::sizing::pick $outcomes] chosen nearest
    list [expr {$chosen eq {} ? {} : [dict get $chosen variant]}] \
        [expr {$nearest eq {} ? {} : [dict get $nearest variant]}]
}

test choose-3 {of two feasible variants of unequal margin the better is kept, given in both orders} -body {
    set first [outcome one 1 1.031 0.7e-3]
    set second [outcome two 1 1.062 0.9e-3]
    list [kept [list $first $second]] [kept [list $second $first]]
} -result {{two {}} {two {}}}

test choose-4 {within half a percent of the most margin the least supply is kept, in both orders} -body {
    set first [outcome one 1 1.0600 0.9e-3]
    set second [outcome two 1 1.0560 0.8e-3]
    set third [outcome three 1 1.0540 0.7e-3]
    list [kept [list $first $second $third]] [kept [list $third $second $first]]
} -result {{two {}} {two {}}}

test choose-5 {with none feasible the variant of most margin names the refusal, in both orders} -body {
    set first [outcome one 0 0.93]
    set second [outcome two 0 0.97]
    set third [outcome three 0 -1]
    list [kept [list $first $second $third]] [kept [list $third $second $first]]
} -result {{{} two} {{} two}}

test choose-6 {a variant past the margin but infeasible is never kept} -body {
    kept [list [outcome one 0 1.2] [outcome two 1 1.021]]
} -result {two {}}

test choose-7 {with two pole ratios given in both orders osc1 keeps 3.0 f0} -body {
    set rules $kiltank::sizing::rules
    set result {}
    foreach ratios {{2.6 3.0} {3.0 2.6}} {
        dict set kiltank::sizing::rules pole_ratios $ratios
        set sizing [kiltank::sizing::derive [dict remove $pinned pole_ratio]]
        lappend result [dict get $sizing pole_ratio] [dict get $sizing margin_s1_p26_g13] [dict get $sizing margin_s1_p3_g13]
    }
    set result
} -cleanup {
    set kiltank::sizing::rules $rules
} -result {3.0 1.0447 1.0778 3.0 1.0447 1.0778}

test choose-8 {a variant of fractional g_m/I_D and pole ratio is written to the sizing file and named there} -body {
    set sizing [kiltank::sizing::derive [dict replace $pinned pole_ratio 2.45 pair_gm_id 13.5]]
    set text [kiltank::sizing::dump $sizing]
    list [regexp -line {^dict set sizing margin_s1_p245_g13p5 +[0-9.]+ +;# worst of AH0 .*one section with its pole at 2.45 f0 and pair g_m/I_D 13.5$} $text] \
        [regexp -line {^dict set sizing limit_s1_p245_g13p5 +[a-z0-9_]+ +;# figure that sets the margin of one section} $text]
} -result {1 1}

test margin-1 {the worst of AH0 at both ends and the scaled bond-wire gain sets the margin} -body {
    set spread {1.89 {ss 125} 2.70 {ff -40}}
    list [format %.4f [kiltank::sizing::margin_of $spread]] \
        [format %.4f [kiltank::sizing::margin_of $spread {0.60 2.3e9 {ff -40}} 1.0]] \
        [format %.4f [kiltank::sizing::margin_of $spread {0.66 2.3e9 {ff -40}} 1.063]] \
        [kiltank::sizing::limit_of $spread {0.60 2.3e9 {ff -40}}] \
        [kiltank::sizing::limit_of $spread {0.66 2.3e9 {ff -40}} 1.063] \
        [kiltank::sizing::limit_of {1.95 {ss 125} 2.95 {ff -40}} {0.5 2.3e9 {ff 125}}] \
        [kiltank::sizing::limit_of {1.90 {ss -40} 2.95 {ff 125}} {0 0 {}}]
} -result {1.0500 1.0500 0.9977 ah0_ss_hot ah_bw_ff_cold ah0_ff_cold ah0_ff_hot}

test margin-2 {the bond-wire bound of each section count over its extracted ratio} -body {
    list [format %.4f [kiltank::sizing::bondwire_bound {filter_sections 1}]] \
        [format %.4f [kiltank::sizing::bondwire_bound {filter_sections 2}]]
} -result {0.6308 0.5729}

# The 1 GHz tank of 600 ohm and Q 29 needs 0.8403 mA. At 0.8412 mA one
# section with its pole at 2.6 f0 and g_m/I_D 16 keeps 2% of margin, and at
# 0.8392 mA the budget stops the tail search of that variant, which falls
# to 0.992.
set low_rp [dict merge [tank $reference 1.0 600 29] {filter_sections 1}]

test budget-4 {a 600 ohm tank is sized with idd_max just above what it needs} -body {
    set sizing [kiltank::sizing::derive [dict replace $low_rp idd_max 0.8412e-3]]
    list [dict get $sizing pole_ratio] [dict get $sizing pair_gm_id] [expr {[dict get $sizing margin_s1_p26_g16] >= 1.02}]
} -result {2.6 16 1}

test budget-5 {a 600 ohm tank is refused with idd_max just below, naming the budget} -body {
    set message [refusal [dict replace $low_rp idd_max 0.8392e-3]]
    list [string match {*tail fingers a side, which would lift ss 125 to *, would draw * above the 0.814 mA target of key idd_max 0.8392 mA*; of 8 filter variants none keeps 1.02 of margin*} $message] \
        [regexp {s1_p26_g16 0\.9[0-9]+ } $message] [regexp {s1_p23_g13 0\.[0-9]+ \(idd_max\)} $message] \
        [string match {*the tail search stops at * fingers a side, which draw * above the 0.814 mA target of key idd_max 0.8392 mA} \
            [refusal [dict replace $low_rp idd_max 0.8392e-3 pole_ratio 2.6 pair_gm_id 16]]]
} -result {1 1 1 1}

# A slope share whose first tail already breaks the budget has no best
# tail, and its budget clause must still name the share. Of the shares
# that the budget stopped, the one of most margin is named.
test budget-6 {the budget clause names a slope share that found no tail} -body {
    set first [dict create supply_hit {0.95e-3 {ff 125} 36} margin -1 best {} share 0.15]
    set second [dict create supply_hit {0.96e-3 {ff 125} 30} margin -2 best {} share 0.20]
    set result {}
    foreach outcomes [list [list $first $second] [list $second $first]] {
        lappend result [string match {, and with slope share 0.15 the tail search stops at 36 fingers a side, which draw 1.016 mA *} \
            [kiltank::sizing::budget_note $reference $outcomes]]
    }
    set result
} -result {1 1}

# ---------------------------------------------------------------- sizing file
# The file is data: a line that is not "dict set sizing KEY VALUE" fails, and
# a command in it never runs.
proc sizing_file {lines} {
    set folder [scratch]
    write_file [file join $folder sizing.tcl] [join $lines \n]\n
    return $folder
}

test file-1 {a written sizing reads back equal} -body {
    set folder [scratch]
    set sizing [dict create name lcosc kit ihp-sg13g2 mn_w 20 mn_ng 4 ree_l 0.77]
    write_file [file join $folder sizing.tcl] [kiltank::sizing::dump $sizing {mn_w}]
    set back [kiltank::sizing::read_sizing [file join $folder sizing.tcl]]
    file delete -force $folder
    expr {[lsort -stride 2 $back] eq [lsort -stride 2 $sizing]}
} -result 1

test file-2 {a command in a value is refused and never runs} -body {
    set folder [sizing_file [list "dict set sizing mn_w \[exec touch [file join [pwd] FILE]\]"]]
    set status [catch {kiltank::sizing::read_sizing [file join $folder sizing.tcl]} message]
    set planted [file exists [file join [pwd] FILE]]
    file delete -force $folder
    list $status [string match {*line 1 is not a sizing line*} $message] $planted
} -result {1 1 0}

test file-3 {a line of another form fails} -body {
    set folder [sizing_file {{dict set sizing mn_w 20} {set mn_ng 4}}]
    set status [catch {kiltank::sizing::read_sizing [file join $folder sizing.tcl]} message]
    file delete -force $folder
    list $status [string match {*line 2 is not a sizing line: set mn_ng 4} $message]
} -result {1 1}

test file-4 {a key twice, an empty file and a missing file fail} -body {
    set twice [sizing_file {{dict set sizing mn_w 20} {dict set sizing mn_w 25}}]
    set empty [sizing_file {{# nothing}}]
    set results {}
    foreach path [list [file join $twice sizing.tcl] [file join $empty sizing.tcl] [file join $empty none.tcl]] {
        catch {kiltank::sizing::read_sizing $path} message
        lappend results [lrange [split $message :] 1 end]
    }
    file delete -force $twice $empty
    set results
} -result {{{ key mn_w is given twice}} {{ no keys}} {{ no such sizing file}}}

test file-5 {dump refuses a value that would not read back as data} -body {
    kiltank::sizing::dump [dict create name lcosc mn_w {[exec ls]}]
} -returnCodes error -result {key mn_w with value {[exec ls]} can't be written to the sizing file}

# ---------------------------------------------------------------- numbers of a specification
test number-1 {plain decimals pass, and NaN, inf, hexadecimal and overflow fail by key} -body {
    set results {}
    foreach value {800 -98 1e-9 .5 5. NaN inf 0x10 1e400 08 {} {1 2}} {
        lappend results [catch {kiltank::spec::number tank_rp $value}]
    }
    set results
} -result {0 0 0 0 0 1 1 1 1 1 1 1}

cleanupTests
