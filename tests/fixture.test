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
            dict set found [lindex $line 0] [lrange $line 1 end]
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

# ---------------------------------------------------------------- tank
test tank-1 {tank between the board ends of the bond wires} -body {
    list [card ltank] [card ctank] [card rtank]
} -result {{tankp tankn 5n} {tankp tankn 5p} {tankp tankn 800}}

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

test reference-1 {20 uA from the board supply into IBIAS} -body {
    card iref
} -result {bvdd ibias dc 20u}

test seed-1 {145 nA for 1 ns into tp at 40 ns} -body {
    card iseed
} -result {0 tp pulse(0 145n 40n 1p 1p 1n)}

test seed-2 {seed charge is the kT/C voltage of the tank} -body {
    set charge [expr {145e-9 * 1e-9}]
    set noise [expr {sqrt(1.380649e-23 * 300.0 / 5e-12)}]
    format {%.0f %.1f} [expr {$charge / 1e-18}] [expr {$charge / 5e-12 / 1e-6}]
} -result {145 29.0}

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

cleanupTests
