# ----------------------------------------------------------------------------
# derivation.test  resonator package against the sympy derivation
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root kiltank]
package require kiltank
namespace import -force kiltank::resonator::*

# "name = number" lines of a derivation run; the symbolic lines above them
# hold spaces and are skipped
proc figures {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "figure $name is not a number: $value"
        }
        dict set found $name $value
    }
    return $found
}

# the same figures from the Tcl package
proc package_figures {} {
    set nu1 [detuning_offset 100e3 1e9]
    lassign [series_to_parallel 1.25 5e-9 25.3] rp lp
    return [dict create \
        power_osc1_w         [minimum_power -100 $nu1 25 1 1 300] \
        power_osc2_w         [minimum_power -101 [detuning_offset 25e3 900e6] 5 1 1 300] \
        tank_f0_hz           [f0 5e-9 5e-12] \
        tank_q               [q_parallel 5e-9 5e-12 800] \
        detuning_exact       [detuning 1.0001e9 1e9] \
        detuning_linear      $nu1 \
        parallel_rp_ohm      $rp \
        parallel_lp_h        $lp \
        leeson_dbchz         [leeson 40e-6 $nu1 25 1 2.2 300] \
        bipolar_rn_ohm       [negative_resistance_bipolar 198 300e-6 300] \
        complementary_rn_ohm [negative_resistance_complementary 135 4.9e-3 4.96e-3] \
        colpitts_h0_ohm      [colpitts_h0 800 10e-12 10e-12] \
        colpitts_f0_hz       [colpitts_f0 5e-9 10e-12 10e-12] \
        colpitts_q           [colpitts_q 5e-9 10e-12 10e-12 800]]
}

# names of the figures that differ by more than 1e-9, or are missing
proc compare {derived expected} {
    set differing {}
    dict for {name value} $expected {
        if {![dict exists $derived $name]} {
            lappend differing "$name missing"
            continue
        }
        set other [dict get $derived $name]
        if {abs($other - $value) > 1e-9*abs($value)} {
            lappend differing "$name $other $value"
        }
    }
    return $differing
}

set derive [file join $root tools derive.py]
set python python3

# ---------------------------------------------------------------- comparison
test derivation-1 {every package figure equals the derivation to 1e-9} -body {
    set derived [figures [exec $python $derive]]
    compare $derived [package_figures]
} -result {}

test derivation-2 {the derivation prints all fourteen figures} -body {
    dict size [figures [exec $python $derive]]
} -result 14

# ---------------------------------------------------------------- comparison on bad input
test compare-1 {a figure 2e-9 off is found} -body {
    set expected [package_figures]
    set derived [dict replace $expected tank_q [expr {[dict get $expected tank_q]*(1 + 2e-9)}]]
    llength [compare $derived $expected]
} -result 1

test compare-2 {a figure 2e-9 off the other way is found} -body {
    set expected [package_figures]
    set derived [dict replace $expected tank_q [expr {[dict get $expected tank_q]*(1 - 2e-9)}]]
    llength [compare $derived $expected]
} -result 1

test compare-3 {a missing figure is found} -body {
    set expected [package_figures]
    compare [dict remove $expected colpitts_q] $expected
} -result {{colpitts_q missing}}

test compare-4 {a garbled figure fails} -body {
    figures "tank_q = 25.3x"
} -returnCodes error -result {figure tank_q is not a number: 25.3x}

cleanupTests
