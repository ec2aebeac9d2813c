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

# Lines marked *@N belong to a core of N gate-filter sections: kept without
# the mark where the sizing has N sections, dropped where it has another.
proc kiltank::netlist::sections {text sizing} {
    set count 1
    if {[dict exists $sizing filter_sections]} {
        set count [dict get $sizing filter_sections]
    }
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^\*@(\S*) (.*)$} $line -> mark card]} {
            if {![string is digit -strict $mark]} {
                error "template line has a section mark that is not a count: $line"
            }
            if {$mark != $count} continue
            set line $card
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Lines marked *+N hold the further units of C_C. Each is kept without the
# mark where the sizing has N or more units a side (key cc_units) and
# dropped where it has fewer. The section marks are taken first, so a line
# can carry both (*@2 *+3 ...).
proc kiltank::netlist::units {text sizing} {
    set count 1
    if {[dict exists $sizing cc_units]} {
        set count [dict get $sizing cc_units]
    }
    if {![string is double -strict $count] || $count < 1 || $count != round($count)} {
        error "sizing key cc_units is not a count of units: $count"
    }
    set count [expr {round($count)}]
    set kept {}
    set highest 1
    foreach line [split $text \n] {
        if {[regexp {^\*\+(\S*) (.*)$} $line -> mark card]} {
            if {![regexp {^[1-9][0-9]*$} $mark]} {
                error "template line has a unit mark that is not a count: $line"
            }
            set highest [expr {max($highest, $mark)}]
            if {$mark > $count} continue
            set line $card
        }
        lappend kept $line
    }

    # a count beyond the template's lines would lose units without a word
    if {$highest > 1 && $count > $highest} {
        error "the template holds $highest units of C_C a side, but the sizing asks for $count"
    }
    return [join $kept \n]
}

proc kiltank::netlist::fill {text sizing} {
    set text [units [sections $text $sizing] $sizing]
    set map {}
    foreach key [keys $text] {
        if {![dict exists $sizing $key]} {
            error "template placeholder @$key@ has no value"
        }
        lappend map @$key@ [dict get $sizing $key]
    }
    return [string map $map $text]
}

# ---------------------------------------------------------------- bench parameters
# The specified wanted frequency, tank and reference current, which the
# fixture and the benches read: netlist parameters for the fixture's cards,
# and the same figures as vectors of the control section (.csparam), with
# the offset of the phase-noise figure for the osc bench's post script.
proc kiltank::netlist::parameters {spec source} {
    set name [dict get $spec name]
    set figures {}
    foreach key {f0 tank_lp tank_cp tank_rp ibias offset} {
        dict set figures $key [format %.6g [dict get $spec $key]]
    }
    set rule "* [string repeat - 76]"
    set lines [list $rule "* tank.sp  specified frequency, tank and reference of $name" $rule \
        "* Written by kiltank size from [file tail $source]; the fixture and every" \
        "* bench read it, so that none of them holds a tank or a frequency." {} \
        "* netlist parameters" \
        [format ".param tank_f0=%s tank_lp=%s tank_cp=%s tank_rp=%s ibias=%s" \
            [dict get $figures f0] [dict get $figures tank_lp] [dict get $figures tank_cp] \
            [dict get $figures tank_rp] [dict get $figures ibias]] {} \
        "* vectors of the control section"]
    foreach {vector key} {f0_hz f0 lp_h tank_lp cp_f tank_cp rp_ohm tank_rp ibias_a ibias offset_hz offset} {
        lappend lines ".csparam $vector=[dict get $figures $key]"
    }
    return [join $lines \n]\n
}
