# ----------------------------------------------------------------------------
# tools.test  own characterisation scripts on bad input
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set bias_op [file join $root tools bias_op.tcl]

test bias-1 {an unknown corner fails} -body {
    exec tclsh $bias_op nocorner
} -returnCodes error -match glob -result {*no corner nocorner*}

test bias-2 {a missing corner argument fails} -body {
    exec tclsh $bias_op
} -returnCodes error -match glob -result {*usage*}

test bias-3 {a missing deck fails} -body {
    exec tclsh $bias_op tt [file join $root benches no_such_deck.sp]
} -returnCodes error -match glob -result {*no file*no_such_deck.sp*}

# ---------------------------------------------------------------- rppd corners
source [file join $root tools rppd_corners.tcl]

# bars of 260 ohm/sq with 70 ohm um of heads: 2 x 0.55 um and 10 x 3.74 um
test rppd-1 {sheet and heads come apart from two bars} -body {
    lassign [rppd_corners::split_bars 106.5 104.24] sheet head
    list [format %.2f $sheet] [format %.2f $head]
} -result {260.00 70.00}

test rppd-2 {heads that fall while the body rises are read as such} -body {
    lassign [rppd_corners::split_bars [expr {(290*0.55 + 63)/2}] [expr {(290*3.74 + 63)/10}]] sheet head
    list [format %.2f $sheet] [format %.2f $head]
} -result {290.00 63.00}

test rppd-3 {the deck takes the resistor corner and temperature} -body {
    set deck [rppd_corners::deck /kit wcs 125]
    list [regexp -line {^\.lib /kit/models/cornerRES\.lib res_wcs$} $deck] [regexp -line {^\.temp 125$} $deck]
} -result {1 1}

test rppd-4 {too many arguments fail} -body {
    exec tclsh [file join $root tools rppd_corners.tcl] a b c
} -returnCodes error -match glob -result {*usage*}

cleanupTests
