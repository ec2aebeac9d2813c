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
} -result {3 {}}

test faults-2 {every patch applies to the product as it stands} -body {
    set failed {}
    foreach patch $patches {
        if {[catch {exec patch -p1 --dry-run -s -d $root -i $patch} output]} {
            lappend failed [file tail $patch]
        }
    }
    set failed
} -result {}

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
