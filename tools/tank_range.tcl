#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# tank_range.tcl  which tanks the sizing tool sizes
# ----------------------------------------------------------------------------
# usage: tclsh tools/tank_range.tcl ?SPEC? ?-f0 GHZ_LIST? ?-rp OHM_LIST? ?-lp NH_LIST?
#        tclsh tools/tank_range.tcl ?SPEC? -limits
# Each tank replaces f0 and the tank of SPEC (specs/osc1.tcl), with tank_cp
# resonating tank_lp at f0. Nothing is written; a markdown table goes to
# stdout. With -limits, the AH0 targets and the smallest idd_max that SPEC's
# own tank accepts are found by bisection to 0.001 and 1 uA.

namespace eval tank_range {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable grid {
        -f0 {0.5 0.75 1.0 1.25 1.5 2.0}
        -rp {400 800 1500}
        -lp {2 5 10}
    }
}

proc tank_range::fail {message} {
    puts stderr "tank_range: $message"
    exit 1
}

# the outcome of one tank: sized with its AH0 spread, or the tool's reason
proc tank_range::outcome {spec f0 rp lp} {
    set cp [format %.5g [expr {1.0/((2*acos(-1)*$f0)**2*$lp)}]]
    set spec [dict replace $spec f0 $f0 tank_rp $rp tank_lp $lp tank_cp $cp]
    if {[catch {
        kiltank::spec::check $spec
        set sizing [kiltank::sizing::derive $spec]
        kiltank::spec::check_sizes $sizing [dict keys $spec]
    } message]} {
        return [list refused $message]
    }
    lassign [kiltank::sizing::ah0_spread $sizing] low - high
    set tail [dict get [kiltank::sizing::predict $sizing tt 27] itail]
    return [list sized [format "AH0 %.2f to %.2f, %.2f mA" $low $high [expr {1e3*$tail}]]]
}

# whether the tool sizes a specification
proc tank_range::sized {spec} {
    return [expr {![catch {
        kiltank::sizing::derive $spec
    }]}]
}

# Edge of the accepted values of one key between an accepted and a refused
# value, to a resolution.
proc tank_range::edge {spec key inside outside resolution} {
    while {abs($outside - $inside) > $resolution} {
        set middle [expr {($inside + $outside)/2.0}]
        if {[sized [dict replace $spec $key $middle]]} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return $inside
}

proc tank_range::limits {spec} {
    if {[catch {kiltank::spec::check $spec} message] || ![sized $spec]} {
        fail "the specification itself is not sized"
    }
    set target [dict get $spec ah0_target]
    set low  [edge $spec ah0_target $target 1.8 0.001]
    set high [edge $spec ah0_target $target 3.0 0.001]
    set budget [edge $spec idd_max [dict get $spec idd_max] 0.2e-3 1e-6]
    puts [format "ah0_target accepted from %.3f to %.3f" $low $high]
    puts [format "idd_max accepted down to %.4f mA" [expr {1e3*$budget}]]
}

proc tank_range::main {arguments} {
    variable root
    variable grid
    set spec_path [file join $root specs osc1.tcl]
    if {[lindex $arguments end] eq "-limits"} {
        set arguments [lrange $arguments 0 end-1]
        if {[llength $arguments] > 1 || [string match -* [lindex $arguments 0]]} {
            fail "-limits takes no other option"
        }
        if {[llength $arguments]} {
            set spec_path [lindex $arguments 0]
        }
        lappend ::auto_path [file join $root kiltank]
        package require kiltank
        if {[catch {kiltank::spec::read $spec_path} spec]} {
            fail $spec
        }
        limits $spec
        return
    }
    if {[llength $arguments] % 2} {
        set arguments [lassign $arguments spec_path]
    }
    foreach {option values} $arguments {
        if {![dict exists $grid $option]} {
            fail "unknown option $option (-f0, -rp or -lp)"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                fail "$option takes positive numbers, not $value"
            }
        }
        dict set grid $option $values
    }

    lappend ::auto_path [file join $root kiltank]
    package require kiltank
    if {[catch {kiltank::spec::read $spec_path} spec]} {
        fail $spec
    }

    puts "| f0 (GHz) | R_p (ohm) | L_p (nH) | outcome |"
    puts "|----------|-----------|----------|---------|"
    foreach f0 [dict get $grid -f0] {
        foreach rp [dict get $grid -rp] {
            foreach lp [dict get $grid -lp] {
                lassign [outcome $spec [expr {$f0*1e9}] $rp [expr {$lp*1e-9}]] verdict words
                puts "| $f0 | $rp | $lp | $verdict: $words |"
            }
        }
    }
}

tank_range::main $argv
