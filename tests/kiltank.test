# ----------------------------------------------------------------------------
# kiltank.test  command line, refused specifications and the build folder
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set tool [file join $root bin kiltank]
set osc1 [file join $root specs osc1.tcl]

# Runs kiltank size in a scratch working folder and returns the exit code,
# the output and whether a file called FILE appeared there.
proc kiltank {args} {
    global tool
    set here [pwd]
    set work [scratch]
    cd $work
    set code 0
    if {[catch {exec tclsh $tool size {*}$args 2>@1} output]} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
        set output [regsub {\nchild process exited abnormally$} $output {}]
    }
    cd $here
    set planted [file exists [file join $work FILE]]
    file delete -force $work
    return [list $code [string trim $output] $planted]
}

# every file below a folder with its bytes
proc snapshot {folder} {
    set found [dict create]
    foreach path [glob -nocomplain -directory $folder * .*] {
        set name [file tail $path]
        if {$name in {. ..}} continue
        if {[file isdirectory $path]} {
            dict for {inner bytes} [snapshot $path] {
                dict set found $name/$inner $bytes
            }
            continue
        }
        set channel [open $path rb]
        dict set found $name [read $channel]
        close $channel
    }
    return $found
}

# osc1 with its filter variant given, so that a case sizes one variant, and
# edits: {set KEY VALUE}, {drop KEY} or {line TEXT}
proc variant {folder name edits} {
    global osc1
    set lines [split [read_file $osc1] \n]
    lappend lines "filter_sections 1" "pole_ratio  3.0" "pair_gm_id  13"
    foreach edit $edits {
        lassign $edit action key value
        switch -- $action {
            set - drop {
                set kept {}
                set found 0
                foreach line $lines {
                    if {[string index $line 0] ne "#" && ![catch {lindex $line 0} first] && $first eq $key} {
                        set found 1
                        if {$action eq "set"} { lappend kept [format "%-11s %s" $key $value] }
                        continue
                    }
                    lappend kept $line
                }
                if {$action eq "set" && !$found} { lappend kept [format "%-11s %s" $key $value] }
                set lines $kept
            }
            line    { lappend lines $key }
            default { error "unknown edit $action" }
        }
    }
    set path [file join $folder $name.tcl]
    write_file $path [join $lines \n]\n
    return $path
}

proc cases {path} {
    set found {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] eq {} || [string index $line 0] eq "#"} continue
        if {[llength $line] != 3} {
            error "$path: garbled case: $line"
        }
        lappend found {*}$line
    }
    return $found
}

# an earlier good build that every refused run must leave as it is
set earlier [scratch]
exec tclsh $tool size $osc1 --no-layout --build $earlier
set before [snapshot $earlier]
set variants [scratch]

# ---------------------------------------------------------------- good input
# R_S by hand: the slope share of 0.25 gives a 6.667 uA copy of 20 uA, two
# copies of a 3.333 uA branch, and 1.62 x 25.865 mV x ln 8 over 3.333 uA is
# 26.139 kohm, or a 0.5 um bar that gains 0.0117 um of width,
# (26.139 kohm x 0.5117 um - 70 ohm um)/260 ohm = 51.17 um.
test size-1 {osc1 is sized and fills the template completely} -body {
    set sizing [read_file [file join $earlier lcosc sizing.tcl]]
    set netlist [read_file [file join $earlier lcosc lcosc.spice]]
    set corners 0
    foreach corner {tt ss_hot ss_cold ff_cold ff_hot} {
        foreach figure {ah0 idd_op_ma idd_ma swing_mv ah_bw} {
            incr corners [regexp -line "^dict set sizing predicted_${figure}_$corner +\[0-9.\]+ +;# .*$corner\$" $sizing]
        }
    }
    list [regexp {@[a-z_0-9]+@} $netlist] [regexp {\.subckt lcosc TP TN IBIAS VDD VSS} $netlist] \
        [regexp -line {^XMP1A TP  GA  VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6$} $netlist] \
        [regexp -line {^dict set sizing mt_ng +11 +;# step 2} $sizing] \
        [regexp -line {^dict set sizing predicted_ah0_tt +[0-9.]+ +;# resonance factor} $sizing] \
        [regexp -line {^XRS   RS  VSS VSS rppd w=0.5u l=51.17u b=0$} $netlist] $corners
} -result {0 1 1 1 1 1 25}

test size-2 {no m on any instance} -body {
    regexp -nocase -line {^x.*\sm=} [read_file [file join $root templates lcosc.spice]]
} -result 0

test size-3 {the build holds the netlist, the sizing and the bench parameters, and nothing else} -body {
    lsort [dict keys $before]
} -result {lcosc/lcosc.spice lcosc/sizing.tcl lcosc/tank.sp}

# ---------------------------------------------------------------- given sizes
# a size given is kept and its partner derived around it
proc sized {name edits} {
    global variants
    set build [scratch]
    exec tclsh $::tool size [variant $variants $name $edits] --no-layout --build $build
    set sizing [kiltank_sizing [file join $build lcosc sizing.tcl]]
    set netlist [read_file [file join $build lcosc lcosc.spice]]
    file delete -force $build
    return [list $sizing $netlist]
}

proc kiltank_sizing {path} {
    set found [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^dict set sizing (\S+) +(\S+) +;# (.*)$} $line -> key value origin]} {
            dict set found $key [list $value $origin]
        }
    }
    return $found
}

# osc1 takes 12 x 12 um.
test given-1 {given C_1 sides are kept} -body {
    lassign [sized c1 {{set c1_w 13} {set c1_l 13}}] sizing netlist
    regexp -line {^XC1   GA  GB  cap_cmim w=13u l=13u$} $netlist
} -result 1

# osc1 takes a 4 um R_EE.
test given-2 {a given R_EE width is kept and called the specification's} -body {
    lassign [sized ree {{set ree_w 2}}] sizing
    list [dict get $sizing ree_w] [lindex [dict get $sizing ree_l] 1]
} -result {{2 specification} {step 6, R_EE centres AH0 over the corners, less the access allowance}}

# C_1 needs 187.2 fF here: 10 x 12 um holds 181.8 fF, 10 x 13 um 196.8 fF.
test given-3 {one given side of C_1 keeps it and derives the other} -body {
    lassign [sized c1_side {{set c1_w 10}}] sizing
    list [lindex [dict get $sizing c1_w] 0] [lindex [dict get $sizing c1_l] 0]
} -result {10 13}

test given-4 {a given pair width gets fingers near 5 um} -body {
    lassign [sized pair {{set mn_w 25}}] sizing
    list [lindex [dict get $sizing mn_w] 0] [lindex [dict get $sizing mn_ng] 0]
} -result {25 5}

# R_B by hand: the pole at 3 f0 on 2 x 217.9 fF of C_1 and 124.8 fF of
# device load wants 94.63 ohm. Less the access of 3.03 ohm at 10 um and
# 3.47 ohm at 8 um, and with the 0.0117 um that a bar gains in width, the
# bars are 3.26 um and 2.54 um long.
test given-5 {a given R_B width is kept with a length of its own} -body {
    lassign [sized rb {{set rb_w 10}}] sizing
    list [dict get $sizing rb_w] [lindex [dict get $sizing rb_l] 0]
} -result {{10 specification} 3.26}

test given-7 {a given R_B width other than the tool's own gets a length of its own} -body {
    lassign [sized rb_narrow {{set rb_w 8}}] sizing
    list [dict get $sizing rb_w] [lindex [dict get $sizing rb_l] 0]
} -result {{8 specification} 2.54}

test given-8 {a given R_B width too narrow for a larger tail stops the tail search} -body {
    lassign [kiltank [variant $variants rb_six {{set rb_w 6}}] --no-layout --build [scratch]] code output
    list $code [string match {*unreachable*, and a larger tail fails because key rb_w of 6 um puts R_B of 94.6 ohm in a bar of 1.82 um*} $output]
} -result {1 1}

# With every size given the tool only checks, and the target must still be
# met by the sizes.
test given-6 {every size given: kept, and a target they don't centre on is refused} -body {
    set sizes {}
    foreach key {mp_w mp_l mp_ng mn_w mn_l mn_ng mt_w mt_l mt_ng mr_w mr_l mr_ng
            ree_w ree_l rb_w rb_l rt_w rt_l rg_w rg_l rd_w rd_l c1_w c1_l cc_w cc_l cd_w cd_l} {
        regexp -line "^dict set sizing $key +(\\S+)" [read_file [file join $earlier lcosc sizing.tcl]] -> value
        lappend sizes [list set $key $value]
    }
    lassign [sized every $sizes] sizing netlist
    set kept [expr {[regexp -line {^XMP1A TP  GA  VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6$} $netlist]
        && [lindex [dict get $sizing ree_l] 1] eq "specification"}]
    lassign [kiltank [variant $variants every_high [concat $sizes {{set ah0_target 2.6}}]] --no-layout --build $earlier] code output
    list $kept $code [string match {*key ah0_target 2.6 can't be honoured*} $output]
} -result {1 1 1}

# ---------------------------------------------------------------- units of C_C
lappend auto_path [file join $root kiltank]
package require kiltank

# The netlist of the earlier build filled again with some sizing keys set
# or, given an empty value, left out.
proc refilled {edits} {
    global root earlier
    set sizing [kiltank::sizing::read_sizing [file join $earlier lcosc sizing.tcl]]
    dict for {key value} $edits {
        if {$value eq {}} {
            dict unset sizing $key
        } else {
            dict set sizing $key $value
        }
    }
    set template [kiltank::netlist::read_template [file join $root templates lcosc.spice]]
    return [kiltank::netlist::fill $template $sizing]
}

# C_C instances of a netlist as {name net net}, in netlist order
proc coupling {netlist} {
    set found {}
    foreach line [split $netlist \n] {
        if {[regexp {^(XCC\S*) +(\S+) +(\S+) +cap_cmim w=\S+ l=\S+$} $line -> name first second]} {
            lappend found [list $name $first $second]
        }
    }
    return $found
}

test units-1 {one section: one, two and four units of C_C a side, GA to NGA and NGB to GB} -body {
    set result {}
    foreach units {1 2 4} {
        lappend result $units [coupling [refilled [list cc_units $units]]]
    }
    set result
} -result {1 {{XCC1 GA NGA} {XCC2 NGB GB}} 2 {{XCC1 GA NGA} {XCC2 NGB GB} {XCC1B GA NGA} {XCC2B NGB GB}} 4 {{XCC1 GA NGA} {XCC2 NGB GB} {XCC1B GA NGA} {XCC2B NGB GB} {XCC1C GA NGA} {XCC2C NGB GB} {XCC1D GA NGA} {XCC2D NGB GB}}}

test units-2 {two sections: one, two and four units of C_C a side, PA to NGA and NGB to PB} -body {
    set result {}
    foreach units {1 2 4} {
        set netlist [refilled [list filter_sections 2 rf_w 10 rf_l 2.5 cf_w 13 cf_l 13 cc_units $units]]
        lappend result $units [coupling $netlist] [regexp -line {^\*[@+]|^[^*].*@} $netlist]
    }
    set result
} -result {1 {{XCC1 PA NGA} {XCC2 NGB PB}} 0 2 {{XCC1 PA NGA} {XCC2 NGB PB} {XCC1B PA NGA} {XCC2B NGB PB}} 0 4 {{XCC1 PA NGA} {XCC2 NGB PB} {XCC1B PA NGA} {XCC2B NGB PB} {XCC1C PA NGA} {XCC2C NGB PB} {XCC1D PA NGA} {XCC2D NGB PB}} 0}

test units-3 {a sizing of one unit, or without cc_units, gives the netlist that the tool wrote} -body {
    set written [read_file [file join $earlier lcosc lcosc.spice]]
    list [dict get [kiltank::sizing::read_sizing [file join $earlier lcosc sizing.tcl]] cc_units] \
        [expr {[refilled {cc_units 1}] eq $written}] [expr {[refilled {cc_units {}}] eq $written}] \
        [string match {*further C_C units*} $written]
} -result {1 1 1 0}

test units-4 {a template line with a garbled unit mark fails, also behind a section mark} -body {
    set sizing [kiltank::sizing::read_sizing [file join $earlier lcosc sizing.tcl]]
    set messages {}
    foreach text {"*+x XCC1B GA NGA cap_cmim\n" "*@1 *+ XCC1B GA NGA cap_cmim\n"} {
        catch {kiltank::netlist::fill $text $sizing} message
        lappend messages $message
    }
    set messages
} -result {{template line has a unit mark that is not a count: *+x XCC1B GA NGA cap_cmim} {template line has a unit mark that is not a count: *+ XCC1B GA NGA cap_cmim}}

test units-5 {more units than the template holds, or a count that is not whole, fails} -body {
    set messages {}
    foreach units {5 1.5 0} {
        catch {refilled [list cc_units $units]} message
        lappend messages $message
    }
    set messages
} -result {{the template holds 4 units of C_C a side, but the sizing asks for 5} {sizing key cc_units is not a count of units: 1.5} {sizing key cc_units is not a count of units: 0}}

# ---------------------------------------------------------------- just inside the limits
test inside-1 {a noise factor of 1 and an offset just below f0/10 are sized} -body {
    lassign [sized inside {{set nf 1} {set offset 9.9e7}}] sizing
    lindex [dict get $sizing nf] 0
} -result 1

# At -110.2 dBc/Hz the swing needs 34 tail fingers a side, which the slope
# share of 0.15 keeps within the budget, and at -110.25 dBc/Hz no share
# does (supply_just_over).
test inside-2 {a swing that needs the most tail the supply target allows is sized} -body {
    lassign [sized most_tail {{set pn_dbchz -110.2}}] sizing
    list [lindex [dict get $sizing mt_ng] 0] [lindex [dict get $sizing slope_share] 0]
} -result {17 0.15}

# ---------------------------------------------------------------- refused specifications
# Each case must fail with one line that names the file and holds its
# phrase, plant no file and leave the earlier build byte for byte.
foreach {name edits phrase} [cases [file join $cases spec refused.tcl]] {
    test refused-$name "refused: $name" -body {
        set path [variant $variants $name $edits]
        lassign [kiltank $path --no-layout --build $earlier] code output planted
        set problems {}
        if {$code != 1} { lappend problems "exit $code" }
        if {[llength [split $output \n]] != 1} { lappend problems "more than one line" }
        if {![string match "kiltank: $path: *" $output]} { lappend problems "file not named" }
        if {[string first $phrase $output] < 0} { lappend problems "phrase missing" }
        if {$planted} { lappend problems "FILE created" }
        if {[snapshot $earlier] ne $before} { lappend problems "earlier build changed" }
        if {[llength $problems]} {
            lappend problems $output
        }
        set problems
    } -result {}
}

test refused-count {the case table holds the cases of the review and more} -body {
    expr {[llength [cases [file join $cases spec refused.tcl]]]/3 >= 40}
} -result 1

# ---------------------------------------------------------------- code in a specification
# Key and value both hold a command, with and without the layout.
test exec-1 {a command in a key or value never runs, with or without the layout} -body {
    set folder [scratch]
    set target [file join $folder FILE]
    set path [file join $folder exec.tcl]
    write_file $path "[read_file $osc1]\n[list "\[exec touch $target\]" "\[exec touch $target\]"]\n"
    set results {}
    foreach layout {--no-layout {}} {
        lassign [kiltank $path {*}$layout --build $earlier] code output
        lappend results $code [string match "*is not a specification key*" $output] [file exists $target]
    }
    file delete -force $folder
    set results
} -result {1 1 0 1 1 0}

# ---------------------------------------------------------------- command line
test line-1 {missing specification file} -body {
    lassign [kiltank [file join $cases no_such_spec.tcl] --no-layout --build $earlier] code output
    list $code [string match {kiltank: *no_such_spec.tcl: no such specification file} $output]
} -result {1 1}

test line-2 {a folder as the specification} -body {
    lassign [kiltank $cases --no-layout --build $earlier] code output
    list $code [string match {kiltank: *cases is a folder, not a specification file} $output]
} -result {1 1}

test line-3 {--build without a folder} -body {
    lassign [kiltank $osc1 --no-layout --build] code output
    list $code [string match {usage: kiltank size SPEC*} $output]
} -result {2 1}

test line-4 {--build followed by an option} -body {
    lassign [kiltank $osc1 --build --no-layout] code output
    list $code [string match {usage: kiltank size SPEC*} $output]
} -result {2 1}

test line-5 {an unknown option} -body {
    lassign [kiltank $osc1 --no-layuot --build $earlier] code output
    list $code [string match {usage: kiltank size SPEC*} $output]
} -result {2 1}

test line-6 {no specification named} -body {
    lindex [kiltank] 0
} -result 2

test line-7 {a build folder that is a file} -body {
    set folder [scratch]
    write_file [file join $folder plain] {}
    lassign [kiltank $osc1 --no-layout --build [file join $folder plain]] code output
    file delete -force $folder
    list $code [string match {kiltank: *plain is not a folder} $output]
} -result {1 1}

# ---------------------------------------------------------------- failing layout
# A stand-in for Magic that fails: its message reaches the user, and the
# earlier build and its folder are left as they were. The build is read
# again just before the run, so that a refused case sized by mistake fails
# on its own and not here as well.
test layout-fail-1 {a Magic failure prints its message and leaves the earlier build} -body {
    set kept [snapshot $earlier]
    set bin [scratch]
    write_file [file join $bin magic] "#!/bin/sh\necho 'Loading \"lcosc.tcl\" from command line.'\necho 'Error: stand-in Magic refuses'\nexit 1\n"
    file attributes [file join $bin magic] -permissions 0755
    set saved $env(PATH)
    set env(PATH) $bin:$saved
    lassign [kiltank $osc1 --build $earlier] code output
    set env(PATH) $saved
    file delete -force $bin
    list $code $output [expr {[snapshot $earlier] eq $kept}] [glob -nocomplain -directory $earlier .lcosc*]
} -result {1 {kiltank: magic failed: Error: stand-in Magic refuses} 1 {}}

test build-1 {a good run replaces the earlier build whole and leaves no work folder} -body {
    set build [scratch]
    exec tclsh $tool size $osc1 --no-layout --build $build
    write_file [file join $build lcosc stale.txt] {}
    exec tclsh $tool size $osc1 --no-layout --build $build
    set left [lsort [glob -nocomplain -directory $build -tails * .*]]
    set files [lsort [glob -nocomplain -directory [file join $build lcosc] -tails *]]
    file delete -force $build
    list $left $files
} -result {{. .. lcosc} {lcosc.spice sizing.tcl tank.sp}}

file delete -force $earlier $variants
cleanupTests
