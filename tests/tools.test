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

cleanupTests
