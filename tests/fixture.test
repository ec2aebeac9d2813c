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
        if {$inside} {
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

# parameters and vectors of the tank.sp that kiltank size writes for osc1
proc reference_tank {} {
    global root
    set folder [scratch]
    catch {exec tclsh [file join $root bin kiltank] size [file join $root specs osc1.tcl] --no-layout --build $folder 2>@1} output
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

# seed current for a tank_cp, evaluated by ngspice from the iseed card
proc seed_current {tank_cp} {
    global reference
    if {![regexp {pulse\(0 \{([^\}]+)\} } [card iseed] -> expression]} {
        error "no seed expression in [card iseed]"
    }
    set folder [scratch]
    file copy [file join $reference lcosc tank.sp] $folder
    write_file [file join $folder run.sp] [join [list "seed current" \
        ".include tank.sp" ".param tank_cp=$tank_cp" ".csparam seed_a={$expression}" \
        "rload 1 0 1" ".control" "print seed_a" ".endc" ".end"] \n]
    set here [pwd]
    cd $folder
    catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp 2>@1} output
    cd $here
    file delete -force $folder
    if {![regexp -line {^seed_a = (\S+)$} $output -> current]} {
        error "ngspice printed no seed current"
    }
    return $current
}

# ---------------------------------------------------------------- tank
test tank-1 {tank between the board ends of the bond wires, as specified} -body {
    list [card ltank] [card ctank] [card rtank]
} -result {{tankp tankn {tank_lp}} {tankp tankn {tank_cp}} {tankp tankn {tank_rp}}}

test tank-2 {the reference tank of specs/osc1.tcl} -body {
    list [expr {[tank_figure tank_lp] == 5e-9}] [expr {[tank_figure tank_cp] == 5e-12}] \
         [expr {[tank_figure tank_rp] == 800}] [expr {[tank_figure f0_hz] == 1e9}]
} -result {1 1 1 1}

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

test reference-1 {the specified current from the board supply into IBIAS} -body {
    card iref
} -result {bvdd ibias dc {ibias}}

test reference-2 {20 uA for specs/osc1.tcl} -body {
    expr {[tank_figure ibias] == 20e-6}
} -result 1

# ---------------------------------------------------------------- seed
test seed-1 {a 1 ns pulse into tp at 40 ns} -body {
    card iseed
} -result {0 tp pulse(0 {145n*sqrt(tank_cp/5p)} 40n 1p 1p 1n)}

test seed-2 {145 aC and 29.0 uV on the reference tank} -body {
    set charge [expr {[seed_current [tank_figure tank_cp]] * 1e-9}]
    format {%.0f %.1f} [expr {$charge / 1e-18}] [expr {$charge / [tank_figure tank_cp] / 1e-6}]
} -result {145 29.0}

test seed-3 {the seed charge stays within 1% of the kT/C charge} -body {
    set result {}
    foreach capacitance {5e-12 10e-12 1e-12} {
        set charge [expr {[seed_current $capacitance] * 1e-9}]
        set noise [expr {sqrt(1.380649e-23 * 300.0 * $capacitance)}]
        lappend result [expr {abs($charge / $noise - 1) < 0.01}]
    }
    set result
} -result {1 1 1}

test fixture-1 {nothing else in the fixture} -body {
    lsort [dict keys $fixture]
} -result [lsort {ltank ctank rtank lbondp rbondp lbondn rbondn xpadp xpadn xesdvp xesdsp xesdvn xesdsn lbondvdd rbondvdd lbondvss rbondvss iref iseed}]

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
    list [regexp -line {^vboard +bvdd +0 +pwl\(0 0 20n \{vdd\}\)$} $text] \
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
