# ----------------------------------------------------------------------------
# layout.tcl  Magic generator driver
# ----------------------------------------------------------------------------
namespace eval kiltank::layout {}

# What Magic printed after it loaded the generator, on one line, without
# the start-up banner and Tcl's note on the exit status.
proc kiltank::layout::said {output} {
    set lines [split [string trim $output] \n]
    set start [lsearch -glob $lines {Loading "*" from command line.}]
    set said {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        set line [string trim $line]
        if {$line eq {} || $line eq "child process exited abnormally"} continue
        lappend said $line
    }
    if {![llength $said]} {
        return "no message, exit status [lindex $::errorCode end]"
    }
    return [join $said "; "]
}

proc kiltank::layout::generate {folder root} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so Magic can't find the kit"
    }
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set generator [file join $root magic lcosc.tcl]
    set ::env(KILTANK_BUILD) $folder
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $generator </dev/null 2>@1} output]} {
        error "magic failed: [said $output]"
    }
    foreach suffix {mag gds} {
        if {![file isfile [file join $folder lcosc.$suffix]]} {
            error "magic wrote no lcosc.$suffix in $folder"
        }
    }

    # Magic writes rppd bodies without their EXTBlock
    set python python3
    if {[info exists ::env(PYTHON_EXE)]} {
        set python $::env(PYTHON_EXE)
    }
    set tool [file join $root tools add_extblock.py]
    if {[catch {exec $python $tool [file join $folder lcosc.gds] 2>@1} output]} {
        error "add_extblock failed: [lindex [split [string trim $output] \n] end]"
    }
}
