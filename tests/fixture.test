# ----------------------------------------------------------------------------
# fixture.test  every value of the reference fixture
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# cards of the fixture subcircuit, by lower-case instance name
proc cards {path} {
    set found [dict create]
    set inside 0
    foreach line [split [read_file $path] \n] {
        set line [string tolower [string trim $line]]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[string match ".subckt fixture *" $line]} { set inside 1; continue }
        if {[string match ".ends*" $line]} { set inside 0; continue }
        if {$inside && [regexp {^\.param\s+(\w+)\s*=\s*(.+)$} $line -> name value]} {
            dict set found .param:$name $value
        } elseif {$inside} {
            set words [regexp -all -inline {\S+} $line]
            dict set found [lindex $words 0] [join [lrange $words 1 end]]
        }
    }
    return $found
}

set fixture [cards [file join $root benches fixture.sp]]

proc card {name} {
    global fixture
    if {![dict exists $fixture $name]} {
        return "no card $name"
    }
    return [dict get $fixture $name]
}

# parameters and vectors of the tank.sp that kiltank size writes for a
# specification, osc1 unless another is given
proc reference_tank {{spec {}}} {
    global root
    if {$spec eq {}} {
        set spec [file join $root specs osc1.tcl]
    }
    set folder [scratch]
    catch {exec tclsh [file join $root bin kiltank] size $spec --no-layout --build $folder 2>@1} output
    set path [file join $folder lcosc tank.sp]
    if {![file isfile $path]} {
        file delete -force $folder
        error "kiltank size wrote no tank.sp: $output"
    }
    set figures [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\.(param|csparam) } $line]} {
            foreach {-> name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
                dict set figures $name $value
            }
        }
    }
    return [list $folder $figures]
}

# A failed sizing leaves the tank empty, so that every test of it fails.
if {[catch {reference_tank} sized]} {
    set sized [list {} [dict create]]
}
lassign $sized reference tank

proc tank_figure {name} {
    global tank
    if {![dict exists $tank $name]} {
        return "no figure $name"
    }
    return [dict get $tank $name]
}

# lines of fixture.sp whose first word matches pattern, as written
proc fixture_lines {pattern} {
    global root
    set found {}
    foreach line [split [read_file [file join $root benches fixture.sp]] \n] {
        if {[regexp -nocase $pattern [lindex [regexp -all -inline {\S+} $line] 0]]} {
            lappend found $line
        }
    }
    if {$found eq {}} {
        error "fixture.sp has no line $pattern"
    }
    return $found
}

# The fixture's seed, its parameters and card as written, driving an ideal
# capacitor of tank_cp between tankp and tankn. vsense carries the seed
# current and vcm holds tankn at ground, so any common-mode charge flows
# through vcm.
proc seed_run {tank_f0 tank_cp} {
    set folder [scratch]
    set deck [concat [list "seed stand-in" ".param tank_f0=$tank_f0 tank_cp=$tank_cp"] \
        [fixture_lines {^\.param$}] [fixture_lines {^iseed$}] [list \
        "vsense tankp across 0" \
        "cp     across tankn {tank_cp}" \
        "vcm    tankn 0 0" \
        ".control" \
        "tran 1p 60n 0 1p" \
        "meas tran peak   max i(vsense) from=0 to=60n" \
        "let half = peak/2" \
        "meas tran on     when i(vsense)=half rise=1" \
        "meas tran off    when i(vsense)=half fall=1" \
        "meas tran charge integ i(vsense) from=0 to=60n" \
        "meas tran common integ i(vcm) from=0 to=60n" \
        "let across_tank = v(tankp)-v(tankn)" \
        "meas tran before find across_tank at=39.9n" \
        "meas tran after  find across_tank at=60n" \
        ".endc" ".end"]]
    lassign [spice $folder [join $deck \n]] status output
    file delete -force $folder
    set figures [printed $output]
    foreach name {peak on off charge common before after} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "the seed stand-in printed no $name: [lindex [split [string trim $output] \n] end]"
        }
    }
    return $figures
}

# kT/C charge of a capacitance at 300 K
proc kt_charge {capacitance} {
    return [expr {sqrt(1.380649e-23 * 300.0 * $capacitance)}]
}

# The fixture's reference card fed from 1.2 V into a source held headroom
# below it, as the current into IBIAS in amperes.
proc reference_current {headroom} {
    set folder [scratch]
    set deck [concat [list "reference stand-in" ".param ibias=20u"] [fixture_lines {^bref$}] [list \
        "vboard bvdd 0 1.2" \
        "vhold  ibias 0 [expr {1.2 - $headroom}]" \
        ".control" "op" "print i(vhold)" ".endc" ".end"]]
    lassign [spice $folder [join $deck \n]] status output
    file delete -force $folder
    if {$status || ![regexp -line {i\(vhold\)\s*=\s*(\S+)} $output -> current]} {
        error "the reference stand-in failed: [lindex [split [string trim $output] \n] end]"
    }
    return $current
}

# The whole fixture with stand-ins for the kit's pad and ESD devices, fed
# from 1.2 V, with IBIAS held at 0.86 V and the pins tied down for DC. The
# tank file is written to build/lcosc/tank.sp beside the run, where the
# fixture looks for it, unless it is {}.
proc fixture_run {tank} {
    global root
    set folder [scratch]
    set run [file join $folder run]
    file mkdir $run [file join $folder build lcosc]
    if {$tank ne {}} {
        write_file [file join $folder build lcosc tank.sp] $tank
    }
    set deck [list "fixture with stand-in kit devices" \
        ".subckt cap_cmim a b w=1 l=1" "c1 a b 96f" ".ends" \
        ".subckt diodevdd_2kv k a sub" "r1 k a 1e12" ".ends" \
        ".subckt diodevss_2kv k a sub" "r1 a sub 1e12" ".ends" \
        [read_file [file join $root benches fixture.sp]] \
        "vboard bvdd 0 1.2" \
        "vhold  ibias 0 0.86" \
        "rtp    tp 0 1meg" \
        "rtn    tn 0 1meg" \
        "xfix   tp tn ibias vdd vss bvdd fixture" \
        ".control" "op" "print i(vhold)" ".endc" ".end"]
    lassign [spice $run [join $deck \n]] status output
    file delete -force $folder
    if {$status || ![regexp -line {i\(vhold\)\s*=\s*(\S+)} $output -> current]} {
        set reasons [lsearch -all -inline -nocase -regexp [split $output \n] {error|undefined}]
        error "the fixture failed: [join [lmap reason $reasons {string trim $reason}] {; }]"
    }
    return $current
}

# ---------------------------------------------------------------- tank
test tank-1 {tank between the board ends of the bond wires, as specified} -body {
    list [card ltank] [card ctank] [card rtank]
} -result {{tankp tankn {tank_lp}} {tankp tankn {tank_cp}} {tankp tankn {tank_rp}}}

test tank-2 {the reference tank of specs/osc1.tcl} -body {
    list [expr {[tank_figure tank_lp] == 5e-9}] [expr {[tank_figure tank_cp] == 5e-12}] \
         [expr {[tank_figure tank_rp] == 800}] [expr {[tank_figure f0_hz] == 1e9}] \
         [expr {[tank_figure tank_f0] == 1e9}]
} -result {1 1 1 1 1}

test tank-3 {the control vectors repeat the tank} -body {
    list [expr {[tank_figure lp_h] == [tank_figure tank_lp]}] [expr {[tank_figure cp_f] == [tank_figure tank_cp]}] \
         [expr {[tank_figure rp_ohm] == [tank_figure tank_rp]}] [expr {[tank_figure ibias_a] == [tank_figure ibias]}]
} -result {1 1 1 1}

test tank-4 {the fixture reads the tank from the build} -body {
    regexp -all -line {^\.include \.\./build/lcosc/tank\.sp$} [read_file [file join $root benches fixture.sp]]
} -result 1

test bond-1 {4 nH with 1.0 ohm on each tank pin} -body {
    list [card lbondp] [card rbondp] [card lbondn] [card rbondn]
} -result {{tp bondp 4n} {bondp tankp 1.0} {tn bondn 4n} {bondn tankn 1.0}}

# ---------------------------------------------------------------- pads
test pad-1 {8 by 8 um cap_cmim from each tank pin to vss} -body {
    list [card xpadp] [card xpadn]
} -result {{tp vss cap_cmim w=8u l=8u} {tn vss cap_cmim w=8u l=8u}}

test esd-1 {both kit ESD diodes on each tank pin} -body {
    list [card xesdvp] [card xesdsp] [card xesdvn] [card xesdsn]
} -result {{vdd tp vss diodevdd_2kv} {vdd tp vss diodevss_2kv} {vdd tn vss diodevdd_2kv} {vdd tn vss diodevss_2kv}}

# ---------------------------------------------------------------- supplies
test supply-1 {4 nH with 1.0 ohm in each supply lead} -body {
    list [card lbondvdd] [card rbondvdd] [card lbondvss] [card rbondvss]
} -result {{bvdd bondvdd 4n} {bondvdd vdd 1.0} {0 bondvss 4n} {bondvss vss 1.0}}

test reference-1 {the specified current from the board supply into IBIAS, through a 50 mV tanh stage} -body {
    card bref
} -result {bvdd ibias i={ibias*tanh((v(bvdd)-v(ibias))/50m)}}

test reference-2 {20 uA for specs/osc1.tcl} -body {
    expr {[tank_figure ibias] == 20e-6}
} -result 1

test reference-3 {20.0, 19.3 and 0 uA at 0.5 V, 0.1 V and 0 V of headroom} -body {
    set result {}
    foreach headroom {0.5 0.1 0} {
        lappend result [format %.1f [expr {abs([reference_current $headroom] / 1e-6)}]]
    }
    set result
} -result {20.0 19.3 0.0}

test reference-4 {the current flows into IBIAS and reverses above the board supply} -body {
    list [expr {[reference_current 0.5] > 0}] [expr {[reference_current -0.05] < 0}]
} -result {1 1}

# ---------------------------------------------------------------- seed
test seed-1 {one pulse across the tank, drawn from tankn into tankp, at 40 ns} -body {
    list [card iseed] [card .param:seed_charge] [card .param:seed_width]
} -result {{tankn tankp pulse(0 {seed_charge/seed_width} 40n {seed_width/100} {seed_width/100} {0.99*seed_width})} {{sqrt(1.380649e-23*300*tank_cp)}} {{0.1/tank_f0}}}

test seed-2 {reference tank: 143.9 aC in 100 ps from 40 ns, 1.44 uA, 28.8 uV across the tank} -body {
    set seed [seed_run [tank_figure tank_f0] [tank_figure tank_cp]]
    dict with seed {}
    list [format %.1f [expr {$charge / 1e-18}]] [format %.1f [expr {($off - $on) / 1e-12}]] \
        [format %.2f [expr {$on / 1e-9}]] [format %.2f [expr {$peak / 1e-6}]] [format %.1f [expr {$after / 1e-6}]]
} -result {143.9 100.0 40.00 1.44 28.8}

test seed-3 {500 MHz tank of 10 pF: 203.5 aC in 200 ps from 40 ns, 20.4 uV across the tank} -setup {
    lassign [reference_tank [file join $cases benches osc500.tcl]] folder slow
    file delete -force $folder
} -body {
    set seed [seed_run [dict get $slow tank_f0] [dict get $slow tank_cp]]
    dict with seed {}
    list [dict get $slow tank_f0] [format %.1f [expr {$charge / 1e-18}]] [format %.1f [expr {($off - $on) / 1e-12}]] \
        [format %.2f [expr {$on / 1e-9}]] [format %.1f [expr {$after / 1e-6}]]
} -result {5e+08 203.5 200.0 40.00 20.4}

test seed-4 {the seed puts its kT/C charge on an ideal capacitor within 2%, none of it common mode} -body {
    set result {}
    foreach {f0 capacitance} {1e9 5e-12 0.5e9 10e-12 2e9 1e-12} {
        set seed [seed_run $f0 $capacitance]
        set expected [expr {[kt_charge $capacitance] / $capacitance}]
        lappend result [expr {abs([dict get $seed after] / $expected - 1) < 0.02}] \
            [expr {abs([dict get $seed common]) < 1e-3 * [kt_charge $capacitance]}] \
            [expr {[dict get $seed before] == 0}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1}

test seed-5 {a tenth of the period keeps 98% of the charge at f0} -body {
    set seed [seed_run 1e9 5e-12]
    set x [expr {acos(-1) * 1e9 * ([dict get $seed off] - [dict get $seed on])}]
    format %.3f [expr {sin($x) / $x}]
} -result 0.984

# ---------------------------------------------------------------- tank file
test tankfile-1 {the fixture runs on the reference tank file} -body {
    set text [read_file [file join $reference lcosc tank.sp]]
    format %.2f [expr {[fixture_run $text] / 1e-6}]
} -result {20.00}

test tankfile-2 {a missing tank file fails the fixture} -body {
    fixture_run {}
} -returnCodes error -match glob -result {the fixture failed:*Could not find include file*tank.sp*}

test tankfile-3 {a tank file without the wanted frequency fails the fixture} -body {
    fixture_run ".param tank_lp=5e-09 tank_cp=5e-12 tank_rp=800 ibias=2e-05\n"
} -returnCodes error -match glob -result {the fixture failed:*Undefined parameter*tank_f0*}

test tankfile-4 {a garbled tank file fails the fixture} -body {
    fixture_run ".param tank_f0=1e+09 tank_lp=5e-09 tank_cp=five tank_rp=800 ibias=2e-05\n"
} -returnCodes error -match glob -result {the fixture failed:*Undefined parameter*five*}

test fixture-1 {nothing else in the fixture} -body {
    lsort [dict keys $fixture]
} -result [lsort {ltank ctank rtank lbondp rbondp lbondn rbondn xpadp xpadn xesdvp xesdsp xesdvn xesdsn lbondvdd rbondvdd lbondvss rbondvss bref iseed .param:seed_charge .param:seed_width}]

# ---------------------------------------------------------------- benches
test bench-1 {every bench takes the fixture unchanged} -body {
    set missing {}
    foreach deck [glob -directory [file join $root benches] *.sp] {
        if {[file tail $deck] eq "fixture.sp"} continue
        set text [read_file $deck]
        if {![regexp -line {^\.include fixture\.sp$} $text] || ![regexp -line {^xfix +\S+ +\S+ +ibias +vdd +vss +bvdd +fixture$} $text]} {
            lappend missing [file tail $deck]
        }
    }
    set missing
} -result {}

test ramp-1 {the osc bench ramps the board supply from 0 V in 20 ns and runs 1.5 us} -body {
    set text [read_file [file join $root benches osc.sp]]
    list [regexp -line {^vboard +bvdd +0 +dc \{vdd\} +pwl\(0 0 20n \{vdd\}\)$} $text] \
        [regexp -line {^let stop = 1\.5u$} $text]
} -result {1 1}

# scale factor of a SPICE number suffix
proc scale {suffix} {
    set suffix [string tolower $suffix]
    if {[string match meg* $suffix]} { return 1e6 }
    if {[string match mil* $suffix]} { return 25.4e-6 }
    set factors {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set first [string index $suffix 0]
    if {[dict exists $factors $first]} { return [dict get $factors $first] }
    return 1
}

# literals of a deck that equal 1 GHz, 2 GHz, 800 ohm, 5 nH or 20 uA, as
# "line: literal", comment lines left out
proc reference_literals {path} {
    set found {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[regexp {^\s*\*} $line]} continue
        set pattern {(?:^|[^a-z0-9_.])(((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*))}
        foreach {-> literal mantissa suffix} [regexp -all -inline -nocase $pattern $line] {
            set value [expr {$mantissa * [scale $suffix]}]
            foreach reference {1e9 2e9 800 5e-9 20e-6} {
                if {abs($value - $reference) <= 1e-9 * $reference} {
                    lappend found "$number: $literal"
                }
            }
        }
    }
    return $found
}

test bench-2 {no bench holds a reference frequency, tank or current} -body {
    set found {}
    foreach deck [lsort [glob -directory [file join $root benches] *.sp]] {
        foreach hit [reference_literals $deck] {
            lappend found "[file tail $deck]:$hit"
        }
    }
    set found
} -result {}

test bench-3 {the scan finds planted reference values and nothing near them} -body {
    set folder [scratch]
    set deck [file join $folder planted.sp]
    write_file $deck [join {
        "planted reference values"
        "ltank   tankp  tankn   5nH"
        "rtank   tankp  tankn   800"
        "iref    bvdd   ibias   dc 20u"
        ".ac dec 100 0.1G 1000meg"
        "let away = abs(fx-1.0e9)"
        "let f_bw = 2g"
        "* rtank 800 in a comment"
        "ctank   tankp  tankn   801"
        "lbondp  tp     bondp   4n"
        "iseed   0      tp      pulse(0 145n 40n 1p 1p 1n)"
        "let f0_ghz = 1e-9*fx"
        "let late = 5.1n"
        "let near = 1.01e9"
    } \n]
    set found [reference_literals $deck]
    file delete -force $folder
    set found
} -result {{2: 5nH} {3: 800} {4: 20u} {5: 1000meg} {6: 1.0e9} {7: 2g}}

test bench-4 {a missing deck fails the scan} -body {
    reference_literals [file join $root benches no_such_deck.sp]
} -returnCodes error -match glob -result {*no_such_deck.sp*}

if {$reference ne {}} {
    file delete -force $reference
}
cleanupTests
