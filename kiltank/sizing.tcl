# ----------------------------------------------------------------------------
# sizing.tcl  specification reader and core sizing
# ----------------------------------------------------------------------------
namespace eval kiltank::sizing {
    variable kits {ihp-sg13g2}
    variable words {name kit}
    variable required {
        name kit f0 offset pn_dbchz tank_lp tank_cp tank_rp vdd
        ah0_target nf ibias
    }
}

# ---------------------------------------------------------------- reading
# A specification is one "key value" pair a line, with # comments. Errors are
# one line and name the file and the key or line, so the caller can print them.
proc kiltank::sizing::read_spec {path} {
    if {![file isfile $path]} {
        error "$path: no such specification file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set spec [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq {}} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "$path: line $number is not a key and one value: $line"
        }
        lassign $line key value
        if {[dict exists $spec $key]} {
            error "$path: key $key is given twice"
        }
        dict set spec $key $value
    }
    return $spec
}

# ---------------------------------------------------------------- checking
proc kiltank::sizing::check {spec path wanted} {
    variable kits
    variable words

    foreach key [lsort -unique [concat $kiltank::sizing::required $wanted]] {
        if {![dict exists $spec $key]} {
            error "$path: key $key is missing"
        }
        set value [dict get $spec $key]
        if {$key ni $words && ![string is double -strict $value]} {
            error "$path: key $key is not a number: $value"
        }
    }
    if {[dict get $spec kit] ni $kits} {
        error "$path: key kit names an unknown kit: [dict get $spec kit]"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $spec name]]} {
        error "$path: key name is not a cell name: [dict get $spec name]"
    }
    foreach key $wanted {
        if {[dict get $spec $key] <= 0} {
            error "$path: key $key must be positive: [dict get $spec $key]"
        }
    }
    return $spec
}

# ---------------------------------------------------------------- writing
proc kiltank::sizing::dump {spec} {
    set lines [list "# sizing of [dict get $spec name], written by kiltank size" {}]
    foreach key [lsort [dict keys $spec]] {
        lappend lines [format {dict set sizing %-12s %s} $key [list [dict get $spec $key]]]
    }
    return [join $lines \n]\n
}
