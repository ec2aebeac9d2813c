# ----------------------------------------------------------------------------
# netlist.tcl  SPICE template filling
# ----------------------------------------------------------------------------
namespace eval kiltank::netlist {}

proc kiltank::netlist::read_template {path} {
    if {![file isfile $path]} {
        error "$path: no such template"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- placeholders
proc kiltank::netlist::keys {text} {
    set found {}
    foreach {whole key} [regexp -all -inline {@([a-z][a-z0-9_]*)@} $text] {
        lappend found $key
    }
    return [lsort -unique $found]
}

proc kiltank::netlist::fill {text sizing} {
    set map {}
    foreach key [keys $text] {
        if {![dict exists $sizing $key]} {
            error "template placeholder @$key@ has no value"
        }
        lappend map @$key@ [dict get $sizing $key]
    }
    return [string map $map $text]
}
