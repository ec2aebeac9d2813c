# ----------------------------------------------------------------------------
# wide_spacing.test  metal spacing beside wide lines
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set checker [file join $root tools wide_spacing.py]

# Writes a GDS of one cell from boxes {layer datatype left bottom right top}
# in um, and returns its path.
proc boxes_gds {folder boxes {cells {c}}} {
    global python
    set path [file join $folder case.gds]
    set lines {}
    foreach box $boxes {
        lassign $box layer datatype left bottom right top
        lappend lines "top.shapes(layout.layer($layer, $datatype)).insert(db.DBox($left, $bottom, $right, $top))"
    }
    set extra {}
    foreach name [lrange $cells 1 end] {
        lappend extra "layout.create_cell('$name')"
    }
    exec $python -c [join [concat [list "import klayout.db as db" "layout = db.Layout()" \
        "layout.dbu = 0.001" "top = layout.create_cell('[lindex $cells 0]')"] $extra $lines \
        [list "layout.write('$path')"]] \n]
    return $path
}

# exit code and printed lines of the checker
proc check {args} {
    global python checker
    set status 0
    if {[catch {exec $python $checker {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "error"}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# rule names that the checker reports, in order
proc rules {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\S+/(\S+): } $line -> rule]} {
            lappend found $rule
        }
    }
    return $found
}

# a wide Metal5 line of 2 um and a narrow one of 0.3 um, each 5 um long
proc pair {folder gap {layer 67} {wide 2.0} {narrow 0.3} {run 5.0}} {
    set right [expr {$wide + $gap}]
    boxes_gds $folder [list [list $layer 0 0 0 $wide $run] \
        [list $layer 0 $right 0 [expr {$right + $narrow}] $run]]
}

# ---------------------------------------------------------------- limits
test spacing-1 {a gap of 0.235 um beside a wide Metal5 line fails M5.e, one of 0.240 um passes} -body {
    set folder [scratch]
    set result {}
    foreach gap {0.235 0.240} {
        lassign [check [pair $folder $gap]] status output
        lappend result $status [rules $output]
    }
    file delete -force $folder
    set result
} -result {1 M5.e 0 {}}

test spacing-2 {the gap, run and centre are printed in um} -body {
    set folder [scratch]
    lassign [check [pair $folder 0.22]] status output
    file delete -force $folder
    lindex [split $output \n] 0
} -result {c/M5.e: 0.220 um over 5.000 um, below 0.24 um, at (2.110, 2.500)}

test spacing-3 {the wide line is found on either side of the narrow one} -body {
    set folder [scratch]
    set result {}
    foreach boxes {
        {{67 0 0 0 2.0 5} {67 0 2.22 0 2.52 5}}
        {{67 0 0 0 0.3 5} {67 0 0.52 0 2.52 5}}
    } {
        lassign [check [boxes_gds $folder $boxes]] status output
        lappend result $status [rules $output]
    }
    file delete -force $folder
    set result
} -result {1 M5.e 1 M5.e}

test spacing-4 {a parallel run of 1.0 um passes, one of 1.005 um fails} -body {
    set folder [scratch]
    set result {}
    foreach run {1.0 1.005} {
        lassign [check [boxes_gds $folder [list {67 0 0 -4 2 0} [list 67 0 2.22 [expr {-$run}] 2.52 0]]]] \
            status output
        lappend result $status [rules $output]
    }
    file delete -force $folder
    set result
} -result {0 {} 1 M5.e}

test spacing-5 {two lines of 0.38 um keep the 0.21 um of M5.b, two of 0.40 um fail M5.e} -body {
    set folder [scratch]
    set result {}
    foreach width {0.38 0.40} {
        lassign [check [pair $folder 0.21 67 $width $width]] status output
        lappend result $status [rules $output]
    }
    file delete -force $folder
    set result
} -result {0 {} 1 M5.e}

test spacing-6 {each metal is read from its own layer, Metal1 at 0.3 um and 0.22 um} -body {
    set folder [scratch]
    set result {}
    foreach {layer gap} {8 0.215 8 0.22 10 0.235 30 0.235 50 0.235} {
        lassign [check [pair $folder $gap $layer]] status output
        lappend result $status [rules $output]
    }
    file delete -force $folder
    set result
} -result {1 M1.e 0 {} 1 M2.e 1 M3.e 1 M4.e}

test spacing-7 {lines over 10 um wide need 0.6 um over a run of more than 10 um} -body {
    set folder [scratch]
    set result {}
    foreach gap {0.595 0.6} {
        lassign [check [pair $folder $gap 67 10.5 10.5 11]] status output
        lappend result $status [rules $output]
    }
    file delete -force $folder
    set result
} -result {1 M5.f 0 {}}

test spacing-8 {a notch between the wide and narrow arms of one polygon fails} -body {
    set folder [scratch]
    lassign [check [boxes_gds $folder {{67 0 0 0 2 5} {67 0 0 5 2.52 5.3} {67 0 2.22 0 2.52 5.3}}]] \
        status output
    file delete -force $folder
    list $status [rules $output]
} -result {1 M5.e}

test spacing-9 {TopMetal2 needs 5 um beside a 6 um line over 50 um, except in IND} -body {
    set folder [scratch]
    set result {}
    foreach ind {0 1} {
        set boxes {{134 0 0 0 6 51} {134 0 10.9 0 12.9 51}}
        if {$ind} {
            lappend boxes {27 0 -1 -1 14 52}
        }
        lassign [check [boxes_gds $folder $boxes]] status output
        lappend result $status [rules $output]
    }
    file delete -force $folder
    set result
} -result {1 TM2.bR 0 {}}

# ---------------------------------------------------------------- bad input
test spacing-10 {a missing GDS fails} -body {
    set folder [scratch]
    set result [check [file join $folder none.gds]]
    file delete -force $folder
    set result
} -match glob -result {2 {*no GDS at*}}

test spacing-11 {a garbled GDS fails} -body {
    set folder [scratch]
    set path [file join $folder garbled.gds]
    write_file $path "not a stream file\n"
    set result [check $path]
    file delete -force $folder
    set result
} -match glob -result {2 {*unread*}}

test spacing-12 {a cell without metal fails} -body {
    set folder [scratch]
    set result [check [boxes_gds $folder {{1 0 0 0 2 2}}]]
    file delete -force $folder
    set result
} -match glob -result {2 {*holds no metal*}}

test spacing-13 {two top cells without a cell name fail, and a cell that is not there fails} -body {
    set folder [scratch]
    set path [boxes_gds $folder {{67 0 0 0 2 2}} {c d}]
    set result [list [check $path] [check $path e]]
    file delete -force $folder
    set result
} -match glob -result {{2 {*2 top cells*}} {2 {*no cell e*}}}

test spacing-14 {a rule file without Mn_e or one that is not JSON fails} -body {
    set folder [scratch]
    set gds [pair $folder 0.3]
    set rules [file join $folder rules.json]
    write_file $rules "{\"drc_rules\": {\"M1_e\": 0.22}}\n"
    set missing [check $gds --rules $rules]
    write_file $rules "drc_rules = 1\n"
    set garbled [check $gds --rules $rules]
    file delete -force $folder
    list $missing $garbled
} -match glob -result {{2 {*no usable*}} {2 {*unread*}}}

cleanupTests
