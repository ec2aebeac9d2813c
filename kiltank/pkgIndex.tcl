# ----------------------------------------------------------------------------
# pkgIndex.tcl  package index of kiltank
# ----------------------------------------------------------------------------
package ifneeded kiltank 0.1 [list apply {{dir} {
    foreach part {resonator devices spec filter sizing netlist layout} {
        source [file join $dir $part.tcl]
    }
    package provide kiltank 0.1
}} $dir]
