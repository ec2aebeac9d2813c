# ----------------------------------------------------------------------------
# biasstart.test  bias start-up bench on the osc1 schematic
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root kiltank]
package require kiltank

set osc1 [file join $root specs osc1.tcl]
set work [scratch]

# osc1 with its loop and start-up figures at tt, one run each
size_core $osc1 [file join $work good]
set loop  [run_bench [file join $work good] loop]
set start [run_bench [file join $work good] biasstart]

# a sized build whose netlist is changed by a regsub on every match
proc variant {name pattern replacement} {
    global work
    set folder [file join $work $name]
    file mkdir [file join $folder build]
    file copy [file join $work good build lcosc] [file join $folder build]
    set path [file join $folder build lcosc lcosc.spice]
    set text [read_file $path]
    if {![regsub -all -line $pattern $text $replacement text]} {
        error "variant $name: no line matches $pattern"
    }
    write_file $path $text
    return $folder
}

# ---------------------------------------------------------------- good core
test biasstart-1 {the forced operating point is the loop bench's} -body {
    expr {abs([dict get $start idd_forced_ma]/[dict get $loop idd_op_ma] - 1) < 1e-4}
} -result 1

test biasstart-2 {the bias starts from VN at 0 V and runs as forced after 1 us} -body {
    list [expr {abs([dict get $start vn_held_mv]) < 1}] \
        [expr {[dict get $start start_ratio] >= 0.95 && [dict get $start start_ratio] < 1.1}] \
        [expr {abs([dict get $start vn_start_mv]/[dict get $start vn_forced_mv] - 1) < 0.02}]
} -result {1 1 1}

test biasstart-3 {the forced state runs the slope branch} -body {
    expr {[dict get $start vn_forced_mv] > 150}
} -result 1

# ---------------------------------------------------------------- planted fault
# The deliberate test bug of tests/faults applied to a copy of the project.
test biasstart-4 {without the start-up device the branch stays off and the ratio misses} -body {
    set project [file join $work project]
    file mkdir $project
    foreach folder {bin kiltank templates magic data specs tests} {
        file copy [file join $root $folder] $project
    }
    set here [pwd]
    cd $project
    set status [catch {exec patch -p1 -F0 -i tests/faults/no_startup.patch 2>@1} output]
    cd $here
    if {$status} { error "patch failed: $output" }
    size_core $osc1 [file join $work dead] $project
    set dead [run_bench [file join $work dead] biasstart]
    list [expr {[dict get $dead start_ratio] < 0.95 && [dict get $dead start_ratio] > 0.5}] \
        [expr {[dict get $dead vn_start_mv] < 50}]
} -result {1 1}

# ---------------------------------------------------------------- held-off check
# a copy of the deck whose .ic gives VN another value, or that has no .ic
proc held_deck {name value} {
    global root work
    set text [read_file [file join $root benches biasstart.sp]]
    if {$value eq {}} {
        set pattern {(?n)^\.ic .*$}
        set replacement {}
    } else {
        set pattern {v\(xdut\.vn\)=0 }
        set replacement "v(xdut.vn)=$value "
    }
    if {![regsub $pattern $text $replacement text]} {
        error "the deck holds no .ic on VN"
    }
    set path [file join $work $name.sp]
    write_file $path $text
    return $path
}

test biasstart-5 {a deck without its .ic starts running and reads a ratio of 0} -body {
    expr {[dict get [run_bench [file join $work good] [held_deck free {}]] start_ratio] == 0}
} -result 1

test biasstart-6 {VN held at 60 mV is not held off, at 40 mV it is} -body {
    list [expr {[dict get [run_bench [file join $work good] [held_deck at60 0.06]] start_ratio] == 0}] \
        [expr {[dict get [run_bench [file join $work good] [held_deck at40 0.04]] start_ratio] > 0.5}]
} -result {1 1}

test biasstart-7 {a core without the net VN reads a ratio of 0} -body {
    set folder [variant renamed {\mVN\M} VQ]
    expr {[dict get [run_bench $folder biasstart] start_ratio] == 0}
} -result 1

file delete -force $work
cleanupTests
