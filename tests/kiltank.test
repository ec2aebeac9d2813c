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
    kiltank [file join $cases missing_key.tcl]
} -match glob -result {1 {kiltank: *missing_key.tcl: key tank_rp is missing} 0}

test bad-3 {specification without a device size} -body {
    kiltank [file join $cases missing_device.tcl]
} -match glob -result {1 {kiltank: *missing_device.tcl: key c1_w is missing} 0}

test bad-4 {value with a unit glued on} -body {
    kiltank [file join $cases non_numeric.tcl]
} -match glob -result {1 {kiltank: *non_numeric.tcl: key mt_l is not a number: 0.5u} 0}

test bad-5 {unknown kit} -body {
    kiltank [file join $cases nokit.tcl]
} -match glob -result {1 {kiltank: *nokit.tcl: key kit names an unknown kit: nokit} 0}

test bad-6 {line of three words} -body {
    kiltank [file join $cases garbled.tcl]
} -match glob -result {1 {kiltank: *garbled.tcl: line * is not a key and one value: rb_l        1.46 um} 0}

test bad-7 {negative size} -body {
    kiltank [file join $cases negative.tcl]
} -match glob -result {1 {kiltank: *negative.tcl: key ree_w must be positive: -2} 0}

test bad-8 {no specification named} -body {
    kiltank
} -match glob -result {2 {usage: kiltank size SPEC*} 0}

cleanupTests
