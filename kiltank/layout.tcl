# ----------------------------------------------------------------------------
# layout.tcl  Magic generator driver
# ----------------------------------------------------------------------------
namespace eval kiltank::layout {}

proc kiltank::layout::generate {folder root} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so Magic can't find the kit"
    }
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set generator [file join $root magic lcosc.tcl]
    set ::env(KILTANK_BUILD) $folder
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $generator </dev/null} output]} {
        error "magic failed: [lindex [split [string trim $output] \n] end]"
    }
    foreach suffix {mag gds} {
        if {![file isfile [file join $folder lcosc.$suffix]]} {
            error "magic wrote no lcosc.$suffix in $folder"
        }
    }
}
