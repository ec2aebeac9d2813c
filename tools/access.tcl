#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# access.tcl  wire and via resistance of the core's paths
# ----------------------------------------------------------------------------

set usage "usage: tclsh tools/access.tcl NETLIST ?-rb OHM? ?-ree OHM? ?-rf OHM? ?-limit FRACTION? ?-sizing FILE?"

# An extracted path may differ from the sizing tool's allowance by this share.
set allowance_tolerance 0.25

set model(pmos)      sg13_lv_pmos
set model(nmos)      sg13_lv_nmos
set model(resistor)  rppd
set model(capacitor) cap_cmim

#              pin  gate  ngate  tail  second
set nets(A)   {tp   ga    nga    sa    pa}
set nets(B)   {tn   gb    ngb    sb    pb}

proc fail {message} {
    puts stderr "access: $message"
    exit 1
}

# A plain positive decimal as a double, else empty. Scan it rather than
# hand it to expr, which reads a leading zero as octal.
proc positive {text} {
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} { return {} }
    scan $text %g value
    if {!($value > 0)} { return {} }
    return $value
}

# ---------------------------------------------------------------- arguments
if {[llength $argv] % 2 != 1} { fail $usage }
set netlist_path [lindex $argv 0]
set options [dict create]
foreach {option value} [lrange $argv 1 end] {
    if {$option ni {-rb -ree -rf -limit -sizing}} { fail $usage }
    if {$option eq "-sizing"} {
        dict set options -sizing $value
        continue
    }
    set number [positive $value]
    if {$number eq {}} { fail "$option needs a positive number, not $value" }
    dict set options $option $number
}
# Keys of the sizing file become options, where the command line gives
# none, or allowances. The file is read and never evaluated.
proc take {pairs} {
    global sizing sizing_path options allowances
    foreach {option key} $pairs {
        if {![dict exists $sizing $key]} { fail "$sizing_path has no $key" }
        set number [positive [dict get $sizing $key]]
        if {$number eq {}} { fail "$sizing_path: $key is not a positive number: [dict get $sizing $key]" }
        if {[string index $option 0] eq "-"} {
            if {![dict exists $options $option]} { dict set options $option $number }
        } else {
            dict set allowances $option $number
        }
    }
}

# R_B, R_EE and their path allowances
set allowances [dict create]
if {[dict exists $options -sizing]} {
    set sizing_path [dict get $options -sizing]
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] kiltank]
    package require kiltank
    if {[catch {kiltank::sizing::read_sizing $sizing_path} sizing]} { fail $sizing }
    take {-rb predicted_rb_ohm -ree predicted_ree_ohm
        rb predicted_rb_path_ohm ree predicted_ree_path_ohm
        pin predicted_pin_wiring_ff gate predicted_gate_wiring_ff}
}
if {[dict exists $options -limit] && ![dict exists $options -rb]} {
    fail "-limit needs -rb"
}

# ---------------------------------------------------------------- netlist
proc net_of {node} {
    set end [string first __ $node]
    if {$end < 0} { return $node }
    return [string range $node 0 $end-1]
}

# both directions of a resistor, parallel ones summed
proc connect {net a b conductance} {
    global graph
    foreach {from to} [list $a $b $b $a] {
        set total $conductance
        if {[info exists graph($net)] && [dict exists $graph($net) $from $to]} {
            set total [expr {$total + [dict get $graph($net) $from $to]}]
        }
        dict set graph($net) $from $to $total
    }
}

if {![file isfile $netlist_path]} { fail "no file $netlist_path" }
set channel [open $netlist_path r]
set text [read $channel]
close $channel

# logical lines with their first line number
set lines {}
set number 0
foreach line [split $text \n] {
    incr number
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "*"} continue
    if {[string index $line 0] eq "+" && [llength $lines]} {
        lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        continue
    }
    lappend lines [list $number $line]
}

# Node names are folded to lower case, as ngspice reads them.
set nodes    [dict create]
set devices  {}
set wiring_c [dict create]
set inside  0
foreach entry $lines {
    lassign $entry number line
    set words [regexp -all -inline {\S+} [string tolower $line]]
    set kind [lindex $words 0]
    if {!$inside} {
        if {$kind eq ".subckt"} {
            set inside 1
            foreach port [lrange $words 2 end] { dict set nodes $port 1 }
        }
        continue
    }
    switch -glob -- $kind {
        .ends break
        r* {
            lassign $words name a b value
            set ohms [positive $value]
            if {$ohms eq {}} {
                fail "$netlist_path line $number: resistor $name value '$value' is not a positive number"
            }
            dict set nodes $a 1
            dict set nodes $b 1
            if {$a ne $b && [net_of $a] eq [net_of $b]} {
                connect [net_of $a] $a $b [expr {1.0/$ohms}]
            }
        }
        c* {
            lassign $words name a b value
            set farad [positive $value]
            if {$farad eq {}} {
                fail "$netlist_path line $number: capacitor $name value '$value' is not a positive number"
            }
            foreach node [list $a $b] { dict set nodes $node 1 }
            if {[net_of $a] ne [net_of $b]} {
                foreach net [list [net_of $a] [net_of $b]] {
                    set before [expr {[dict exists $wiring_c $net] ? [dict get $wiring_c $net] : 0.0}]
                    dict set wiring_c $net [expr {$before + $farad}]
                }
            }
        }
        x* {
            set terminals {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend terminals $word
            }
            foreach node [lrange $terminals 0 end-1] { dict set nodes $node 1 }
            lappend devices [list [lindex $terminals end] [lrange $terminals 0 end-1]]
        }
    }
}
if {!$inside} { fail "$netlist_path has no .subckt" }

# ---------------------------------------------------------------- devices
# ends of every two-terminal device between nets a and b, as {end on a, end on b}
proc ends_between {model a b} {
    global devices
    set found {}
    foreach device $devices {
        lassign $device kind terminals
        if {$kind ne $model} continue
        lassign $terminals first second
        if {[net_of $first] eq $a && [net_of $second] eq $b} {
            lappend found [list $first $second]
        } elseif {[net_of $first] eq $b && [net_of $second] eq $a} {
            lappend found [list $second $first]
        }
    }
    return $found
}

proc between {model a b} {
    set found [ends_between $model $a $b]
    if {![llength $found]} { fail "no $model between $a and $b" }
    return $found
}

# Every MOS finger with its gate on one net and a diffusion on another, as
# {drain gate source}. Take the drain by its net: the extractor swaps drain
# and source from finger to finger.
proc fingers {model gate drain} {
    global devices
    set found {}
    foreach device $devices {
        lassign $device kind terminals
        if {$kind ne $model} continue
        lassign $terminals d g s
        if {[net_of $g] ne $gate} continue
        if {[net_of $d] eq $drain} {
            lappend found [list $d $g $s]
        } elseif {[net_of $s] eq $drain} {
            lappend found [list $s $g $d]
        }
    }
    if {![llength $found]} { fail "no $model with its gate on $gate and drain on $drain" }
    return $found
}

proc single {found what} {
    if {[llength $found] != 1} { fail "[llength $found] devices for $what, expected one" }
    return [lindex $found 0]
}

proc column {rows index} {
    lmap row $rows { lindex $row $index }
}

# ---------------------------------------------------------------- sections
# An R_F on either side makes a ladder, so that a ladder short of one R_F
# fails on that device rather than passing as one section.
set sections 1
set units    {}
foreach side {A B} {
    lassign $nets($side) - gate - - second
    if {[llength [ends_between $model(resistor) $gate $second]]} { set sections 2 }
}

if {[dict exists $options -sizing]} {
    set planned 1
    if {[dict exists $sizing filter_sections]} { set planned [dict get $sizing filter_sections] }
    if {$planned ni {1 2}} { fail "$sizing_path: filter_sections is not 1 or 2: $planned" }
    if {$planned != $sections} {
        set found [dict get {1 one-section 2 two-section} $sections]
        fail "$netlist_path has a $found gate filter, $sizing_path has filter_sections $planned"
    }
    if {$sections == 2} {
        take {-rf predicted_rf_ohm rf predicted_rf_path_ohm filter predicted_filter_wiring_ff}
    }

    # units of each C_C, checked against the netlist on every side
    set units 1
    if {[dict exists $sizing cc_units]} { set units [dict get $sizing cc_units] }
    set count [positive $units]
    if {$count eq {} || $count != round($count)} {
        fail "$sizing_path: cc_units is not a count of units: $units"
    }
    set units [expr {round($count)}]
}
if {$sections == 1 && [dict exists $options -rf]} {
    fail "-rf needs a ladder, $netlist_path has no R_F"
}
if {$sections == 2 && [dict exists $options -limit] && ![dict exists $options -rf]} {
    fail "-limit needs -rf on a ladder"
}

# ---------------------------------------------------------------- paths
set kinds {
    pin_rb      rb
    rb_c1       rb
}
if {$sections == 1} {
    lappend kinds \
        rb_cc       rb \
        rb_pgate    rb
} else {
    lappend kinds \
        c1_rf       rf \
        rf_cf       rf \
        cf_cc       rf \
        cf_pgate    rf
}
lappend kinds \
    cc_ngate    rb \
    pin_drain   {} \
    ree_source  ree \
    ree_tail    ree \
    vdd_source  {} \
    vss_source  {}

# path name -> {source sinks}
set paths [dict create]
foreach side {A B} other {B A} {
    lassign $nets($side) pin gate ngate tail second
    lassign $nets($other) other_pin other_gate - other_tail other_second

    # net of C_C and the PMOS gates
    set last $gate
    if {$sections == 2} { set last $second }

    # named devices
    set rb_in  [single [between $model(resistor) $pin $other_gate] "R_B from $pin"]
    set rb_out [single [between $model(resistor) $other_pin $gate] "R_B into $gate"]
    set ree    [single [between $model(resistor) $tail $other_tail] R_EE]
    set cc     [between $model(capacitor) $ngate $last]
    set c1     [between $model(capacitor) $gate $other_gate]

    # C_C can be several units in parallel
    if {$units ne {} && [llength $cc] != $units} {
        fail "C_C on $last counts [llength $cc] cap_cmim, $sizing_path has cc_units $units"
    }

    # fingers
    set pmos   [fingers $model(pmos) $last $pin]
    set pair   [fingers $model(nmos) $ngate $pin]
    set tails  [fingers $model(nmos) vm $tail]

    dict set paths pin_rb_$side     [list $pin               [list [lindex $rb_in 0]]]
    dict set paths rb_c1_$side      [list [lindex $rb_out 1] [column $c1 0]]
    if {$sections == 1} {
        dict set paths rb_cc_$side      [list [lindex $rb_out 1] [column $cc 1]]
        dict set paths rb_pgate_$side   [list [lindex $rb_out 1] [column $pmos 1]]
    } else {
        # second section
        set rf [single [between $model(resistor) $gate $second] "R_F into $second"]
        set cf [lindex [single [between $model(capacitor) $second $other_second] C_F] 0]
        dict set paths c1_rf_$side      [list [lindex $rf 0]     [column $c1 0]]
        dict set paths rf_cf_$side      [list [lindex $rf 1]     [list $cf]]
        dict set paths cf_cc_$side      [list $cf                [column $cc 1]]
        dict set paths cf_pgate_$side   [list $cf                [column $pmos 1]]
    }
    dict set paths cc_ngate_$side   [list [column $cc 0]     [column $pair 1]]
    dict set paths pin_drain_$side  [list $pin               [concat [column $pmos 0] [column $pair 0]]]
    dict set paths ree_source_$side [list [lindex $ree 0]    [column $pair 2]]
    dict set paths ree_tail_$side   [list [lindex $ree 0]    [column $tails 0]]
    dict set paths vdd_source_$side [list vdd                [column $pmos 2]]
    dict set paths vss_source_$side [list vss                [column $tails 2]]
}

# ---------------------------------------------------------------- resistance
# Mean over every pair of sinks of the inverse of the net's conductance
# matrix, source grounded. That equals the mean sink voltage for 1/k A into
# each of the k sinks, so one solve per path does. Several sources, the
# plates of parallel C_C units, are grounded together.
proc resistance {sources sinks} {
    global graph nodes
    foreach source $sources {
        if {![dict exists $nodes $source]} { error "no node $source" }
    }
    set net [net_of [lindex $sources 0]]
    set adjacency [expr {[info exists graph($net)] ? $graph($net) : {}}]

    # the sources' part of the net
    set grounded [dict create]
    foreach source $sources { dict set grounded $source 1 }
    set reached $grounded
    set queue $sources
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {![dict exists $adjacency $node]} continue
        foreach next [dict keys [dict get $adjacency $node]] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }

    # 1/k A into every sink
    set weights [dict create]
    set share [expr {1.0/[llength $sinks]}]
    foreach sink $sinks {
        if {![dict exists $reached $sink]} {
            error "net $net is broken, $sink is not reached from [join $sources {, }]"
        }
        set before [expr {[dict exists $weights $sink] ? [dict get $weights $sink] : 0.0}]
        dict set weights $sink [expr {$before + $share}]
    }
    set load $weights

    # elimination, fewest neighbours first
    set open [dict remove $reached {*}$sources]
    set steps {}
    while {[dict size $open]} {
        set fewest Inf
        foreach node [dict keys $open] {
            set degree [dict size [dict get $adjacency $node]]
            if {$degree < $fewest} {
                set fewest $degree
                set pivot $node
            }
        }
        set neighbours [dict get $adjacency $pivot]
        set total 0.0
        foreach g [dict values $neighbours] { set total [expr {$total + $g}] }
        set current [expr {[dict exists $load $pivot] ? [dict get $load $pivot] : 0.0}]
        lappend steps [list $pivot $total $current $neighbours]

        dict for {i gi} $neighbours {
            if {[dict exists $grounded $i]} continue
            dict unset adjacency $i $pivot
            set before [expr {[dict exists $load $i] ? [dict get $load $i] : 0.0}]
            dict set load $i [expr {$before + $gi*$current/$total}]
            dict for {j gj} $neighbours {
                if {$j eq $i} continue
                set g [expr {$gi*$gj/$total}]
                if {[dict exists $adjacency $i $j]} {
                    set g [expr {$g + [dict get $adjacency $i $j]}]
                }
                dict set adjacency $i $j $g
            }
        }
        dict unset adjacency $pivot
        dict unset open $pivot
    }

    # back substitution
    set voltage [dict create]
    foreach source $sources { dict set voltage $source 0.0 }
    foreach step [lreverse $steps] {
        lassign $step node total current neighbours
        set sum $current
        dict for {next g} $neighbours {
            set sum [expr {$sum + $g*[dict get $voltage $next]}]
        }
        dict set voltage $node [expr {$sum/$total}]
    }

    set figure 0.0
    dict for {sink weight} $weights {
        set figure [expr {$figure + $weight*[dict get $voltage $sink]}]
    }
    return $figure
}

# ---------------------------------------------------------------- report
set ohm [dict create]
foreach {kind reference} $kinds {
    foreach side {A B} {
        set name ${kind}_$side
        lassign [dict get $paths $name] sources sinks
        if {[catch {resistance $sources $sinks} value]} { fail "$name: $value" }
        dict set ohm $name $value
    }
}

# The R_B fed from pin TP drives gate net gb, so pin TP's way to C_1 ends on
# side B's rb_c1 row, and pin TN's on side A's. R_F stays on its own side.
set sums [dict create \
    pin_to_c1_A    [expr {[dict get $ohm pin_rb_A] + [dict get $ohm rb_c1_B]}] \
    pin_to_c1_B    [expr {[dict get $ohm pin_rb_B] + [dict get $ohm rb_c1_A]}]]
if {$sections == 2} {
    foreach side {A B} {
        dict set sums c1_to_cf_$side [expr {[dict get $ohm c1_rf_$side] + [dict get $ohm rf_cf_$side]}]
    }
}
foreach side {A B} {
    dict set sums pair_to_tail_$side [expr {[dict get $ohm ree_source_$side] + [dict get $ohm ree_tail_$side]}]
}

# table
puts [format "%-14s %10s %8s" path ohm share]
foreach {kind reference} $kinds {
    foreach side {A B} {
        set name ${kind}_$side
        set value [dict get $ohm $name]
        set share {}
        if {[dict exists $options -$reference]} {
            set share [format %.4f [expr {$value/[dict get $options -$reference]}]]
        }
        puts [string trimright [format "%-14s %10.3f %8s" $name $value $share]]
    }
}

# sums
puts {}
foreach {name value} $sums {
    puts [format "%s = %.3f" $name $value]
}
set wired {tp tn ga gb}
if {$sections == 2} { lappend wired pa pb }
foreach net $wired {
    set farad [expr {[dict exists $wiring_c $net] ? [dict get $wiring_c $net] : 0.0}]
    puts [format "%s_wiring_ff = %.2f" $net [expr {1e15*$farad}]]
}
foreach {prefix reference} {pin_to_c1 -rb c1_to_cf -rf pair_to_tail -ree} {
    if {![dict exists $options $reference] || ![dict exists $sums ${prefix}_A]} continue
    foreach side {A B} {
        set share [expr {[dict get $sums ${prefix}_$side]/[dict get $options $reference]}]
        puts [format "%s_share_%s = %.4f" $prefix $side $share]
    }
}

# limit on the worse side
if {[dict exists $options -limit]} {
    set breaches {}
    foreach {prefix option reference} {pin_to_c1 -rb R_B c1_to_cf -rf R_F} {
        if {![dict exists $sums ${prefix}_A]} continue
        set worst ${prefix}_A
        if {[dict get $sums ${prefix}_B] > [dict get $sums ${prefix}_A]} { set worst ${prefix}_B }
        set bound [expr {[dict get $options -limit]*[dict get $options $option]}]
        if {[dict get $sums $worst] >= $bound} {
            lappend breaches [format "%s = %.3f ohm reaches %g x %s = %.3f ohm" \
                $worst [dict get $sums $worst] [dict get $options -limit] $reference $bound]
        }
    }
    if {[llength $breaches]} { fail [join $breaches {, }] }
}

# extracted paths against the sizing tool's allowances
if {[dict size $allowances]} {
    set worst [expr {max([dict get $sums pin_to_c1_A], [dict get $sums pin_to_c1_B])}]
    set measured [dict create rb $worst \
        ree [expr {[dict get $ohm ree_source_A] + [dict get $ohm ree_source_B]}]]
    if {$sections == 2} {
        dict set measured rf [expr {max([dict get $sums c1_to_cf_A], [dict get $sums c1_to_cf_B])}]
    }
    set missed {}
    foreach name [dict keys $measured] {
        set value [dict get $measured $name]
        set allowed [dict get $allowances $name]
        puts [format "%s_path = %.3f ohm against the allowance %.3f ohm" $name $value $allowed]
        if {abs($value/$allowed - 1) > $allowance_tolerance} {
            lappend missed "$name path"
        }
    }
    set wiring_groups {pin {tp tn} gate {ga gb}}
    if {$sections == 2} { set wiring_groups {pin {tp tn} gate {pa pb} filter {ga gb}} }
    foreach {kind names} $wiring_groups {
        set allowed [dict get $allowances $kind]
        foreach net $names {
            set value [expr {[dict exists $wiring_c $net] ? 1e15*[dict get $wiring_c $net] : 0.0}]
            puts [format "%s wiring = %.2f fF against the allowance %.2f fF" $net $value $allowed]
            if {abs($value/$allowed - 1) > $allowance_tolerance} {
                lappend missed "$net wiring"
            }
        }
    }
    if {[llength $missed]} {
        fail "[join $missed {, }] beyond [expr {round(100*$allowance_tolerance)}]% of the sizing tool's allowance"
    }
}
