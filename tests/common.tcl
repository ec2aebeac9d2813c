# ----------------------------------------------------------------------------
# common.tcl  shared setup of the tcltest files
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a fresh folder below the system's temporary folder
proc scratch {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base kiltank-[pid]-[clock clicks]]
    file mkdir $folder
    return $folder
}
