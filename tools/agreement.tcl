#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# agreement.tcl  predicted AH0, supply current and swing against ngspice
# ----------------------------------------------------------------------------
# usage: tclsh tools/agreement.tcl SIZING VALUES
# SIZING is build/NAME/sizing.tcl, VALUES the values.csv of a signoff run
# (report.json keeps only the worst corner of each row).

set limit 0.20
set corner tt
set pairs {
    predicted_ah0       loop_gain
    predicted_idd_op_ma supply_op
    predicted_swing_mv  swing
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

if {[llength $argv] != 2} { fail "usage: tclsh tools/agreement.tcl SIZING VALUES" }
lassign $argv sizing_path values_path

# predictions, read as data
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] kiltank]
package require kiltank
if {[catch {kiltank::sizing::read_sizing $sizing_path} sizing]} { fail $sizing }

# typical figures
set measured [dict create]
set number 0
foreach line [split [slurp $values_path] \n] {
    incr number
    if {$number == 1 || [string trim $line] eq {}} continue
    set fields [split $line ,]
    if {[llength $fields] < 3} { fail "$values_path line $number is garbled: $line" }
    lassign $fields row where value
    if {$where eq $corner} { dict set measured $row $value }
}

set failed 0
puts [format "%-14s %12s %12s %8s" figure predicted measured ratio]
foreach {key row} $pairs {
    if {![dict exists $sizing $key]} { fail "$sizing_path has no $key" }
    if {![dict exists $measured $row]} { fail "$values_path has no $row at $corner" }
    set predicted [dict get $sizing $key]
    set value [dict get $measured $row]
    foreach {name number} [list $key $predicted $row $value] {
        if {![string is double -strict $number] || $number <= 0} {
            fail "$name is not a positive number: $number"
        }
    }
    set ratio [expr {double($predicted)/$value}]
    set verdict [expr {abs($ratio - 1) <= $limit ? "" : "  beyond 20%"}]
    if {$verdict ne ""} { incr failed }
    puts [format "%-14s %12.4g %12.4g %8.3f%s" $row $predicted $value $ratio $verdict]
}
if {$failed} { fail "$failed of [expr {[llength $pairs]/2}] figures beyond 20%" }
puts "agreement: every figure within 20%"
