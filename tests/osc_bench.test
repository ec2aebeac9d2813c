# ----------------------------------------------------------------------------
# osc_bench.test  ramp measurements of the osc bench on a stand-in core
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# The stand-in core holds its pins and inner nets with sources to VSS, at
# the levels of the dict levels (net name to a source value, or {} for a net
# left out), and loads
# IBIAS with 40 kohm. The kit's pad and ESD devices are replaced by a plain
# capacitor and open circuits.
proc standin {levels} {
    set held [dict merge {
        tp 0.05 tn 0.05 ga 0.3 gb 0.2 nga 0 ngb 0 sa 0.1 sb 0.1 vm 0.4 dm 0.6
    } $levels]
    set lines [list ".subckt lcosc TP TN IBIAS VDD VSS" "rib IBIAS VSS 40k"]
    dict for {net value} $held {
        if {$value ne {}} {
            lappend lines "v$net $net VSS $value"
        }
    }
    lappend lines ".ends lcosc" \
        ".subckt cap_cmim a b w=1 l=1" "c1 a b 96f" ".ends" \
        ".subckt diodevdd_2kv k a sub" "r1 k a 1e12" ".ends" \
        ".subckt diodevss_2kv k a sub" "r1 a sub 1e12" ".ends"
    return [join $lines \n]
}

# runs benches/osc.sp on the stand-in and returns the figures that it
# printed, with the pair of the largest device voltage under the name pair
proc ramp {levels} {
    global root cases
    set folder [scratch]
    set run [file join $folder run]
    file mkdir $run [file join $folder build lcosc]
    file copy [file join $cases osc_post tank.sp] [file join $folder build lcosc tank.sp]
    set bench [split [read_file [file join $root benches osc.sp]] \n]
    set body [lsearch -all -inline -not -exact [lrange $bench 1 end] ".include fixture.sp"]
    copy_includes $run
    lassign [spice $run [join [concat [list [lindex $bench 0] [standin $levels] \
        [read_file [file join $root benches fixture.sp]]] $body] \n]] status output
    file delete -force $folder
    if {$status} {
        error "ngspice failed: [lsearch -inline -nocase -regexp [split $output \n] {error}]"
    }
    set figures [printed $output]
    if {[regexp -line {^\s*largest device voltage across (\S+)\s*$} $output -> pair]} {
        dict set figures pair $pair
    }
    foreach name {ibias_peak_v nga_peak_v ngb_peak_v ibias_above_v device_ramp_v device_run_v pair} {
        if {![dict exists $figures $name]} {
            error "the osc bench printed no $name"
        }
    }
    return $figures
}

proc pick {figures args} {
    set result {}
    foreach name $args {
        set value [dict get $figures $name]
        if {[string is double -strict $value]} {
            set value [format %.3f $value]
        }
        lappend result $value
    }
    return $result
}

# a pulse of 10 ns at time to level, from and back to zero
proc spike {time level} {
    return "pwl(0 0 [expr {$time - 5e-9}] 0 $time $level [expr {$time + 5e-9}] 0)"
}

# ---------------------------------------------------------------- gate peaks
test ramp-1 {the higher nmos gate peak names its pair, nga higher} -body {
    set figures [ramp [dict create nga [spike 100e-9 1.5] ngb [spike 120e-9 1.45]]]
    pick $figures nga_peak_v ngb_peak_v device_ramp_v pair
} -result {1.500 1.450 1.500 v(xdut.nga)-v(vss)}

test ramp-2 {the higher nmos gate peak names its pair, ngb higher} -body {
    set figures [ramp [dict create nga [spike 100e-9 1.45] ngb [spike 120e-9 1.5]]]
    pick $figures nga_peak_v ngb_peak_v device_ramp_v pair
} -result {1.450 1.500 1.500 v(xdut.ngb)-v(vss)}

test ramp-3 {a peak just inside 200 ns counts in the ramp, one just after only in the run} -body {
    set inside [ramp [dict create ga [spike 195e-9 1.6]]]
    set after [ramp [dict create ga [spike 210e-9 1.6]]]
    list [pick $inside device_ramp_v device_run_v pair] [pick $after device_run_v pair] \
        [expr {[dict get $after device_ramp_v] < 1.3}]
} -result {{1.600 1.600 v(xdut.ga)-v(xdut.nga)} {1.600 v(xdut.ga)-v(xdut.nga)} 1}

# ---------------------------------------------------------------- reference
test ramp-4 {IBIAS settles near 0.8 V and never rises above the board supply} -body {
    set figures [ramp {}]
    list [pick $figures ibias_peak_v] [expr {[dict get $figures ibias_above_v] <= 0}]
} -result {0.800 1}

test ramp-5 {a core without the labelled gate net NGA fails the bench} -body {
    ramp [dict create nga {}]
} -returnCodes error -result {the osc bench printed no nga_peak_v}

cleanupTests
