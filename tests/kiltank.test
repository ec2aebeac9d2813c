# ----------------------------------------------------------------------------
# kiltank.test  command line and template filling
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc kiltank {args} {
    global root
    set build [scratch]
    set code 0
    if {[catch {exec tclsh [file join $root bin kiltank] size {*}$args --no-layout --build $build 2>@1} output]} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
        set output [regsub {\nchild process exited abnormally$} $output {}]
    }
    set written [glob -nocomplain -directory $build *]
    file delete -force $build
    return [list $code [string trim $output] [llength $written]]
}

# osc1 with one line changed or deleted, written to a scratch folder
set edits [dict create]
foreach line [split [read_file [file join $cases spec_edits.tcl]] \n] {
    if {[string trim $line] eq {} || [string index $line 0] eq "#"} continue
    dict set edits [lindex $line 0] [lrange $line 1 end]
}
set variants [scratch]

proc variant {name} {
    global root edits variants
    set edit [dict get $edits $name]
    set key [lindex $edit 0]
    set lines {}
    foreach line [split [read_file [file join $root specs osc1.tcl]] \n] {
        if {[lindex $line 0] eq $key && [string index $line 0] ne "#"} {
            if {[llength $edit] == 1} continue
            set line [format "%-11s %s" $key [lindex $edit 1]]
        }
        lappend lines $line
    }
    set path [file join $variants $name.tcl]
    write_file $path [join $lines \n]
    return $path
}

# ---------------------------------------------------------------- good input
test size-1 {osc1 fills the template completely} -body {
    set build [scratch]
    exec tclsh [file join $root bin kiltank] size [file join $root specs osc1.tcl] --no-layout --build $build
    set netlist [read_file [file join $build lcosc lcosc.spice]]
    set sizing [read_file [file join $build lcosc sizing.tcl]]
    file delete -force $build
    list [regexp {@[a-z_0-9]+@} $netlist] [regexp {\.subckt lcosc TP TN IBIAS VDD VSS} $netlist] \
        [regexp -line {^XMP1A TP  GA  VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8$} $netlist] \
        [regexp -line {^dict set sizing ree_l +0.77$} $sizing]
} -result {0 1 1 1}

test size-2 {no m on any instance} -body {
    regexp -nocase -line {^x.*\sm=} [read_file [file join $root templates lcosc.spice]]
} -result 0

# ---------------------------------------------------------------- bad input
test bad-1 {missing specification file} -body {
    kiltank [file join $cases no_such_spec.tcl]
} -match glob -result {1 {kiltank: *no_such_spec.tcl: no such specification file} 0}

test bad-2 {specification without a key} -body {
    kiltank [variant missing_key]
} -match glob -result {1 {kiltank: *missing_key.tcl: key tank_rp is missing} 0}

test bad-3 {specification without a device size} -body {
    kiltank [variant missing_device]
} -match glob -result {1 {kiltank: *missing_device.tcl: key c1_w is missing} 0}

test bad-4 {value with a unit glued on} -body {
    kiltank [variant non_numeric]
} -match glob -result {1 {kiltank: *non_numeric.tcl: key mt_l is not a number: 0.5u} 0}

test bad-5 {unknown kit} -body {
    kiltank [variant nokit]
} -match glob -result {1 {kiltank: *nokit.tcl: key kit names an unknown kit: nokit} 0}

test bad-6 {line of three words} -body {
    kiltank [variant garbled]
} -match glob -result {1 {kiltank: *garbled.tcl: line * is not a key and one value: rb_l        1.46 um} 0}

test bad-7 {negative size} -body {
    kiltank [variant negative]
} -match glob -result {1 {kiltank: *negative.tcl: key ree_w must be positive: -2} 0}

test bad-9 {zero size, just past the positive limit} -body {
    kiltank [variant zero]
} -match glob -result {1 {kiltank: *zero.tcl: key ree_l must be positive: 0} 0}

test bad-8 {no specification named} -body {
    kiltank
} -match glob -result {2 {usage: kiltank size SPEC*} 0}

file delete -force $variants
cleanupTests
