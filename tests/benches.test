# ----------------------------------------------------------------------------
# benches.test  loop bench on cores sized for other tanks
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root kiltank]
package require kiltank

set specs [file join $cases benches]

# the osc bench and its post script on the schematic in folder/build at tt
proc run_osc {folder} {
    global root
    run_bench $folder osc
    set post [file join $root benches osc_post.tcl]
    set tank [file join $folder build lcosc tank.sp]
    if {[catch {exec tclsh $post -dir [file join $folder run] -tank $tank -temp 27 2>@1} output]} {
        error "osc_post failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+= (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# sizing and loop figures of a specification, one run each
namespace eval benches {
    variable cores [dict create]
}

proc core {name} {
    global specs
    if {![dict exists $benches::cores $name]} {
        set folder [scratch]
        set status [catch {
            set sizing [size_core [file join $specs $name.tcl] $folder]
            set figures [run_bench $folder]
        } message]
        file delete -force $folder
        if {$status} {
            error $message
        }
        dict set benches::cores $name [list $sizing $figures]
    }
    return [dict get $benches::cores $name]
}

# measured against predicted figure, within 10 %
proc agrees {name figure prediction} {
    lassign [core $name] sizing figures
    foreach {dictionary key} [list $figures $figure $sizing $prediction] {
        if {![dict exists $dictionary $key]} {
            return "no $key"
        }
    }
    set measured [dict get $figures $figure]
    set predicted [dict get $sizing $prediction]
    expr {abs($measured - $predicted) <= 0.1 * abs($predicted)}
}

# ---------------------------------------------------------------- 500 MHz tank
test tank500-1 {the loop bench agrees with the sizing at 500 MHz} -body {
    list [agrees osc500 f0_ghz predicted_f0_ghz] [agrees osc500 ah0 predicted_ah0_tt]
} -result {1 1}

test tank500-2 {the wanted crossing lies near 500 MHz} -body {
    set f0 [dict get [lindex [core osc500] 1] f0_ghz]
    expr {$f0 >= 0.45 && $f0 <= 0.55}
} -result 1

test tank500-3 {the osc bench runs the 500 MHz core near its loop crossing} -setup {
    set folder [scratch]
} -body {
    size_core [file join $specs osc500.tcl] $folder
    set osc [run_osc $folder]
    set loop [dict get [lindex [core osc500] 1] f0_ghz]
    list [expr {abs([dict get $osc f0_ghz] / $loop - 1) < 0.05}] \
        [expr {[dict get $osc swing_mv] > 100}] [expr {[dict get $osc spur_pin_dbc] < -40}]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

# ---------------------------------------------------------------- 750 MHz tank
test tank750-1 {the loop bench agrees with the sizing at 750 MHz} -body {
    list [agrees osc750 f0_ghz predicted_f0_ghz] [agrees osc750 ah0 predicted_ah0_tt]
} -result {1 1}

# ---------------------------------------------------------------- seed
# The growth bench takes its early peak back to 40 ns at the growth rate. The
# seed's kT/C charge on the total tank capacitance is recomputed here from
# the printed capacitance.
test seed-1 {the growth envelope of osc1 taken back to 40 ns gives the seed within 20%} -setup {
    set folder [scratch]
} -body {
    size_core [file join $root specs osc1.tcl] $folder
    set growth [run_bench $folder growth]
    dict with growth {}
    set expected [expr {1e6 * sqrt(1.380649e-23 * 300 * 5e-12) / ($c_total_pf * 1e-12)}]
    list [expr {abs($kt_c_uv / $expected - 1) < 1e-3}] [expr {abs($seed_uv / $expected - 1) < 0.2}] \
        [expr {$c_total_pf > 5.0 && $c_total_pf < 7.0}]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

# ---------------------------------------------------------------- bad input
test bad-1 {a build without tank.sp fails the run} -body {
    set folder [scratch]
    set status [catch {
        size_core [file join $specs osc500.tcl] $folder
        file delete [file join $folder build lcosc tank.sp]
        run_bench $folder
    } message]
    file delete -force $folder
    list $status $message
} -match glob -result {1 {ngspice failed: *tank.sp*}}

cleanupTests
