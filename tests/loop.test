# ----------------------------------------------------------------------------
# loop.test  loop bench figures on ideal stand-in networks
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set standins [file join $cases loop]
set pi [expr {acos(-1)}]

# capacitance that resonates with l at f
proc resonant_c {l f} {
    return [expr {1.0/((2*$::pi*$f)**2*$l)}]
}

# runs benches/loop.sp on the stand-ins and returns the printed figures
proc run_loop {parameters {fixture fixture.sp}} {
    global root standins
    set folder [scratch]
    set deck [split [read_file [file join $root benches loop.sp]] \n]
    set title [lindex $deck 0]
    set lines [list $title ".include core_conductance.sp" ".param $parameters"]
    write_file [file join $folder run.sp] [join [concat $lines [lrange $deck 1 end]] \n]
    file copy [file join $standins core_conductance.sp] $folder
    if {$fixture ne {}} {
        file copy [file join $standins $fixture] [file join $folder fixture.sp]
    }
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp << {} 2>@1} output]
    cd $here
    file delete -force $folder
    if {$status} {
        error "ngspice failed: [lindex [split [string trim $output] \n] end]"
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

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

# single tank at f1 with r1, the other two tanks shorted by 1 mohm
proc one_tank {gn r1 {vsa 0.3} {vsb 0.25}} {
    set c [resonant_c 0.5e-9 3e9]
    return "gn=$gn vsa=$vsa vsb=$vsb r1=$r1 l2=0.5n c2=$c r2=1m l3=0.5n c3=$c r3=1m"
}

# ---------------------------------------------------------------- wanted mode
# Linear interpolation over the 0.23 % grid step reads a Q = 25 peak up to
# 0.3 % low, so ah0 is held to 0.5 %.
test loop-1 {T equals gn Rp exactly at the tank resonance} -body {
    set figures [run_loop [one_tank 2.5m 800]]
    set f1 [expr {1e-9/(2*$pi*sqrt(5e-9*5e-12))}]
    list [near [dict get $figures ah0] 2.0 0.005] \
         [near [dict get $figures f0_ghz] $f1 0.001] \
         [near [dict get $figures ah0_i] [dict get $figures ah0] 0.001]
} -result {1 1 1}

test loop-1b {T splits into the core and fixture conductances} -body {
    set figures [run_loop [one_tank 2.5m 800]]
    list [near [dict get $figures gneg_ms] 2.5 0.001] \
         [near [dict get $figures gext_ms] 1.25 0.005]
} -result {1 1}

test loop-2 {T scales with the core conductance} -body {
    set figures [run_loop [one_tank 1.5m 800]]
    near [dict get $figures ah0] 1.2 0.005
} -result 1

test loop-3 {a lossy core prints no wanted mode} -body {
    set figures [run_loop [one_tank -2.5m 800]]
    list [dict exists $figures f0_ghz] [dict exists $figures ah0] [expr {[dict get $figures ah_bw] == 0}]
} -result {0 0 1}

test loop-4 {a dead core prints no wanted mode} -body {
    set figures [run_loop [one_tank 0 800]]
    list [dict exists $figures f0_ghz] [dict exists $figures ah0]
} -result {0 0}

# ---------------------------------------------------------------- tail voltage
test tail-1 {vtail_mv takes the lower tail node, SB lower} -body {
    expr {[dict get [run_loop [one_tank 2.5m 800 0.30 0.25]] vtail_mv] == 250}
} -result 1

test tail-2 {vtail_mv takes the lower tail node, SA lower} -body {
    expr {[dict get [run_loop [one_tank 2.5m 800 0.25 0.30]] vtail_mv] == 250}
} -result 1

# ---------------------------------------------------------------- bond-wire mode
# tanks at 1, 3 and 5 GHz, 0.5 nH each above 1 GHz
proc three_tanks {r2 r3} {
    set c2 [resonant_c 0.5e-9 3e9]
    set c3 [resonant_c 0.5e-9 5e9]
    return "gn=2.5m vsa=0.3 vsb=0.25 r1=800 l2=0.5n c2=$c2 r2=$r2 l3=0.5n c3=$c3 r3=$r3"
}

test bw-1 {ah_bw is the larger crossing, 3 GHz tank larger} -body {
    set figures [run_loop [three_tanks 200 120]]
    list [near [dict get $figures ah_bw] 0.5 0.05] \
         [near [dict get $figures f_bw_ghz] 3.0 0.03] \
         [near [dict get $figures ah0] 2.0 0.05]
} -result {1 1 1}

test bw-2 {ah_bw is the larger crossing, 5 GHz tank larger} -body {
    set figures [run_loop [three_tanks 120 200]]
    list [near [dict get $figures ah_bw] 0.5 0.05] \
         [near [dict get $figures f_bw_ghz] 5.0 0.03]
} -result {1 1}

# a lone tank just below and just above the 2 GHz edge
proc edge_tank {f} {
    set c2 [resonant_c 0.5e-9 $f]
    set c3 [resonant_c 0.5e-9 5e9]
    return "gn=2.5m vsa=0.3 vsb=0.25 r1=1m l2=0.5n c2=$c2 r2=200 l3=0.5n c3=$c3 r3=1m"
}

test edge-1 {a crossing at 1.98 GHz is the wanted mode, not the bond-wire mode} -body {
    set figures [run_loop [edge_tank 1.98e9]]
    list [near [dict get $figures f0_ghz] 1.98 0.002] [expr {[dict get $figures ah_bw] == 0}]
} -result {1 1}

test edge-2 {a crossing at 2.02 GHz counts as the bond-wire mode} -body {
    set figures [run_loop [edge_tank 2.02e9]]
    list [near [dict get $figures f_bw_ghz] 2.02 0.002] [near [dict get $figures ah_bw] 0.5 0.01]
} -result {1 1}

# ---------------------------------------------------------------- bad input
test bad-1 {a missing fixture fails the run} -body {
    run_loop [one_tank 2.5m 800] {}
} -returnCodes error -match glob -result {ngspice failed*}

test bad-2 {a missing parameter fails the run} -body {
    run_loop "gn=2.5m vsa=0.3 vsb=0.25"
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
