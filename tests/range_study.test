# ----------------------------------------------------------------------------
# range_study.test  corner and tank verdicts of the range study
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tools range_study.tcl]

# figures of a corner inside every row of a 1 GHz tank at 1 mA
proc inside {args} {
    return [dict merge {ah0 2.3 ah_bw 0.5 spur_pin_dbc -50 spur_dbc -45 f0_ghz 1.0 idd_ma 0.8} $args]
}

# ---------------------------------------------------------------- corner verdicts
test judge-1 {a figure just past each bound misses its row, named with the figure} -body {
    set verdicts {}
    foreach {tank_f0 budget figures} {
        1.0   1  {ah0 1.7999}
        1.0   1  {ah0 3.0001}
        1.0   1  {ah_bw 0.7001}
        1.0   1  {spur_pin_dbc -39.99}
        1.0   1  {spur_dbc -39.99}
        1.0   1  {f0_ghz 1.1001}
        1.0   1  {f0_ghz 0.8999}
        0.75  1  {f0_ghz 0.825075}
        0.75  1  {f0_ghz 0.674925}
        1.0   1  {idd_ma 1.0001}
        1.0   2  {idd_ma 2.0001}
    } {
        if {[dict exists $figures f0_ghz]} {
            set corner [inside {*}$figures]
        } else {
            set corner [inside f0_ghz $tank_f0 {*}$figures]
        }
        lappend verdicts [range_study::judge $corner $tank_f0 $budget]
    }
    join $verdicts \n
} -result [join {
    {miss: ah0 1.7999 < 1.8}
    {miss: ah0 3.0001 > 3}
    {miss: ah_bw 0.7001 > 0.7}
    {miss: spur_pin_dbc -39.99 > -40}
    {miss: spur_dbc -39.99 > -40}
    {miss: f0_ghz 1.1001 > 1.1}
    {miss: f0_ghz 0.8999 < 0.9}
    {miss: f0_ghz 0.825075 > 0.825}
    {miss: f0_ghz 0.674925 < 0.675}
    {miss: idd_ma 1.0001 > 1}
    {miss: idd_ma 2.0001 > 2}
} \n]

test judge-2 {a figure just inside each bound, or on it, meets} -body {
    set verdicts {}
    foreach {tank_f0 budget figures} {
        1.0   1  {ah0 1.8001}
        1.0   1  {ah0 2.9999}
        1.0   1  {ah0 1.8}
        1.0   1  {ah0 3.0}
        1.0   1  {ah_bw 0.6999}
        1.0   1  {spur_pin_dbc -40.01}
        1.0   1  {spur_dbc -40.01}
        1.0   1  {f0_ghz 1.0999}
        1.0   1  {f0_ghz 0.9001}
        0.75  1  {f0_ghz 0.824925}
        0.75  1  {f0_ghz 0.675075}
        1.0   1  {idd_ma 0.9999}
        1.0   2  {idd_ma 1.9999}
    } {
        lappend verdicts [range_study::judge [inside {*}$figures] $tank_f0 $budget]
    }
    lsort -unique $verdicts
} -result meets

test judge-3 {a corner that misses two rows names both} -body {
    range_study::judge [inside ah_bw 0.97 spur_pin_dbc -38.2] 1.0 1
} -result {miss: ah_bw 0.97 > 0.7, spur_pin_dbc -38.2 > -40}

test judge-4 {a garbled, empty or missing figure fails the corner} -body {
    list [range_study::judge [inside ah_bw abc] 1.0 1] \
        [range_study::judge [inside ah0 nan] 1.0 1] \
        [range_study::judge [inside idd_ma {}] 1.0 1] \
        [range_study::judge [dict remove [inside] spur_pin_dbc] 1.0 1] \
        [range_study::judge [dict remove [inside f0_ghz 1.2] ah0] 1.0 1]
} -result {{failed: ah_bw is 'abc'} {failed: ah0 is 'nan'} {failed: no idd_ma} {failed: no spur_pin_dbc}\
{failed: no ah0; miss: f0_ghz 1.2 > 1.1}}

test judge-5 {the extracted loop bench is judged on AH0 and ah_bw alone} -body {
    list [range_study::judge {ah0 2.2 ah_bw 0.3} 1.0 1 {loop_gain bondwire_gain}] \
        [range_study::judge {ah0 1.7 ah_bw 0.8} 1.0 1 {loop_gain bondwire_gain}]
} -result {meets {miss: ah0 1.7 < 1.8, ah_bw 0.8 > 0.7}}

test judge-6 {a corner whose bench failed fails, whatever the figures} -body {
    list [range_study::corner_verdict "failed: osc: no line between 0.8 and 1.2 GHz" [inside] 1.0 1] \
        [range_study::corner_verdict refused [inside] 1.0 1] \
        [range_study::corner_verdict ok [inside] 1.0 1]
} -result {{failed: osc: no line between 0.8 and 1.2 GHz} {failed: the outcome 'refused'} meets}

# ---------------------------------------------------------------- worst figures
test worst-1 {the worse of two corners is reported in either order} -body {
    set results {}
    foreach {row better worse} {
        loop_gain       2.9    1.85
        loop_gain       1.95   2.85
        bondwire_gain   0.5    0.65
        spur_pins       -45    -42
        osc_freq        1.05   0.93
        supply_current  0.8    0.95
    } {
        set name [lindex [dict get [range_study::limits 1.0 1] $row] 0]
        set first [range_study::worst $row [dict create tt [inside $name $better] ss_hot [inside $name $worse]] 1.0 1]
        set second [range_study::worst $row [dict create ss_hot [inside $name $worse] tt [inside $name $better]] 1.0 1]
        lappend results [expr {$first eq $second ? $first : "$first against $second"}]
    }
    set results
} -result {{1.85 ss_hot} {2.85 ss_hot} {0.65 ss_hot} {-42 ss_hot} {0.93 ss_hot} {0.95 ss_hot}}

test worst-2 {a corner without a number is passed over, and none gives nothing} -body {
    list [range_study::worst bondwire_gain [dict create tt [inside ah_bw {}] ff_cold [inside ah_bw 0.4]] 1.0 1] \
        [range_study::worst bondwire_gain [dict create tt [inside ah_bw x]] 1.0 1]
} -result {{0.4 ff_cold} {}}

# ---------------------------------------------------------------- tank verdicts
test tank-1 {a tank meets only where every corner meets} -body {
    list [range_study::tank_verdict {tt meets ss_hot meets ff_cold meets}] \
        [range_study::tank_verdict {tt meets ff_cold {miss: ah_bw 0.97 > 0.7} ff_hot {miss: ah_bw 0.75 > 0.7, idd_ma 1.02 > 1}}] \
        [range_study::tank_verdict {tt meets ss_cold {failed: osc: no line above 2 GHz}}] \
        [range_study::tank_verdict {tt meets {tt extracted} {failed: no ah_bw; miss: ah0 1.7 < 1.8}}]
} -result {{sized and meets} {sized, misses ah_bw at ff_cold, ff_hot; idd_ma at ff_hot}\
{sized, failed at ss_cold} {sized, failed at tt extracted; misses ah0 at tt extracted}}

# ---------------------------------------------------------------- stored tanks
# a scratch folder of copies, with the attempts of one tank
proc copies {name attempts} {
    set folder [scratch]
    set range_study::scratch $folder
    file mkdir [file join $folder $name]
    set tank [range_study::tank $name]
    set table [lmap {budget outcome message} $attempts {
        dict merge [range_study::tank_fields $tank] [dict create idd_max_ma $budget outcome $outcome message $message]
    }]
    range_study::write_table [file join $folder $name attempts.csv] test $range_study::attempt_columns $table
    return $folder
}

test stored-1 {a tank refused at both budgets keeps both refusals} -setup {
    set folder [copies L3 {1 refused {kiltank: specs/range_L3_1ma.tcl: key ah0_target 2.3 is unreachable}
        2 refused {kiltank: specs/range_L3_2ma.tcl: key pn_dbchz -98 needs a swing}}]
} -body {
    set result [range_study::assemble L3]
    set summary [dict get $result summary]
    list [dict get $result complete] [dict get $summary verdict] [dict get $summary sizing_1ma] \
        [dict get $summary sizing_2ma] [llength [dict get $result entries]]
} -cleanup {
    file delete -force $folder
} -result {1 {refused at 1 and 2 mA} {refused: key ah0_target 2.3 is unreachable}\
{refused: key pn_dbchz -98 needs a swing} 1}

test stored-2 {a sized tank without its figures fails, and a missing tank is not run} -setup {
    set folder [copies L1 {1 sized {}}]
} -body {
    set sized [range_study::assemble L1]
    set missing [range_study::assemble L2]
    list [dict get $sized complete] [dict get $sized summary verdict] \
        [dict get $missing complete] [dict get $missing summary verdict]
} -cleanup {
    file delete -force $folder
} -match glob -result {0 {failed: tank L1 was sized but has no */L1/figures.csv; its simulation pass did not finish} 0 {not run: no */L2/attempts.csv}}

test stored-3 {an attempt after a sized one is refused as a stored file} -setup {
    set folder [copies L1 {1 sized {} 2 refused {kiltank: specs/range_L1_2ma.tcl: no}}]
} -body {
    dict get [range_study::assemble L1] summary verdict
} -cleanup {
    file delete -force $folder
} -match glob -result {failed: */attempts.csv: an attempt after one that was not refused}

# ---------------------------------------------------------------- extracted corners
test extracted-1 {listed corners are extracted, and those where ah_bw strays from the model} -body {
    set stored [lmap {corner simulated} {tt 0.30 ss_hot 0.20 ss_cold 0.25 ff_cold 0.55 ff_hot 0.62} {
        dict create corner $corner ah_bw_sim $simulated
    }]
    set sizing {predicted_ah_bw_tt 0.3 predicted_ah_bw_ss_hot 0.2 predicted_ah_bw_ss_cold 0.1
        predicted_ah_bw_ff_cold 0.3 predicted_ah_bw_ff_hot 0.52}
    range_study::extraction_corners $stored $sizing
} -result {tt listed ss_hot listed ss_cold {ah_bw 0.25 on the schematic, 0.1 predicted} ff_cold listed}

test extracted-2 {a sizing without the model's ah_bw at a corner fails} -body {
    range_study::extraction_corners [list [dict create corner tt ah_bw_sim 0.3]] {}
} -returnCodes error -result {the sizing holds no number predicted_ah_bw_tt}

# ---------------------------------------------------------------- specifications
test spec-1 {the tank keys and the budget are replaced in place} -body {
    set reference [read_file [file join $root specs osc1.tcl]]
    set text [range_study::spec_text [range_study::tank L3] 2.0e-3]
    set changed {}
    foreach old [split $reference \n] new [split $text \n] {
        if {$old ne $new} { lappend changed [lrange $new 0 1] }
    }
    set changed
} -result {{f0 1e+09} {tank_lp 4.244e-09} {tank_cp 5.968e-12} {tank_rp 400} {idd_max 2.0e-3}}

test spec-2 {the reference tank changes only in its budget} -body {
    set reference [read_file [file join $root specs osc1.tcl]]
    set text [range_study::spec_text [range_study::tank REF] 2.0e-3]
    list [regsub -line {^(idd_max\s+)\S+} $reference {\12.0e-3} expected] [expr {$text eq $expected}]
} -result {1 1}

# ---------------------------------------------------------------- tank locks
test lock-1 {a tank held by one holder is refused to another until released} -setup {
    set range_study::scratch [scratch]
} -body {
    set first [range_study::hold B]
    set second [range_study::hold B]
    set other [range_study::hold L1]
    range_study::release $first
    set third [range_study::hold B]
    set results [list [expr {$first ne {}}] [expr {$second ne {}}] [expr {$other ne {}}] [expr {$third ne {}}]]
    range_study::release $other
    range_study::release $third
    set results
} -cleanup {
    file delete -force $range_study::scratch
} -result {1 0 1 1}

test lock-2 {a second study process refuses a tank that another holds} -setup {
    set range_study::scratch [scratch]
    set held [range_study::hold L3]
} -body {
    list [catch {exec tclsh [file join $root tools range_study.tcl] -scratch $range_study::scratch -extract L3 2>@1} output] \
        [string match "*L3: another process holds the tank*" $output]
} -cleanup {
    range_study::release $held
    file delete -force $range_study::scratch
} -result {1 1}

cleanupTests
