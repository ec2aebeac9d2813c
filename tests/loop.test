# ----------------------------------------------------------------------------
# loop.test  loop bench figures on ideal stand-in networks
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set standins [file join $cases loop]
set pi [expr {acos(-1)}]
set f1 [expr {1.0/(2*$pi*sqrt(5e-9*5e-12))}]

# capacitance that resonates with l at f
proc resonant_c {l f} {
    return [expr {1.0/((2*$::pi*$f)**2*$l)}]
}

# runs benches/loop.sp on the stand-ins and returns the printed figures
proc run_loop {parameters {fixture fixture.sp}} {
    global root standins
    set folder [scratch]
    set deck [split [read_file [file join $root benches loop.sp]] \n]

    # The parameters go after the fixture's include, so that they override
    # its defaults.
    set deck [linsert $deck [lsearch -exact $deck .control] ".param $parameters"]
    set lines [list [lindex $deck 0] ".include core_conductance.sp"]
    write_file [file join $folder run.sp] [join [concat $lines [lrange $deck 1 end]] \n]
    file copy [file join $standins core_conductance.sp] $folder
    copy_includes $folder
    if {$fixture ne {}} {
        file copy [file join $standins $fixture] [file join $folder fixture.sp]
    }
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp << {} 2>@1} output]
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
    list [near [dict get $figures ah0] 2.0 0.005] \
         [near [dict get $figures ah0_t] 2.0 0.005] \
         [near [dict get $figures f0_ghz] [expr {$f1/1e9}] 0.001] \
         [near [dict get $figures f_res_ghz] [expr {$f1/1e9}] 0.001] \
         [near [dict get $figures ah0_i] [dict get $figures ah0_t] 0.001]
} -result {1 1 1 1 1}

test loop-1b {T splits into the core and fixture conductances} -body {
    set figures [run_loop [one_tank 2.5m 800]]
    list [near [dict get $figures gneg_ms] 2.5 0.001] \
         [near [dict get $figures gext_ms] 1.25 0.005]
} -result {1 1}

test loop-2 {T scales with the core conductance} -body {
    set figures [run_loop [one_tank 1.5m 800]]
    near [dict get $figures ah0] 1.2 0.005
} -result 1

# A lossy core has no zero-phase crossing with a positive real part, and
# its AH0 at the tank resonance is negative, so loop_gain fails with a value.
test loop-3 {a lossy core prints no wanted crossing and a negative AH0} -body {
    set figures [run_loop [one_tank -2.5m 800]]
    list [dict exists $figures f0_ghz] [dict exists $figures ah0_t] \
         [near [dict get $figures ah0] -2.0 0.005] [expr {[dict get $figures ah_bw] == 0}]
} -result {0 0 1 1}

test loop-4 {a dead core prints no wanted crossing and AH0 of 0} -body {
    set figures [run_loop [one_tank 0 800]]
    list [dict exists $figures f0_ghz] [dict exists $figures ah0_t] \
         [expr {abs([dict get $figures ah0]) < 1e-6}]
} -result {0 0 1}

# ---------------------------------------------------------------- loaded resonance
# The stand-in core of 3 mS with 0.5 pF of its own across the pins drives
# the 800 ohm tank behind 4 nH on each side. The loaded resonance is where
# Im Y_ext = -omega C_core, found here by bisection, and AH0 is gn over Re
# Y_ext there. Re T at T's own zero-phase crossing reads 2.69, 18% low.
proc fixture_admittance {f rp lp cp ls} {
    set omega [expr {2*$::pi*$f}]
    set tank_re [expr {1.0/$rp}]
    set tank_im [expr {$omega*$cp - 1.0/($omega*$lp)}]
    set magnitude [expr {$tank_re**2 + $tank_im**2}]
    set z_re [expr {$tank_re/$magnitude}]
    set z_im [expr {-$tank_im/$magnitude + 2*$omega*$ls}]
    set magnitude [expr {$z_re**2 + $z_im**2}]
    return [list [expr {$z_re/$magnitude}] [expr {-$z_im/$magnitude}]]
}

proc loaded_resonance {gn ccore rp lp cp ls} {
    set low 0.7e9
    set high 1.2e9
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high)/2}]
        lassign [fixture_admittance $middle $rp $lp $cp $ls] g_ext b_ext
        if {$b_ext + 2*$::pi*$middle*$ccore < 0} { set low $middle } else { set high $middle }
    }
    lassign [fixture_admittance $low $rp $lp $cp $ls] g_ext
    return [list $low [expr {$gn/$g_ext}]]
}

set bondwired "gn=3m ccore=0.5p vsa=0.3 vsb=0.25 rp=800 lp=5n cp=5p ls=4n"

test resonance-1 {AH0 is gn over the fixture's conductance at the loaded resonance} -body {
    lassign [loaded_resonance 3e-3 0.5e-12 800 5e-9 5e-12 4e-9] f_res expected
    set figures [run_loop $bondwired bondwired.sp]
    list [near [dict get $figures ah0] $expected 0.003] \
         [near [dict get $figures f_res_ghz] [expr {$f_res/1e9}] 0.001] \
         [near [dict get $figures gneg_res_ms] 3.0 0.001] \
         [near [dict get $figures ah0] 3.263 0.005]
} -result {1 1 1 1}

test resonance-2 {Re T at the zero-phase crossing reads below R_p/R_N} -body {
    set figures [run_loop $bondwired bondwired.sp]
    list [near [dict get $figures ah0_t] 2.691 0.005] \
         [expr {[dict get $figures f0_ghz] > 1.03*[dict get $figures f_res_ghz]}]
} -result {1 1}

# Linear interpolation across the peak of Re T reads ah0_t 0.3% low.
test resonance-3 {without its capacitance the core reads alike both ways} -body {
    lassign [loaded_resonance 3e-3 0 800 5e-9 5e-12 4e-9] f_res expected
    set figures [run_loop "gn=3m vsa=0.3 vsb=0.25 rp=800 lp=5n cp=5p ls=4n" bondwired.sp]
    list [near [dict get $figures ah0] $expected 0.001] \
         [near [dict get $figures ah0_t] $expected 0.005]
} -result {1 1}

# ---------------------------------------------------------------- tail voltage
test tail-1 {vtail_mv takes the lower tail node, SB lower} -body {
    expr {[dict get [run_loop [one_tank 2.5m 800 0.30 0.25]] vtail_mv] == 250}
} -result 1

test tail-2 {vtail_mv takes the lower tail node, SA lower} -body {
    expr {[dict get [run_loop [one_tank 2.5m 800 0.25 0.30]] vtail_mv] == 250}
} -result 1

# ---------------------------------------------------------------- bond-wire mode
# three tanks, each given as {f r l}
proc tanks {first second third} {
    set parameters "gn=2.5m vsa=0.3 vsb=0.25"
    set i 1
    foreach tank [list $first $second $third] {
        lassign $tank f r l
        append parameters " l$i=$l c$i=[resonant_c $l $f] r$i=$r"
        incr i
    }
    return $parameters
}

set wanted  [list $f1 800 5e-9]
set shorted {5e9 1m 0.5e-9}

test bw-1 {ah_bw is the larger crossing, 3 GHz tank larger} -body {
    set figures [run_loop [tanks $wanted {3e9 200 0.5e-9} {5e9 120 0.5e-9}]]
    list [near [dict get $figures ah_bw] 0.5 0.05] \
         [near [dict get $figures f_bw_ghz] 3.0 0.03] \
         [near [dict get $figures ah0] 2.0 0.05] \
         [near [dict get $figures f_res_ghz] [expr {$f1/1e9}] 0.01]
} -result {1 1 1 1}

test bw-2 {ah_bw is the larger crossing, 5 GHz tank larger} -body {
    set figures [run_loop [tanks $wanted {3e9 120 0.5e-9} {5e9 200 0.5e-9}]]
    list [near [dict get $figures ah_bw] 0.5 0.05] \
         [near [dict get $figures f_bw_ghz] 5.0 0.03]
} -result {1 1}

test bw-3 {a crossing at 1.9 GHz counts} -body {
    set figures [run_loop [tanks $wanted {1.9e9 200 0.5e-9} $shorted]]
    list [near [dict get $figures ah_bw] 0.5 0.03] \
         [near [dict get $figures f_bw_ghz] 1.9 0.01]
} -result {1 1}

# The 0.6 GHz tanks take 2 nH. With 0.5 nH their Q is near 100, and the grid
# reads the peak up to 6 % low.
# The loaded resonance nearest the wanted crossing is taken, with the other
# tank's resonance above it in bw-1 and below it here.
test bw-4 {a crossing at 0.6 GHz, below the wanted mode, counts} -body {
    set figures [run_loop [tanks $wanted {0.6e9 200 2e-9} $shorted]]
    list [near [dict get $figures ah_bw] 0.5 0.03] \
         [near [dict get $figures f_bw_ghz] 0.6 0.01] \
         [near [dict get $figures f0_ghz] [expr {$f1/1e9}] 0.001] \
         [near [dict get $figures f_res_ghz] [expr {$f1/1e9}] 0.01] \
         [near [dict get $figures ah0] 2.0 0.05]
} -result {1 1 1 1 1}

test bw-5 {ah_bw is the larger crossing, 0.6 GHz tank larger} -body {
    set figures [run_loop [tanks $wanted {0.6e9 200 2e-9} {3e9 120 0.5e-9}]]
    list [near [dict get $figures ah_bw] 0.5 0.03] \
         [near [dict get $figures f_bw_ghz] 0.6 0.01]
} -result {1 1}

test bw-6 {ah_bw is the larger crossing, 3 GHz tank larger than 0.6 GHz} -body {
    set figures [run_loop [tanks $wanted {0.6e9 120 2e-9} {3e9 200 0.5e-9}]]
    list [near [dict get $figures ah_bw] 0.5 0.03] \
         [near [dict get $figures f_bw_ghz] 3.0 0.01]
} -result {1 1}

test bw-7 {without a wanted mode a 3 GHz crossing is f0 and ah_bw at once} -body {
    set figures [run_loop [tanks {1e9 1m 5e-9} {3e9 200 0.5e-9} $shorted]]
    list [near [dict get $figures ah_bw] 0.5 0.03] \
         [near [dict get $figures f_bw_ghz] 3.0 0.01] \
         [near [dict get $figures f0_ghz] 3.0 0.01]
} -result {1 1 1}

# ---------------------------------------------------------------- window edges
# A second tank 2 % inside and outside 0.8 and 1.25 times f1. The wanted
# tank's reactance pulls its crossing and lowers Re T there; 2 nH and 400 ohm
# hold the pull under 0.6 % and Re T near 1, with a peak the grid resolves.
proc edge_tank {ratio} {
    tanks $::wanted [list [expr {$ratio*$::f1}] 400 2e-9] $::shorted
}

test window-1 {a crossing at 1.225 f0 lies inside the window} -body {
    set figures [run_loop [edge_tank 1.225]]
    list [near [dict get $figures f0_ghz] [expr {$f1/1e9}] 0.001] \
         [expr {[dict get $figures ah_bw] == 0}]
} -result {1 1}

test window-2 {a crossing at 1.275 f0 counts} -body {
    set figures [run_loop [edge_tank 1.275]]
    list [near [dict get $figures f_bw_ghz] [expr {1.275*$f1/1e9}] 0.01] \
         [near [dict get $figures ah_bw] 1.0 0.03]
} -result {1 1}

test window-3 {a crossing at 0.816 f0 lies inside the window} -body {
    set figures [run_loop [edge_tank 0.816]]
    list [near [dict get $figures f0_ghz] [expr {$f1/1e9}] 0.001] \
         [expr {[dict get $figures ah_bw] == 0}]
} -result {1 1}

test window-4 {a crossing at 0.784 f0 counts} -body {
    set figures [run_loop [edge_tank 0.784]]
    list [near [dict get $figures f_bw_ghz] [expr {0.784*$f1/1e9}] 0.01] \
         [near [dict get $figures ah_bw] 1.0 0.03]
} -result {1 1}

test window-5 {the window follows a wanted mode at 1.15 GHz} -body {
    set figures [run_loop [tanks {1.15e9 800 5e-9} {1.4e9 400 2e-9} $shorted]]
    list [near [dict get $figures f0_ghz] 1.15 0.002] \
         [expr {[dict get $figures ah_bw] == 0}]
} -result {1 1}

test window-6 {the same 1.4 GHz crossing counts next to a wanted mode at f1} -body {
    set figures [run_loop [tanks $wanted {1.4e9 400 2e-9} $shorted]]
    list [near [dict get $figures f_bw_ghz] 1.4 0.01] \
         [near [dict get $figures ah_bw] 1.0 0.03]
} -result {1 1}

# ---------------------------------------------------------------- specified f0
# A 0.5 GHz wanted tank of 10 nH keeps Q near that of the 1 GHz one.
set half [list 0.5e9 800 10e-9]

test spec-1 {a crossing at the specified 0.5 GHz is the wanted mode} -body {
    set figures [run_loop "[tanks $half {1e9 200 2e-9} $shorted] f0=0.5e9"]
    list [near [dict get $figures f0_ghz] 0.5 0.002] \
         [near [dict get $figures ah0] 2.0 0.01] \
         [near [dict get $figures f_bw_ghz] 1.0 0.01] \
         [near [dict get $figures ah_bw] 0.5 0.03]
} -result {1 1 1 1}

test spec-2 {the same network at a specified 1 GHz takes the 1 GHz crossing} -body {
    set figures [run_loop [tanks $half {1e9 200 2e-9} $shorted]]
    list [near [dict get $figures f0_ghz] 1.0 0.01] \
         [near [dict get $figures f_bw_ghz] 0.5 0.002] \
         [near [dict get $figures ah_bw] 2.0 0.01]
} -result {1 1 1}

# single wanted tank at ratio times a specified 0.5 GHz
proc offset_tank {ratio} {
    return "[tanks [list [expr {$ratio*0.5e9}] 800 10e-9] $::shorted $::shorted] f0=0.5e9"
}

test spec-3 {a wanted crossing at 1.24 f0 keeps its window} -body {
    set figures [run_loop [offset_tank 1.24]]
    list [near [dict get $figures f0_ghz] 0.62 0.002] \
         [expr {[dict get $figures ah_bw] == 0}]
} -result {1 1}

test spec-4 {a wanted crossing at 1.26 f0 leaves the window empty} -body {
    set figures [run_loop [offset_tank 1.26]]
    list [near [dict get $figures f0_ghz] 0.63 0.002] \
         [near [dict get $figures f_bw_ghz] 0.63 0.002] \
         [expr {[dict get $figures ah_bw] == [dict get $figures ah0_t]}]
} -result {1 1 1}

test spec-5 {a wanted crossing at 0.81 f0 keeps its window} -body {
    set figures [run_loop [offset_tank 0.81]]
    list [near [dict get $figures f0_ghz] 0.405 0.002] \
         [expr {[dict get $figures ah_bw] == 0}]
} -result {1 1}

test spec-6 {a wanted crossing at 0.79 f0 leaves the window empty} -body {
    set figures [run_loop [offset_tank 0.79]]
    list [near [dict get $figures f0_ghz] 0.395 0.002] \
         [expr {[dict get $figures ah_bw] == [dict get $figures ah0_t]}]
} -result {1 1}

# ---------------------------------------------------------------- bad input
test bad-1 {a missing fixture fails the run} -body {
    run_loop [one_tank 2.5m 800] {}
} -returnCodes error -match glob -result {ngspice failed*}

test bad-2 {a missing parameter fails the run} -body {
    run_loop "gn=2.5m vsa=0.3 vsb=0.25"
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
