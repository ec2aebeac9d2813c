# ----------------------------------------------------------------------------
# access.test  path resistance of hand-set extracted netlists
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set tool    [file join $root tools access.tcl]
set core    [file join $cases access core.spice]
set ladder  [file join $cases access ladder.spice]
set folder  [scratch]
set edits   0


proc access {netlist args} {
    global tool
    set status [catch {exec tclsh $tool $netlist {*}$args 2>@1} output]
    set output [regsub {\nchild process exited abnormally$} [string trim $output] {}]
    return [list $status $output]
}

# table rows as name -> {ohm share}, sums as name -> value
proc figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^(\w+_[AB])\s+([0-9.]+)\s*(\S*)$} $line -> name value share]} {
            dict set figures $name [string trim "$value $share"]
        }
    }
    return $figures
}

proc figure {name args} {
    global core
    lassign [access $core {*}$args] status output
    if {$status} { error $output }
    return [dict get [figures $output] $name]
}

# a case, the core one by default, with the lines of some elements replaced,
# or dropped when empty
proc variant {changes {map {}} {base {}}} {
    global core folder edits
    if {$base eq {}} { set base $core }
    set lines {}
    set found {}
    foreach line [split [read_file $base] \n] {
        set name [lindex [split $line] 0]
        if {[dict exists $changes $name]} {
            lappend found $name
            set line [dict get $changes $name]
            if {$line eq {}} continue
        }
        lappend lines [string map $map $line]
    }
    foreach name [dict keys $changes] {
        if {$name ni $found} { error "no element $name in [file tail $base]" }
    }
    set path [file join $folder edit[incr edits].spice]
    write_file $path [join $lines \n]
    return $path
}

# ---------------------------------------------------------------- one sink
test access-1 {two resistors in series add} -body {
    figure pin_rb_A
} -result 3.000

test access-2 {parallel routes combine} -body {
    list [figure pin_rb_B] [figure rb_c1_B]
} -result {2.000 6.000}

test access-3 {a single sink behind a dangling branch} -body {
    list [figure rb_c1_A] [figure rb_cc_A] [figure rb_cc_B]
} -result {3.000 6.000 2.000}

# ---------------------------------------------------------------- several sinks
test access-4 {a shared then split feed takes the mean of the inverse} -body {
    list [figure pin_drain_A] [figure ree_tail_A] [figure vdd_source_B] [figure rb_pgate_A]
} -result {4.500 3.000 3.000 3.000}

test access-5 {split feeds without a shared part} -body {
    list [figure cc_ngate_A] [figure ree_source_A] [figure vdd_source_A] [figure vss_source_A]
} -result {1.000 0.500 0.500 2.000}

test access-6 {a chain to two sinks} -body {
    list [figure ree_tail_B] [figure vss_source_B] [figure cc_ngate_B]
} -result {1.250 2.500 1.500}

test access-7 {a sink on the source node counts zero} -body {
    figure pin_drain_B
} -result 1.250

test access-8 {fingers on one shared diffusion load it twice} -body {
    figure ree_source_B
} -result 3.000

# 193/66 ohm by hand inversion of the four-node matrix
test access-9 {a mesh to two gates, one on a continued line} -body {
    figure rb_pgate_B
} -result 2.924

test access-10 {sums follow each pin through its own R_B} -body {
    lmap name {pin_to_c1_A pin_to_c1_B pair_to_tail_A pair_to_tail_B} { figure $name }
} -result {9.000 5.000 3.500 4.250}

test access-11 {a side-A change moves only the side-A figures} -body {
    lassign [access [variant {Rw0 {Rw0 TP TP__n1 2}}]] status output
    set figures [figures $output]
    list $status [dict get $figures pin_rb_A] [dict get $figures pin_rb_B] \
         [dict get $figures pin_to_c1_A] [dict get $figures pin_to_c1_B]
} -result {0 4.000 2.000 10.000 5.000}

# ---------------------------------------------------------------- shares
test access-share-1 {shares of R_B and R_EE} -body {
    list [figure pin_rb_A -rb 200 -ree 100] [figure ree_tail_A -rb 200 -ree 100] \
         [figure pin_to_c1_share_A -rb 200 -ree 100] [figure pair_to_tail_share_B -rb 200 -ree 100]
} -result {{3.000 0.0150} {3.000 0.0300} 0.0450 0.0425}

test access-share-2 {drains and supplies have no share} -body {
    list [figure pin_drain_A -rb 200 -ree 100] [figure vss_source_B -rb 200 -ree 100]
} -result {4.500 2.500}

test access-share-3 {no share without the values} -body {
    lassign [access $core] status output
    list $status [figure pin_rb_A] [dict exists [figures $output] pin_to_c1_share_A]
} -result {0 3.000 0}

test access-share-4 {only R_EE given} -body {
    list [figure pin_rb_A -ree 100] [figure ree_source_A -ree 100]
} -result {3.000 {0.500 0.0050}}

# ---------------------------------------------------------------- limit
test access-limit-1 {pin to C_1 just below the limit passes} -body {
    lindex [access $core -rb 181 -limit 0.05] 0
} -result 0

test access-limit-2 {pin to C_1 just above the limit fails} -body {
    lassign [access $core -rb 179 -limit 0.05] status output
    list $status [lindex [split $output \n] end]
} -result {1 {access: pin_to_c1_A = 9.000 ohm reaches 0.05 x R_B = 8.950 ohm}}

test access-limit-3 {only side B above the limit} -body {
    lassign [access [variant {Rw9 {Rw9 ga__rb ga__c1 8}}] -rb 181 -limit 0.05] status output
    list $status [lindex [split $output \n] end]
} -result {1 {access: pin_to_c1_B = 10.000 ohm reaches 0.05 x R_B = 9.050 ohm}}

test access-limit-4 {both sides above, side A worse} -body {
    lassign [access $core -rb 90 -limit 0.05] status output
    list $status [lindex [split $output \n] end]
} -result {1 {access: pin_to_c1_A = 9.000 ohm reaches 0.05 x R_B = 4.500 ohm}}

test access-limit-5 {both sides above, side B worse} -body {
    lassign [access [variant {Rw9 {Rw9 ga__rb ga__c1 8}}] -rb 90 -limit 0.05] status output
    list $status [lindex [split $output \n] end]
} -result {1 {access: pin_to_c1_B = 10.000 ohm reaches 0.05 x R_B = 4.500 ohm}}

test access-limit-6 {the table is printed before the verdict} -body {
    lassign [access $core -rb 179 -limit 0.05] status output
    dict get [figures $output] pin_to_c1_A
} -result 9.000

test access-limit-7 {a limit needs R_B} -body {
    access $core -limit 0.05
} -result {1 {access: -limit needs -rb}}

# ---------------------------------------------------------------- bad input
test access-bad-1 {a missing file fails} -body {
    access [file join $folder none.spice]
} -match glob -result {1 {access: no file */none.spice}}

test access-bad-2 {a garbled resistor value fails} -body {
    access [variant {Rw3 {Rw3 TP__n2 TP__d1 4x}}]
} -match glob -result {1 {access: *edit*.spice line * resistor rw3 value '4x' is not a positive number}}

test access-bad-3 {a zero resistor value fails} -body {
    lindex [access [variant {Rw3 {Rw3 TP__n2 TP__d1 0}}]] 0
} -result 1

test access-bad-4 {a missing R_B fails} -body {
    access [variant {X0 {}}]
} -result {1 {access: no rppd between tp and gb}}

test access-bad-5 {a second R_B fails} -body {
    access [variant {X0 "X0 TP__rb gb__rb VSS rppd\nX25 TP__rb gb__rb VSS rppd"}]
} -result {1 {access: 2 devices for R_B from tp, expected one}}

test access-bad-6 {a missing tail fails} -body {
    access [variant {X20 {} X21 {}}]
} -result {1 {access: no sg13_lv_nmos with its gate on vm and drain on sb}}

test access-bad-7 {a broken net fails} -body {
    access [variant {Rw14 {} Rw15 {}}]
} -result {1 {access: rb_c1_B: net gb is broken, gb__c1 is not reached from gb__rb}}

test access-bad-8 {a missing supply port fails} -body {
    access [variant {} {{VDD } {VCC }}]
} -result {1 {access: vdd_source_A: no node vdd}}

test access-bad-9 {a file without a subcircuit fails} -body {
    set path [file join $folder flat.spice]
    write_file $path "Rw0 TP TP__n1 1\n"
    access $path
} -match glob -result {1 {access: */flat.spice has no .subckt}}

test access-bad-10 {an unknown option fails} -body {
    access $core -rbb 100
} -match glob -result {1 {access: usage: *}}

test access-bad-11 {a value that is not a number fails} -body {
    access $core -rb abc
} -result {1 {access: -rb needs a positive number, not abc}}

# ---------------------------------------------------------------- sizing allowances
# The core case measures 9 ohm from pin TP to C_1 (5 ohm from TN), 3.5 ohm
# from the pair sources to R_EE on both sides together, 10 fF of wiring on
# each pin, 6 fF on ga and 7 fF on gb.
proc sizing_file {rb rb_path ree ree_path {pin 10} {gate 6.5}} {
    global folder edits
    set path [file join $folder sizing[incr edits].tcl]
    write_file $path [join [list "# sizing of a case" \
        "dict set sizing predicted_rb_ohm         $rb ;# R_B bar, tt" \
        "dict set sizing predicted_ree_ohm        $ree" \
        "dict set sizing predicted_rb_path_ohm    $rb_path" \
        "dict set sizing predicted_ree_path_ohm   $ree_path" \
        "dict set sizing predicted_pin_wiring_ff  $pin" \
        "dict set sizing predicted_gate_wiring_ff $gate"] \n]
    return $path
}

proc last_line {result} {
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]
}

test access-sizing-1 {paths equal to the allowances pass} -body {
    lassign [access $core -sizing [sizing_file 180 9 100 3.5]] status output
    list $status [lsearch -inline [split $output \n] ree_path*] [lindex [split $output \n] end]
} -result {0 {ree_path = 3.500 ohm against the allowance 3.500 ohm} {gb wiring = 7.00 fF against the allowance 6.50 fF}}

test access-sizing-2 {R_B and R_EE come from the sizing file} -body {
    dict get [figures [lindex [access $core -sizing [sizing_file 180 9 100 3.5]] 1]] pin_rb_A
} -result {3.000 0.0167}

test access-sizing-3 {an extracted path 23% above its allowance passes} -body {
    lindex [access $core -sizing [sizing_file 180 7.3 100 3.5]] 0
} -result 0

test access-sizing-4 {an extracted path 26% above its allowance fails} -body {
    last_line [access $core -sizing [sizing_file 180 7.14 100 3.5]]
} -result {1 {access: rb path beyond 25% of the sizing tool's allowance}}

test access-sizing-5 {an extracted path 24% below its allowance passes} -body {
    lindex [access $core -sizing [sizing_file 180 9 100 4.6]] 0
} -result 0

test access-sizing-6 {an extracted path 26% below its allowance fails} -body {
    last_line [access $core -sizing [sizing_file 180 9 100 4.73]]
} -result {1 {access: ree path beyond 25% of the sizing tool's allowance}}

test access-sizing-7 {the worse side is held, side B worse} -body {
    set sizing [sizing_file 180 7.6 100 3.5]
    list [lindex [access $core -sizing $sizing] 0] \
        [last_line [access [variant {Rw9 {Rw9 ga__rb ga__c1 8}}] -sizing $sizing]]
} -result {0 {1 {access: rb path beyond 25% of the sizing tool's allowance}}}

test access-sizing-8 {the limit takes R_B from the sizing file} -body {
    list [lindex [access $core -limit 0.05 -sizing [sizing_file 181 9 100 3.5]] 0] \
        [last_line [access $core -limit 0.05 -sizing [sizing_file 179 9 100 3.5]]]
} -result {0 {1 {access: pin_to_c1_A = 9.000 ohm reaches 0.05 x R_B = 8.950 ohm}}}

test access-sizing-12 {pin wiring 23% above its allowance passes} -body {
    lindex [access $core -sizing [sizing_file 180 9 100 3.5 8.1]] 0
} -result 0

test access-sizing-13 {pin wiring 27% above its allowance fails on both pins} -body {
    last_line [access $core -sizing [sizing_file 180 9 100 3.5 7.9]]
} -result {1 {access: tp wiring, tn wiring beyond 25% of the sizing tool's allowance}}

test access-sizing-14 {gate wiring is held on each node, gb above} -body {
    last_line [access $core -sizing [sizing_file 180 9 100 3.5 10 5.55]]
} -result {1 {access: gb wiring beyond 25% of the sizing tool's allowance}}

test access-sizing-15 {gate wiring is held on each node, ga below} -body {
    last_line [access $core -sizing [sizing_file 180 9 100 3.5 10 8.1]]
} -result {1 {access: ga wiring beyond 25% of the sizing tool's allowance}}

test access-sizing-16 {a garbled capacitor value fails} -body {
    last_line [access [variant {Cw3 {Cw3 ga__g1 VDD 4f}}]]
} -match glob -result {1 {access: *edit*.spice line * capacitor cw3 value '4f' is not a positive number}}

test access-sizing-9 {a sizing file without an allowance fails} -body {
    set path [sizing_file 180 9 100 3.5]
    write_file $path [regsub -line {^dict set sizing predicted_ree_path_ohm.*$} [read_file $path] {}]
    last_line [access $core -sizing $path]
} -match glob -result {1 {access: *sizing*.tcl has no predicted_ree_path_ohm}}

test access-sizing-10 {a garbled allowance fails} -body {
    last_line [access $core -sizing [sizing_file 180 9x 100 3.5]]
} -match glob -result {1 {access: *: predicted_rb_path_ohm is not a positive number: 9x}}

test access-sizing-11 {a missing sizing file fails} -body {
    last_line [access $core -sizing [file join $folder none.tcl]]
} -match glob -result {1 {access: */none.tcl: no such sizing file}}

# ---------------------------------------------------------------- units of C_C
# A second unit on each side of the core case: ga__cc2 3 ohm past ga__n1
# and nga__cc2 1 ohm from nga__g2, gb__cc2 4 ohm from gb__rb and ngb__cc2
# 2 ohm from ngb__n1.
proc two_units {{sides {A B}}} {
    set changes {}
    if {"A" in $sides} {
        dict set changes X7 [join {
            "X7   nga__cc    ga__cc     cap_cmim        l=22u    w=22u"
            "X25  nga__cc2   ga__cc2    cap_cmim        l=22u    w=22u"
            "Rw45 ga__n1     ga__cc2    3"
            "Rw46 nga__cc2   nga__g2    1"} \n]
    }
    if {"B" in $sides} {
        dict set changes X8 [join {
            "X8   gb__cc     ngb__cc    cap_cmim        l=22u    w=22u"
            "X26  gb__cc2    ngb__cc2   cap_cmim        l=22u    w=22u"
            "Rw47 gb__rb     gb__cc2    4"
            "Rw48 ngb__cc2   ngb__n1    2"} \n]
    }
    variant $changes
}

proc units_sizing {units} {
    set path [sizing_file 180 9 100 3.5]
    write_file $path "[read_file $path]\ndict set sizing cc_units $units\n"
    return $path
}

# 1 + (5 + 3)/2 ohm on ga, (2 + 4)/2 ohm on gb. On nga g1 sees 2 ohm and
# g2 2 ohm beside 1 ohm, on ngb both gates 1 ohm past 2 ohm beside 1 ohm.
test access-units-1 {two C_C units a side: the mean over the units on the gate side, both grounded on the nmos side} -body {
    lassign [access [two_units]] status output
    set figures [figures $output]
    list $status [dict get $figures rb_cc_A] [dict get $figures cc_ngate_A] \
        [dict get $figures rb_cc_B] [dict get $figures cc_ngate_B]
} -result {0 3.000 0.667 1.500 1.167}

test access-units-2 {the units of the sizing file are held on every side} -body {
    list [lindex [access [two_units] -sizing [units_sizing 2]] 0] \
        [last_line [access [two_units] -sizing [sizing_file 180 9 100 3.5]]] \
        [last_line [access [two_units A] -sizing [units_sizing 2]]]
} -match glob -result {0 {1 {access: C_C on ga counts 2 cap_cmim, */sizing*.tcl has cc_units 1}} {1 {access: C_C on gb counts 1 cap_cmim, */sizing*.tcl has cc_units 2}}}

test access-units-3 {a garbled unit count fails} -body {
    last_line [access $core -sizing [units_sizing 2x]]
} -match glob -result {1 {access: */sizing*.tcl: cc_units is not a count of units: 2x}}

# A second unit on side A of the ladder case, pa__cc2 1 ohm past pa__n1
# and nga__cc2 1 ohm from nga__g2: 1 + (3 + 1)/2 ohm from C_F, and on nga
# g1 sees 1 ohm and g2 1 ohm beside 1 ohm.
test access-units-4 {two C_C units on a ladder's side A} -body {
    set netlist [variant [list X9 [join {
        "X9   pa__cc     nga__cc    cap_cmim        l=22u    w=22u"
        "X22  pa__cc2    nga__cc2   cap_cmim        l=22u    w=22u"
        "Rw29 pa__n1     pa__cc2    1"
        "Rw30 nga__cc2   nga__g2    1"} \n]] {} $ladder]
    set figures [figures [lindex [access $netlist] 1]]
    list [dict get $figures cf_cc_A] [dict get $figures cc_ngate_A] [dict get $figures cf_cc_B]
} -result {2.000 0.375 1.000}

# ---------------------------------------------------------------- ladder
# The ladder case measures 4 ohm from pin TP to C_1 and 7 ohm from TN, 3 ohm
# from C_1 to C_F on side A and 5 ohm on side B, 3 ohm from the pair sources
# to R_EE, 10 fF of wiring on each pin, 20 fF on ga, 24 fF on gb, 40 fF on pa
# and 30 fF on pb.
proc ladder_figure {name args} {
    global ladder
    lassign [access $ladder {*}$args] status output
    if {$status} { error $output }
    return [dict get [figures $output] $name]
}

# A sizing file that matches the ladder case, with some keys changed. A key
# given an empty value is left out.
proc ladder_sizing {args} {
    global folder edits
    set values [dict merge {
        filter_sections             2
        predicted_rb_ohm            200
        predicted_ree_ohm           100
        predicted_rf_ohm            120
        predicted_rb_path_ohm       7
        predicted_ree_path_ohm      3
        predicted_rf_path_ohm       5
        predicted_pin_wiring_ff     10
        predicted_gate_wiring_ff    35
        predicted_filter_wiring_ff  22
    } $args]
    set lines [list "# sizing of a ladder case"]
    dict for {key value} $values {
        if {$value ne {}} { lappend lines [format "dict set sizing %-27s %s" $key $value] }
    }
    set path [file join $folder sizing[incr edits].tcl]
    write_file $path [join $lines \n]
    return $path
}

# side A of the ladder case with 6 ohm from C_1 to C_F, worse than side B
proc ladder_side_a {} {
    global ladder
    variant {Rw12 {Rw12  pa__rf     pa__cf     5}} {} $ladder
}

test access-ladder-1 {R_F paths, a chain on side A and parallel routes on side B} -body {
    lmap name {c1_rf_A rf_cf_A c1_rf_B rf_cf_B} { ladder_figure $name }
} -result {1.000 2.000 2.000 3.000}

test access-ladder-2 {sums from C_1 to C_F stay on their side} -body {
    lmap name {c1_to_cf_A c1_to_cf_B pin_to_c1_A pin_to_c1_B} { ladder_figure $name }
} -result {3.000 5.000 4.000 7.000}

test access-ladder-3 {the gate wiring starts at C_F} -body {
    lmap name {cf_cc_A cf_pgate_A cf_cc_B cf_pgate_B cc_ngate_A cc_ngate_B} { ladder_figure $name }
} -result {4.000 2.000 1.000 2.500 0.500 1.000}

test access-ladder-4 {wiring capacitance of every ladder node} -body {
    lmap net {tp tn ga gb pa pb} { ladder_figure ${net}_wiring_ff }
} -result {10.00 10.00 20.00 24.00 40.00 30.00}

test access-ladder-5 {shares of R_F} -body {
    list [ladder_figure c1_rf_A -rf 100] [ladder_figure cf_pgate_B -rf 100] \
         [ladder_figure c1_to_cf_share_A -rf 100] [ladder_figure c1_to_cf_share_B -rf 100]
} -result {{1.000 0.0100} {2.500 0.0250} 0.0300 0.0500}

test access-ladder-6 {a ladder replaces the rows from R_B to the gates} -body {
    set ladder_figures [figures [lindex [access $ladder] 1]]
    set core_figures [figures [lindex [access $core] 1]]
    list [dict exists $ladder_figures rb_pgate_A] [dict exists $ladder_figures cf_pgate_A] \
         [dict exists $core_figures cf_pgate_A] [dict exists $core_figures c1_to_cf_A] \
         [dict exists $core_figures pa_wiring_ff]
} -result {0 1 0 0 0}

# ---------------------------------------------------------------- ladder limit
test access-ladder-limit-1 {C_1 to C_F just below the limit passes, side B worse} -body {
    lindex [access $ladder -rb 200 -rf 101 -limit 0.05] 0
} -result 0

test access-ladder-limit-2 {C_1 to C_F just above the limit fails on side B} -body {
    last_line [access $ladder -rb 200 -rf 99 -limit 0.05]
} -result {1 {access: c1_to_cf_B = 5.000 ohm reaches 0.05 x R_F = 4.950 ohm}}

test access-ladder-limit-3 {C_1 to C_F just below the limit passes, side A worse} -body {
    lindex [access [ladder_side_a] -rb 200 -rf 121 -limit 0.05] 0
} -result 0

test access-ladder-limit-4 {C_1 to C_F just above the limit fails on side A} -body {
    last_line [access [ladder_side_a] -rb 200 -rf 119 -limit 0.05]
} -result {1 {access: c1_to_cf_A = 6.000 ohm reaches 0.05 x R_F = 5.950 ohm}}

test access-ladder-limit-5 {both sections above the limit are named} -body {
    last_line [access $ladder -rb 100 -rf 99 -limit 0.05]
} -result {1 {access: pin_to_c1_B = 7.000 ohm reaches 0.05 x R_B = 5.000 ohm, c1_to_cf_B = 5.000 ohm reaches 0.05 x R_F = 4.950 ohm}}

test access-ladder-limit-6 {a limit on a ladder needs R_F} -body {
    access $ladder -rb 200 -limit 0.05
} -result {1 {access: -limit needs -rf on a ladder}}

test access-ladder-limit-7 {the limit takes R_F from the sizing file} -body {
    list [lindex [access $ladder -limit 0.05 -sizing [ladder_sizing predicted_rf_ohm 101]] 0] \
        [last_line [access $ladder -limit 0.05 -sizing [ladder_sizing predicted_rf_ohm 99]]] \
        [lindex [access $ladder -limit 0.05 -rf 101 -sizing [ladder_sizing predicted_rf_ohm 99]] 0]
} -result {0 {1 {access: c1_to_cf_B = 5.000 ohm reaches 0.05 x R_F = 4.950 ohm}} 0}

# ---------------------------------------------------------------- ladder allowances
test access-ladder-sizing-1 {paths and wiring equal to the allowances pass} -body {
    lassign [access $ladder -sizing [ladder_sizing]] status output
    list $status [lsearch -inline [split $output \n] rf_path*] [lindex [split $output \n] end]
} -result {0 {rf_path = 5.000 ohm against the allowance 5.000 ohm} {gb wiring = 24.00 fF against the allowance 22.00 fF}}

test access-ladder-sizing-2 {R_F path 23% above its allowance passes, 27% fails} -body {
    list [lindex [access $ladder -sizing [ladder_sizing predicted_rf_path_ohm 4.05]] 0] \
        [last_line [access $ladder -sizing [ladder_sizing predicted_rf_path_ohm 3.95]]]
} -result {0 {1 {access: rf path beyond 25% of the sizing tool's allowance}}}

test access-ladder-sizing-3 {the worse R_F side is held, side A worse} -body {
    set sizing [ladder_sizing predicted_rf_path_ohm 4.6]
    list [lindex [access $ladder -sizing $sizing] 0] [last_line [access [ladder_side_a] -sizing $sizing]]
} -result {0 {1 {access: rf path beyond 25% of the sizing tool's allowance}}}

test access-ladder-sizing-4 {pa 24.6% above the gate allowance passes, 25.4% fails} -body {
    list [lindex [access $ladder -sizing [ladder_sizing predicted_gate_wiring_ff 32.1]] 0] \
        [last_line [access $ladder -sizing [ladder_sizing predicted_gate_wiring_ff 31.9]]]
} -result {0 {1 {access: pa wiring beyond 25% of the sizing tool's allowance}}}

test access-ladder-sizing-5 {pb 24.8% below the gate allowance passes, 25.2% fails} -body {
    list [lindex [access $ladder -sizing [ladder_sizing predicted_gate_wiring_ff 39.9]] 0] \
        [last_line [access $ladder -sizing [ladder_sizing predicted_gate_wiring_ff 40.1]]]
} -result {0 {1 {access: pb wiring beyond 25% of the sizing tool's allowance}}}

test access-ladder-sizing-6 {gb 24.4% above the filter allowance passes, 25.7% fails} -body {
    list [lindex [access $ladder -sizing [ladder_sizing predicted_filter_wiring_ff 19.3]] 0] \
        [last_line [access $ladder -sizing [ladder_sizing predicted_filter_wiring_ff 19.1]]]
} -result {0 {1 {access: gb wiring beyond 25% of the sizing tool's allowance}}}

test access-ladder-sizing-7 {ga 24.8% below the filter allowance passes, 25.4% fails} -body {
    list [lindex [access $ladder -sizing [ladder_sizing predicted_filter_wiring_ff 26.6]] 0] \
        [last_line [access $ladder -sizing [ladder_sizing predicted_filter_wiring_ff 26.8]]]
} -result {0 {1 {access: ga wiring beyond 25% of the sizing tool's allowance}}}

# ---------------------------------------------------------------- ladder bad input
test access-ladder-bad-1 {a missing R_F on side A fails} -body {
    access [variant {X2 {}} {} $ladder]
} -result {1 {access: no rppd between ga and pa}}

test access-ladder-bad-2 {a missing R_F on side B fails} -body {
    access [variant {X3 {}} {} $ladder]
} -result {1 {access: no rppd between gb and pb}}

test access-ladder-bad-3 {a missing C_F fails} -body {
    access [variant {X8 {}} {} $ladder]
} -result {1 {access: no cap_cmim between pa and pb}}

test access-ladder-bad-4 {a second C_F fails} -body {
    access [variant {X8 "X8 pa__cf pb__cf cap_cmim\nX22 pa__cf pb__cf cap_cmim"} {} $ladder]
} -result {1 {access: 2 devices for C_F, expected one}}

test access-ladder-bad-5 {a broken R_F path fails} -body {
    access [variant {Rw7 {}} {} $ladder]
} -result {1 {access: c1_rf_A: net ga is broken, ga__c1 is not reached from ga__rf}}

test access-ladder-bad-6 {a ladder against a one-section sizing fails} -body {
    last_line [access $ladder -sizing [sizing_file 180 9 100 3.5]]
} -match glob -result {1 {access: */ladder.spice has a two-section gate filter, */sizing*.tcl has filter_sections 1}}

test access-ladder-bad-7 {a one-section core against a ladder sizing fails} -body {
    last_line [access $core -sizing [ladder_sizing]]
} -match glob -result {1 {access: */core.spice has a one-section gate filter, */sizing*.tcl has filter_sections 2}}

test access-ladder-bad-8 {a sizing without a section count is one section} -body {
    last_line [access $ladder -sizing [ladder_sizing filter_sections {}]]
} -match glob -result {1 {access: */ladder.spice has a two-section gate filter, */sizing*.tcl has filter_sections 1}}

test access-ladder-bad-9 {a garbled section count fails} -body {
    last_line [access $ladder -sizing [ladder_sizing filter_sections 2x]]
} -match glob -result {1 {access: */sizing*.tcl: filter_sections is not 1 or 2: 2x}}

test access-ladder-bad-10 {a garbled R_F allowance fails} -body {
    last_line [access $ladder -sizing [ladder_sizing predicted_rf_path_ohm 5x]]
} -match glob -result {1 {access: */sizing*.tcl: predicted_rf_path_ohm is not a positive number: 5x}}

test access-ladder-bad-11 {a ladder sizing without R_F fails} -body {
    last_line [access $ladder -sizing [ladder_sizing predicted_rf_ohm {}]]
} -match glob -result {1 {access: */sizing*.tcl has no predicted_rf_ohm}}

test access-ladder-bad-12 {a garbled wire value on the R_F path fails} -body {
    last_line [access [variant {Rw17 {Rw17  pb__rf     pb__cf     3x}} {} $ladder]]
} -match glob -result {1 {access: *edit*.spice line * resistor rw17 value '3x' is not a positive number}}

test access-ladder-bad-13 {R_F given for a one-section core fails} -body {
    access $core -rf 100
} -match glob -result {1 {access: -rf needs a ladder, */core.spice has no R_F}}

test access-ladder-bad-14 {a garbled R_F fails} -body {
    access $ladder -rf 1O0
} -result {1 {access: -rf needs a positive number, not 1O0}}

# ---------------------------------------------------------------- ngspice
test access-ngspice-1 {the gate mesh agrees with ngspice} -body {
    set deck [list "gb net alone"]
    foreach line [split [read_file $core] \n] {
        if {[regexp {^Rw\d+\s+gb__} $line]} { lappend deck $line }
    }
    lappend deck "Vsource gb__rb 0 0" "I1 0 gb__g1 0.5" "I2 0 gb__g2 0.5" \
        .control op "let mean = (v(gb__g1)+v(gb__g2))/2" "print mean" .endc .end
    set path [file join $folder mesh.sp]
    write_file $path [join $deck \n]
    regexp -line {^mean = (\S+)} [exec ngspice -b $path 2>@1] -> spice
    list [format %.3f $spice] [figure rb_pgate_B]
} -result {2.924 2.924}

file delete -force $folder
cleanupTests
