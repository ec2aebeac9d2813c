#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# agreement.tcl  the sizing tool's predictions against ngspice
# ----------------------------------------------------------------------------
# usage: tclsh tools/agreement.tcl SIZING VALUES
# SIZING is build/NAME/sizing.tcl, VALUES the values.csv of a signoff run
# (report.json keeps only the worst corner of each row). Every corner that
# the run measured is reported, and AH0, supply current, swing, NF and
# phase noise at the typical corner must agree within 20%. Phase noise is
# compared as a density, so 20% is +0.79 or -0.97 dB. The bond-wire gain is
# reported only, because a core without a bond-wire crossing reads 0.

set limit   0.20
set gated   tt
set corners {tt ss_hot ss_cold ff_cold ff_hot}
set pairs {
    ah0       loop_gain      gated
    idd_op_ma supply_op      gated
    idd_ma    supply_current gated
    swing_mv  swing          gated
    nf        noise_factor   gated
    pn_dbchz  phase_noise    decibel
    ah_bw     bondwire_gain  reported
}

proc fail {message} {
    puts stderr "agreement: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} { fail "no file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc positive {name number} {
    if {![string is double -strict $number] || $number <= 0} {
        fail "$name is not a positive number: $number"
    }
}

if {[llength $argv] != 2} { fail "usage: tclsh tools/agreement.tcl SIZING VALUES" }
lassign $argv sizing_path values_path

# predictions, read as data
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] kiltank]
package require kiltank
if {[catch {kiltank::sizing::read_sizing $sizing_path} sizing]} { fail $sizing }

# measured figures by row and corner
set measured [dict create]
set number 0
foreach line [split [slurp $values_path] \n] {
    incr number
    if {$number == 1 || [string trim $line] eq {}} continue
    set fields [split $line ,]
    if {[llength $fields] < 3} { fail "$values_path line $number is garbled: $line" }
    lassign $fields row where value
    dict set measured "$row $where" $value
}

# every corner measured, the typical one gated
set failed 0
set compared 0
puts [format "%-16s %-8s %12s %12s %8s" figure corner predicted measured ratio]
foreach {figure row kind} $pairs {
    foreach corner $corners {
        set key predicted_${figure}_$corner
        if {![dict exists $sizing $key]} { fail "$sizing_path has no $key" }
        set predicted [dict get $sizing $key]
        if {$kind eq "reported"} {
            if {![string is double -strict $predicted] || $predicted < 0} {
                fail "$key is not a number of 0 or more: $predicted"
            }
        } elseif {$kind eq "gated"} {
            positive $key $predicted
        }
        if {![dict exists $measured "$row $corner"]} {
            if {$corner eq $gated && $kind ne "reported"} { fail "$values_path has no $row at $corner" }
            puts [format "%-16s %-8s %12.4g %12s" $row $corner $predicted "not run"]
            continue
        }
        set value [dict get $measured "$row $corner"]
        if {$kind eq "reported"} {
            if {![string is double -strict $value] || $value < 0} {
                fail "$row is not a number of 0 or more: $value"
            }
            set ratio -
            if {$value > 0} { set ratio [format %.3f [expr {double($predicted)/$value}]] }
            puts [format "%-16s %-8s %12.4g %12.4g %8s  reported" $row $corner $predicted $value $ratio]
            continue
        }
        if {$kind eq "decibel"} {
            foreach {name number} [list $key $predicted $row $value] {
                if {![string is double -strict $number]} { fail "$name is not a number: $number" }
            }
            set ratio [expr {10**(($predicted - $value)/10.0)}]
        } else {
            positive $row $value
            set ratio [expr {double($predicted)/$value}]
        }
        set verdict ""
        if {abs($ratio - 1) > $limit} {
            if {$corner eq $gated} {
                set verdict "  beyond 20%"
                incr failed
            } else {
                set verdict "  beyond 20%, reported"
            }
        }
        if {$corner eq $gated} { incr compared }
        puts [format "%-16s %-8s %12.4g %12.4g %8.3f%s" $row $corner $predicted $value $ratio $verdict]
    }
}
if {$failed} { fail "$failed of $compared figures at $gated beyond 20%" }
puts "agreement: every figure at $gated within 20%"
