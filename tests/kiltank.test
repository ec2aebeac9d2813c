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
test size-1 {osc1 is sized and fills the template completely} -body {
    set build [scratch]
    exec tclsh [file join $root bin kiltank] size [file join $root specs osc1.tcl] --no-layout --build $build
    set netlist [read_file [file join $build lcosc lcosc.spice]]
    set sizing [read_file [file join $build lcosc sizing.tcl]]
    file delete -force $build
    list [regexp {@[a-z_0-9]+@} $netlist] [regexp {\.subckt lcosc TP TN IBIAS VDD VSS} $netlist] \
        [regexp -line {^XMP1A TP  GA  VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8$} $netlist] \
        [regexp -line {^dict set sizing mt_ng +10 +;# step 2} $sizing] \
        [regexp -line {^dict set sizing predicted_ah0 +[0-9.]+ +;# loop factor} $sizing]
} -result {0 1 1 1 1}

test size-2 {no m on any instance} -body {
    regexp -nocase -line {^x.*\sm=} [read_file [file join $root templates lcosc.spice]]
} -result 0

test size-3 {a size given in the specification is kept} -body {
    set folder [scratch]
    set path [file join $folder given.tcl]
    write_file $path "[read_file [file join $root specs osc1.tcl]]\nc1_w        12\nc1_l        12\n"
    set build [scratch]
    exec tclsh [file join $root bin kiltank] size $path --no-layout --build $build
    set netlist [read_file [file join $build lcosc lcosc.spice]]
    file delete -force $build $folder
    regexp -line {^XC1   GA  GB  cap_cmim w=12u l=12u$} $netlist
} -result 1

# ---------------------------------------------------------------- bad input
test bad-1 {missing specification file} -body {
    kiltank [file join $cases no_such_spec.tcl]
} -match glob -result {1 {kiltank: *no_such_spec.tcl: no such specification file} 0}

test bad-2 {specification without a key} -body {
    kiltank [variant missing_key]
} -match glob -result {1 {kiltank: *missing_key.tcl: key tank_rp is missing} 0}

test bad-3 {specification without the supply} -body {
    kiltank [variant missing_supply]
} -match glob -result {1 {kiltank: *missing_supply.tcl: key vdd is missing} 0}

test bad-4 {value with a unit glued on} -body {
    kiltank [variant non_numeric]
} -match glob -result {1 {kiltank: *non_numeric.tcl: key nf is not a number: 4x} 0}

test bad-5 {unknown kit} -body {
    kiltank [variant nokit]
} -match glob -result {1 {kiltank: *nokit.tcl: key kit names an unknown kit: nokit} 0}

test bad-6 {line of three words} -body {
    kiltank [variant garbled]
} -match glob -result {1 {kiltank: *garbled.tcl: line * is not a key and one value: tank_rp     800 ohm} 0}

test bad-7 {negative tank capacitance} -body {
    kiltank [variant negative]
} -match glob -result {1 {kiltank: *negative.tcl: key tank_cp must be positive: -5e-12} 0}

test bad-9 {zero offset, just past the positive limit} -body {
    kiltank [variant zero]
} -match glob -result {1 {kiltank: *zero.tcl: key offset must be positive: 0} 0}

test bad-10 {phase noise of 0 dBc/Hz, just past the negative limit} -body {
    kiltank [variant positive_noise]
} -match glob -result {1 {kiltank: *positive_noise.tcl: key pn_dbchz must be negative: 0} 0}

# ---------------------------------------------------------------- specifications the algebra cannot size
test unsized-1 {a tank 17% below f0} -body {
    kiltank [variant off_frequency]
} -match glob -result {1 {kiltank: *off_frequency.tcl: tank resonance 1.007 GHz is more than 10% from f0 1.2 GHz} 0}

test unsized-2 {AH0 unreachable under the supply current} -body {
    kiltank [variant unreachable]
} -match glob -result {1 {kiltank: *unreachable.tcl: AH0 target unreachable: AH0 runs from * outside 1.84 to 2.94} 0}

test unsized-3 {a phase noise whose swing exceeds the headroom} -body {
    kiltank [variant no_headroom]
} -match glob -result {1 {kiltank: *no_headroom.tcl: swing * mV from the phase noise exceeds the headroom of * mV} 0}

test bad-8 {no specification named} -body {
    kiltank
} -match glob -result {2 {usage: kiltank size SPEC*} 0}

file delete -force $variants
cleanupTests
