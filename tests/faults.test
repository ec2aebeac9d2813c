# ----------------------------------------------------------------------------
# faults.test  planted fault patches stay appliable
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set patches [lsort [glob -directory [file join $root tests faults] *.patch]]

test faults-1 {every patch says it is a deliberate test bug} -body {
    set unmarked {}
    foreach patch $patches {
        if {![string match "deliberate test bug*" [read_file $patch]]} {
            lappend unmarked [file tail $patch]
        }
    }
    list [llength $patches] $unmarked
} -result {4 {}}

# Without fuzz, because a patch applied with fuzz can land on a lookalike
# line somewhere else and plant a different fault.
test faults-2 {every patch applies to the product as it stands, without fuzz} -body {
    set failed {}
    foreach patch $patches {
        if {[catch {exec patch -p1 --dry-run -s -F 0 -d $root -i $patch} output]} {
            lappend failed [file tail $patch]
        }
    }
    set failed
} -result {}

test faults-2b {a patch whose first context line moved applies only with fuzz, and the check refuses it} -body {
    set folder [scratch]
    set text [read_file [file join $root tests faults halved_tail.patch]]
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^@@}]
    lset lines [expr {$first + 1}] " context that no longer stands in the file"
    write_file [file join $folder moved.patch] [join $lines \n]
    set fuzzy [catch {exec patch -p1 --dry-run -s -d $root -i [file join $folder moved.patch]}]
    set strict [catch {exec patch -p1 --dry-run -s -F 0 -d $root -i [file join $folder moved.patch]}]
    file delete -force $folder
    list $fuzzy $strict
} -result {0 1}

test faults-3 {every patch has a fault entry} -body {
    set config [read_file [file join $root signoff lcosc.toml]]
    set missing {}
    foreach patch $patches {
        if {![string match "*tests/faults/[file tail $patch]*" $config]} {
            lappend missing [file tail $patch]
        }
    }
    set missing
} -result {}

cleanupTests
