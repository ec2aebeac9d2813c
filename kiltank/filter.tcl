# ----------------------------------------------------------------------------
# filter.tcl  RC ladder of the gate filter, half circuit
# ----------------------------------------------------------------------------
# A filter is a list of sections {R C} from the pin: R in series, then the
# whole capacitance of its node to ground in the differential half circuit
# (twice a bridging capacitor, plus the loads on the node). The last node
# carries the pair gates. Complex numbers are {re im}.
namespace eval kiltank::filter {}

# ---------------------------------------------------------------- complex numbers
proc kiltank::filter::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc kiltank::filter::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc kiltank::filter::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc kiltank::filter::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set m [expr {double($br*$br + $bi*$bi)}]
    list [expr {($ar*$br + $ai*$bi)/$m}] [expr {($ai*$br - $ar*$bi)/$m}]
}

proc kiltank::filter::abs2 {a} {
    expr {[lindex $a 0]**2 + [lindex $a 1]**2}
}

# ---------------------------------------------------------------- checks
proc kiltank::filter::check {sections} {
    if {[llength $sections] < 1} {
        error "a gate filter needs at least one section"
    }
    foreach section $sections {
        if {[llength $section] != 2} {
            error "a filter section is {R C}, not {$section}"
        }
        lassign $section r c
        if {![string is double -strict $r] || ![string is double -strict $c] || !($r > 0) || !($c > 0)} {
            error "a filter section needs a positive R and C, not {$section}"
        }
    }
}

# ---------------------------------------------------------------- response
# Transfer from the pin to every node and the filter's input admittance,
# with no current leaving the last node but through its capacitance. The
# ladder is walked from the gates back to the pin with the last node at 1.
proc kiltank::filter::response {sections omega} {
    check $sections
    set voltage {1.0 0.0}
    set current {0.0 0.0}
    set voltages {}
    for {set index [expr {[llength $sections] - 1}]} {$index >= 0} {incr index -1} {
        lassign [lindex $sections $index] r c
        set current [add $current [mul [list 0.0 [expr {$omega*$c}]] $voltage]]
        set voltages [linsert $voltages 0 $voltage]
        set voltage [add $voltage [mul [list $r 0.0] $current]]
    }
    set nodes {}
    foreach node $voltages {
        lappend nodes [div $node $voltage]
    }
    return [dict create h [lindex $nodes end] nodes $nodes y_in [div $current $voltage]]
}

# Real poles of the ladder in Hz, lowest first: the roots of its
# denominator, found as the eigenvalues of the tridiagonal node matrix.
proc kiltank::filter::poles {sections} {
    check $sections
    set count [llength $sections]
    if {$count == 1} {
        lassign [lindex $sections 0] r c
        return [list [expr {1.0/(2*acos(-1)*$r*$c)}]]
    }
    if {$count != 2} {
        error "poles are given for one or two sections, not $count"
    }
    lassign [lindex $sections 0] r1 c1
    lassign [lindex $sections 1] r2 c2
    set b [expr {$r1*$c1 + $r1*$c2 + $r2*$c2}]
    set a [expr {$r1*$r2*$c1*$c2}]
    set root [expr {sqrt($b*$b - 4*$a)}]
    set two_pi [expr {2*acos(-1)}]
    return [list [expr {($b - $root)/(2*$a)/$two_pi}] [expr {($b + $root)/(2*$a)/$two_pi}]]
}

# ---------------------------------------------------------------- nodal solution
# Solves A x = b for a small complex system by Gaussian elimination with
# partial pivoting. A is a list of rows, each a list of complex entries.
proc kiltank::filter::solve {matrix rhs} {
    set size [llength $rhs]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {[abs2 [lindex $matrix $row $column]] > [abs2 [lindex $matrix $pivot $column]]} {
                set pivot $row
            }
        }
        if {[abs2 [lindex $matrix $pivot $column]] == 0} {
            error "the node matrix is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $rhs $pivot]
            lset rhs $pivot [lindex $rhs $column]
            lset rhs $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [div [lindex $matrix $row $column] [lindex $matrix $column $column]]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [sub [lindex $matrix $row $k] [mul $factor [lindex $matrix $column $k]]]
            }
            lset rhs $row [sub [lindex $rhs $row] [mul $factor [lindex $rhs $column]]]
        }
    }
    set result [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [sub $sum [mul [lindex $matrix $row $k] [lindex $result $k]]]
        }
        lset result $row [div $sum [lindex $matrix $row $row]]
    }
    return $result
}

# Node matrix of the filter with the pin at AC ground, and a coupling
# capacitor from the last node to one more node (the NMOS gate) with its
# own capacitance to ground. The capacitance of each filter node is its
# section's C less the coupling's series share, which the section holds.
proc kiltank::filter::nodal {sections omega coupling gate_c} {
    check $sections
    set count [llength $sections]
    set size [expr {$count + 1}]
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
    set series [expr {$coupling*$gate_c/($coupling + $gate_c)}]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $sections $index] r c
        if {$index == $count - 1} {
            set c [expr {$c - $series}]
        }
        set g [list [expr {1.0/$r}] 0.0]
        lset matrix $index $index [add [lindex $matrix $index $index] \
            [add $g [list 0.0 [expr {$omega*$c}]]]]
        if {$index > 0} {
            set previous [expr {$index - 1}]
            lset matrix $previous $previous [add [lindex $matrix $previous $previous] $g]
            lset matrix $previous $index [sub [lindex $matrix $previous $index] $g]
            lset matrix $index $previous [sub [lindex $matrix $index $previous] $g]
        }
    }
    set last [expr {$count - 1}]
    set y_cc [list 0.0 [expr {$omega*$coupling}]]
    lset matrix $last $last [add [lindex $matrix $last $last] $y_cc]
    lset matrix $last $count [sub [lindex $matrix $last $count] $y_cc]
    lset matrix $count $last [sub [lindex $matrix $count $last] $y_cc]
    lset matrix $count $count [add $y_cc [list 0.0 [expr {$omega*$gate_c}]]]
    return $matrix
}
