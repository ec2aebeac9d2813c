# ----------------------------------------------------------------------------
# all.tcl  runs every tcltest file of the project
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

namespace eval all {
    variable workers 2
    variable script  [file normalize [info script]]
}

# ---------------------------------------------------------------- one process
proc all::run_here {arguments} {
    variable script
    configure -testdir [file dirname $script] -singleproc 1 -notfile {} {*}$arguments

    # the last call of the hook carries the totals of every file
    set ::passed 0
    set ::failed 0
    set ::listed_missed 0
    proc ::tcltest::cleanupTestsHook {} {
        set ::passed $tcltest::numTests(Passed)
        set ::failed $tcltest::numTests(Failed)
    }
    uplevel #0 runAllTests
    puts "$::passed passed, $::failed failed, $::listed_missed listed misses (tests/misses)"
    exit [expr {$::failed > 0}]
}

# ---------------------------------------------------------------- file runs
# A file's run counts only with its totals line and without a file error,
# so a crash, an error while sourcing or a killed tclsh fails.
proc all::file_totals {name output status} {
    set broken {}
    if {[regexp -line {^Test file error: (.*)$} $output -> message]} {
        set broken "error while sourcing: $message"
    } elseif {![regexp {^(\d+) passed, (\d+) failed, (\d+) listed misses} \
            [lindex [split [string trimright $output] \n] end] -> passed failed missed]} {
        set broken "ended without its totals"
    } elseif {$status != 0 && $failed == 0} {
        set broken "exited with status $status and no failed case"
    }
    if {$broken ne {}} {
        return [list 0 1 0 "$name: $broken"]
    }
    return [list $passed $failed $missed {}]
}

proc all::start_next {} {
    variable script
    variable folder
    variable queue
    variable output
    variable running
    if {$queue eq {}} return
    set name [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set channel [open |[list [info nameofexecutable] $script \
        -testdir $folder -file $name 2>@1] r]
    fconfigure $channel -blocking 0
    set output($channel) {}
    fileevent $channel readable [list all::collect $channel $name]
    incr running
}

proc all::collect {channel name} {
    variable output
    variable totals
    variable broken
    variable running
    variable done
    append output($channel) [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    set text $output($channel)
    unset output($channel)
    puts -nonewline $text
    lassign [file_totals $name $text $status] passed failed missed reason
    if {$reason ne {}} {
        puts "==== $reason"
        lappend broken $reason
    }
    incr totals(passed) $passed
    incr totals(failed) $failed
    incr totals(missed) $missed
    incr running -1
    start_next
    if {$running == 0} {
        set done 1
    }
}

proc all::run_folder {path} {
    variable workers
    variable folder [file normalize $path]
    variable queue [lsort [glob -nocomplain -tails -directory $folder *.test]]
    variable totals
    variable broken {}
    variable running 0
    if {$queue eq {}} {
        puts "tests/all.tcl: no test file in $folder"
        exit 1
    }
    array set totals {passed 0 failed 0 missed 0}
    for {set worker 0} {$worker < $workers} {incr worker} {
        start_next
    }
    vwait all::done

    puts "$totals(passed) passed, $totals(failed) failed, $totals(missed) listed misses (tests/misses)"
    foreach line $broken {
        puts "broken: $line"
    }
    exit [expr {$totals(failed) > 0}]
}

# ---------------------------------------------------------------- dispatch
# every file of tests/, every file of a folder, or tcltest's own arguments
if {$argv eq {}} {
    all::run_folder [file dirname $all::script]
} elseif {[lindex $argv 0] eq "-folder" && [llength $argv] == 2} {
    all::run_folder [lindex $argv 1]
} else {
    all::run_here $argv
}
