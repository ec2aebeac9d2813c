# ----------------------------------------------------------------------------
# tools.test  own characterisation scripts on bad input
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# A copy of the tool and the locked limits in a scratch checkout, so that a
# run that makes its folder makes it there.
proc checkout {} {
    global root
    set folder [scratch]
    foreach path {tools/bias_op.tcl signoff/lcosc.limits.toml} {
        file mkdir [file join $folder [file dirname $path]]
        file copy [file join $root $path] [file join $folder $path]
    }
    return $folder
}

# exit status and output of the copied tool, and whether it left a build folder
proc bias_op {folder args} {
    set status [catch {exec tclsh [file join $folder tools bias_op.tcl] {*}$args 2>@1} output]
    return [list $status $output [file exists [file join $folder build]]]
}

test bias-1 {an unknown corner fails and leaves nothing} -setup {
    set folder [checkout]
} -body {
    bias_op $folder nocorner
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {*no corner nocorner*} 0}

test bias-2 {a missing corner argument fails and leaves nothing} -setup {
    set folder [checkout]
} -body {
    bias_op $folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {*usage*} 0}

test bias-3 {a missing deck fails and leaves nothing} -setup {
    set folder [checkout]
} -body {
    bias_op $folder tt [file join $folder benches no_such_deck.sp]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {*no file*no_such_deck.sp*} 0}

# ---------------------------------------------------------------- rppd corners
source [file join $root tools rppd_corners.tcl]

# bars of 260 ohm/sq with 70 ohm um of heads: 2 x 0.55 um and 10 x 3.74 um
# three bars of a known sheet, head and width gain
proc bars {sheet head dw} {
    list [expr {($sheet*0.55 + $head)/(2 + $dw)}] [expr {($sheet*3.74 + $head)/(10 + $dw)}] \
        [expr {($sheet*32.25 + $head)/(0.5 + $dw)}]
}

test rppd-1 {sheet, heads and width gain come apart from three bars} -body {
    lassign [rppd_corners::split_bars {*}[bars 260 70 0.0117]] sheet head dw
    list [format %.2f $sheet] [format %.2f $head] [format %.4f $dw]
} -result {260.00 70.00 0.0117}

test rppd-2 {heads that fall while the body rises are read as such} -body {
    lassign [rppd_corners::split_bars {*}[bars 290 63 0.0117]] sheet head dw
    list [format %.2f $sheet] [format %.2f $head] [format %.4f $dw]
} -result {290.00 63.00 0.0117}

test rppd-2b {bars without a width gain read 0, and a narrower one reads negative} -body {
    set plain [lindex [rppd_corners::split_bars {*}[bars 260 70 0]] 2]
    set narrower [lindex [rppd_corners::split_bars {*}[bars 260 70 -0.01]] 2]
    list [format %.4f $plain] [format %.4f $narrower]
} -result {0.0000 -0.0100}

test rppd-3 {the deck takes the resistor corner and temperature} -body {
    set deck [rppd_corners::deck /kit wcs 125]
    list [regexp -line {^\.lib /kit/models/cornerRES\.lib res_wcs$} $deck] [regexp -line {^\.temp 125$} $deck]
} -result {1 1}

test rppd-4 {too many arguments fail} -body {
    exec tclsh [file join $root tools rppd_corners.tcl] a b c
} -returnCodes error -match glob -result {*usage*}

# ---------------------------------------------------------------- tank range
set tank_range [file join $root tools tank_range.tcl]

test range-1 {the reference tank is sized and a 400 ohm one refused, in the order given} -body {
    set rows [lrange [split [exec tclsh $tank_range -f0 1.0 -rp {800 400} -lp 5] \n] 2 end]
    list [llength $rows] [string match {| 1.0 | 800 | 5 | sized: AH0 1.94 to 2.72, 0.55 mA |} [lindex $rows 0]] \
        [string match {| 1.0 | 400 | 5 | refused: key ah0_target 2.3 is unreachable:*} [lindex $rows 1]]
} -result {2 1 1}

test range-2 {an unknown option, a bad value and a missing specification fail} -body {
    set results {}
    foreach arguments [list {-q 1} {-rp 0} {-f0 abc} [list [file join $cases none.tcl] -f0 1] \
            {-f0 1 -limits} [list [file join $cases none.tcl] -limits]] {
        lappend results [catch {exec tclsh $tank_range {*}$arguments} message]
    }
    set results
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------- range study
set range_study [file join $root tools range_study.tcl]

test study-1 {an unknown tank, an unknown option and -predict with a tank fail before any run} -body {
    set results {}
    foreach arguments {{-tank Z9} {-fast} {-predict -tank A} {-tank}} {
        lappend results [catch {exec tclsh $range_study {*}$arguments} message] \
            [regexp {^range_study: (unknown tank Z9|usage: )} $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test study-2 {-extract takes a known tank and goes with neither -tank nor -predict} -body {
    set results {}
    foreach arguments {{-extract Z9} {-extract} {-extract A -tank B} {-predict -extract A}} {
        lappend results [catch {exec tclsh $range_study {*}$arguments} message] \
            [regexp {^range_study: (unknown tank Z9|usage: )} $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

cleanupTests
