# ----------------------------------------------------------------------------
# filter.test  RC ladder of the gate filter against closed forms
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root kiltank]
package require kiltank

proc close_to {a b {tolerance 1e-9}} {
    foreach x $a y $b {
        if {abs($x - $y) > $tolerance*max(abs($y), 1e-30)} { return 0 }
    }
    return 1
}

set omega [expr {2*acos(-1)*1e9}]

# ---------------------------------------------------------------- response
test response-1 {one section is 1/(1 + j w R C) with input admittance j w C H} -body {
    set r 90.0
    set c 6.8e-13
    set x [expr {$omega*$r*$c}]
    set response [kiltank::filter::response [list [list $r $c]] $omega]
    set h [list [expr {1/(1 + $x*$x)}] [expr {-$x/(1 + $x*$x)}]]
    set y [list [expr {$x*$x/(1 + $x*$x)/$r}] [expr {$omega*$c/(1 + $x*$x)}]]
    list [close_to [dict get $response h] $h] [close_to [dict get $response y_in] $y]
} -result {1 1}

# H = 1/(1 + s (R1 C1 + R1 C2 + R2 C2) + s^2 R1 R2 C1 C2) and
# Y_in = s (C1 + C2 + s R2 C1 C2) H
test response-2 {two sections follow the ladder's closed form} -body {
    lassign {40.0 1.5e-13 45.0 6.8e-13} r1 c1 r2 c2
    set b [expr {$omega*($r1*$c1 + $r1*$c2 + $r2*$c2)}]
    set a [expr {$omega*$omega*$r1*$r2*$c1*$c2}]
    set h [kiltank::filter::div {1 0} [list [expr {1 - $a}] $b]]
    set y [kiltank::filter::mul [list [expr {-$omega*$omega*$r2*$c1*$c2}] [expr {$omega*($c1 + $c2)}]] $h]
    set response [kiltank::filter::response [list [list $r1 $c1] [list $r2 $c2]] $omega]
    list [close_to [dict get $response h] $h] [close_to [dict get $response y_in] $y]
} -result {1 1}

test response-3 {a second section of vanishing R and C leaves one section as it was} -body {
    set one [kiltank::filter::response {{90.0 6.8e-13}} $omega]
    set two [kiltank::filter::response {{90.0 6.8e-13} {1e-9 1e-24}} $omega]
    list [close_to [dict get $two h] [dict get $one h] 1e-6] [close_to [dict get $two y_in] [dict get $one y_in] 1e-6]
} -result {1 1}

test response-4 {the first node of a ladder lies between the pin and the gates} -body {
    set response [kiltank::filter::response {{40.0 1.5e-13} {45.0 6.8e-13}} $omega]
    lassign [dict get $response nodes] first last
    list [expr {[kiltank::filter::abs2 $first] < 1}] [expr {[kiltank::filter::abs2 $last] < [kiltank::filter::abs2 $first]}]
} -result {1 1}

# ---------------------------------------------------------------- poles
test poles-1 {one section has its pole at 1/(2 pi R C)} -body {
    format %.6g [lindex [kiltank::filter::poles {{100.0 1e-12}}] 0]
} -result 1.59155e+09

test poles-2 {two poles multiply to 1/(4 pi^2 R1 R2 C1 C2) and add to the first-order sum} -body {
    lassign {40.0 1.5e-13 45.0 6.8e-13} r1 c1 r2 c2
    lassign [kiltank::filter::poles [list [list $r1 $c1] [list $r2 $c2]]] low high
    set two_pi [expr {2*acos(-1)}]
    list [close_to [expr {$low*$high}] [expr {1/($two_pi**2*$r1*$r2*$c1*$c2)}] 1e-9] \
        [close_to [expr {$low + $high}] [expr {($r1*$c1 + $r1*$c2 + $r2*$c2)/($two_pi*$r1*$r2*$c1*$c2)}] 1e-9] \
        [expr {$low < $high}]
} -result {1 1 1}

test poles-3 {three sections are refused} -body {
    kiltank::filter::poles {{1 1e-12} {1 1e-12} {1 1e-12}}
} -returnCodes error -result {poles are given for one or two sections, not 3}

# ---------------------------------------------------------------- nodal solution
test solve-1 {a complex pair of equations solves to its known answer} -body {
    set x {1.0 0.5}
    set y {-0.25 2.0}
    set matrix [list [list {1.0 1.0} {2.0 0.0}] [list {1.0 0.0} {0.0 -1.0}]]
    set rhs [list [kiltank::filter::add [kiltank::filter::mul {1.0 1.0} $x] [kiltank::filter::mul {2.0 0.0} $y]] \
        [kiltank::filter::add $x [kiltank::filter::mul {0.0 -1.0} $y]]]
    set result [kiltank::filter::solve $matrix $rhs]
    list [close_to [lindex $result 0] $x 1e-12] [close_to [lindex $result 1] $y 1e-12]
} -result {1 1}

test solve-2 {a singular node matrix fails} -body {
    kiltank::filter::solve [list [list {1 0} {1 0}] [list {2 0} {2 0}]] [list {1 0} {1 0}]
} -returnCodes error -result {the node matrix is singular}

# The node matrix, driven at the pin, gives the ladder's transfer again.
test nodal-1 {the node matrix reproduces the transfer to the gates with the coupling's share} -body {
    lassign {40.0 1.5e-13 45.0 6.8e-13 4e-13 1e-13} r1 c1 r2 c2 cc cg
    set matrix [kiltank::filter::nodal [list [list $r1 $c1] [list $r2 $c2]] $omega $cc $cg]
    set voltages [kiltank::filter::solve $matrix [list [list [expr {1/$r1}] 0] {0 0} {0 0}]]
    set h [dict get [kiltank::filter::response [list [list $r1 $c1] [list $r2 $c2]] $omega] h]
    set divider [expr {$cc/($cc + $cg)}]
    list [close_to [lindex $voltages 1] $h 1e-9] [close_to [lindex $voltages 2] [kiltank::filter::mul [list $divider 0] $h] 1e-9]
} -result {1 1}

# ---------------------------------------------------------------- checks
test check-1 {an empty, short or negative section fails} -body {
    set messages {}
    foreach sections {{} {{100}} {{-1 1e-12}} {{100 x}}} {
        catch {kiltank::filter::response $sections $omega} message
        lappend messages $message
    }
    set messages
} -result {{a gate filter needs at least one section} {a filter section is {R C}, not {100}} {a filter section needs a positive R and C, not {-1 1e-12}} {a filter section needs a positive R and C, not {100 x}}}

cleanupTests
