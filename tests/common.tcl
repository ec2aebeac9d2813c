# ----------------------------------------------------------------------------
# common.tcl  shared setup of the tcltest files
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a fresh folder below the system's temporary folder
proc scratch {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base kiltank-[pid]-[clock clicks]]
    file mkdir $folder
    return $folder
}

# control fragments that the decks include, copied beside a deck
proc copy_includes {folder} {
    global root
    foreach path [glob -directory [file join $root benches] *.inc] {
        file copy -force $path $folder
    }
}

# ngspice on a deck in folder, as {status output}
proc spice {folder text} {
    write_file [file join $folder run.sp] $text
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp 2>@1} output]
    cd $here
    return [list $status $output]
}

# "name = value" lines of ngspice's output
proc printed {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# sizes a specification into folder/build, as kiltank size writes it
proc size_core {spec folder {project {}}} {
    global root
    if {$project eq {}} { set project $root }
    if {[catch {exec tclsh [file join $project bin kiltank] size $spec --no-layout --build [file join $folder build] 2>@1} output]} {
        error "kiltank size failed: $output"
    }
    return [kiltank::sizing::read_sizing [file join $folder build lcosc sizing.tcl]]
}

# runs benches/DECK.sp, or the deck at the path DECK, on the schematic in
# folder/build at tt
# The deck is placed in folder/run, so that the fixture's include of
# ../build/lcosc/tank.sp finds the sized tank.
proc run_bench {folder {deck loop}} {
    global root env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set models [file join $kit models]
    set path [file join $root benches $deck.sp]
    if {[file isfile $deck]} { set path $deck }
    set bench [split [read_file $path] \n]

    # deck in the order of a sign-off run
    set header [list [lindex $bench 0] \
        ".lib $models/cornerMOSlv.lib mos_tt" \
        ".lib $models/cornerMOShv.lib mos_tt" \
        ".lib $models/cornerRES.lib res_typ" \
        ".lib $models/cornerCAP.lib cap_typ" \
        ".lib $models/cornerHBT.lib hbt_typ" \
        ".lib $models/cornerDIO.lib dio_tt" \
        ".include $models/sg13g2_bondpad.lib" \
        ".include $models/sg13g2_esd.lib" \
        ".option seed=1 itl1=1000" \
        ".temp 27" \
        ".param vdd=1.2"]
    set body [lsearch -all -inline -not -exact [lrange $bench 1 end] ".include fixture.sp"]
    set run [file join $folder run]
    file mkdir $run
    write_file [file join $run run.sp] [join [concat $header \
        [list [read_file [file join $folder build lcosc lcosc.spice]]] \
        [list [read_file [file join $root benches fixture.sp]]] $body] \n]
    file copy -force [file join $kit .spiceinit] $run
    copy_includes $run

    # The shell's PDK names another kit, and .spiceinit loads the OSDI
    # models through it.
    set here [pwd]
    cd $run
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp << {} 2>@1} output]
    cd $here
    if {$status} {
        set reason [lsearch -inline -regexp [split $output \n] {^Error}]
        if {$reason eq {}} {
            set reason [lindex [split [string trim $output] \n] end]
        }
        error "ngspice failed: $reason"
    }

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# ---------------------------------------------------------------- listed misses
# tests/misses names the cases that fail for a reason on record, one a line
# as NAME REASON. Such a case still runs and prints its failure, but it is
# counted apart. A listed case that passes fails, so that the list holds
# real misses only.
proc listed_misses {} {
    global root
    set path [file join $root tests misses]
    if {[info exists ::misses_file]} { set path $::misses_file }
    set reasons [dict create]
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq {} || [string match #* $line]} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            error "tests/misses: garbled line: $line"
        }
        dict set reasons $name $reason
    }
    return $reasons
}

proc miss {name description args} {
    set reasons [listed_misses]
    if {![dict exists $reasons $name]} {
        error "test $name is not listed in tests/misses"
    }
    set failed $tcltest::numTests(Failed)
    set file_failed $tcltest::currentFailure
    uplevel #0 [list test $name $description {*}$args]
    if {$tcltest::numTests(Failed) > $failed} {
        incr tcltest::numTests(Failed) -1
        set tcltest::currentFailure $file_failed
        incr ::listed_missed
        puts "listed miss $name: [dict get $reasons $name]"
    } else {
        test $name-listed "listed case $name passes and must leave tests/misses" -body {
            expr 0
        } -result 1
    }
}
