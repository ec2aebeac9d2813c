# ----------------------------------------------------------------------------
# resonator.tcl  second-order resonator algebra in SI units
# ----------------------------------------------------------------------------
namespace eval kiltank::resonator {
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
    variable pi        [expr {acos(-1)}]
    namespace export f0 q_series q_parallel series_to_parallel parallel_to_series \
        detuning detuning_offset transfer tap_ratio tapped_resistance \
        colpitts_h0 colpitts_f0 colpitts_q minimum_power leeson \
        negative_resistance_bipolar negative_resistance_complementary
}

# ---------------------------------------------------------------- arguments
# Every argument is checked by name, so a caller sees which one is wrong.
proc kiltank::resonator::positive {args} {
    foreach {name value} $args {
        if {![string is double -strict $value]} {
            error "$name is not a number: $value"
        }
        if {$value <= 0} {
            error "$name must be positive: $value"
        }
    }
}

proc kiltank::resonator::number {args} {
    foreach {name value} $args {
        if {![string is double -strict $value]} {
            error "$name is not a number: $value"
        }
    }
}

proc kiltank::resonator::kt {temperature} {
    variable boltzmann
    positive temperature $temperature
    return [expr {$boltzmann*$temperature}]
}

# ---------------------------------------------------------------- series and parallel
proc kiltank::resonator::f0 {inductance capacitance} {
    variable pi
    positive inductance $inductance capacitance $capacitance
    return [expr {1.0/(2*$pi*sqrt($inductance*$capacitance))}]
}

# equation 1.8
proc kiltank::resonator::q_series {inductance capacitance resistance} {
    positive inductance $inductance capacitance $capacitance resistance $resistance
    return [expr {sqrt($inductance/$capacitance)/$resistance}]
}

# equation 1.14
proc kiltank::resonator::q_parallel {inductance capacitance resistance} {
    positive inductance $inductance capacitance $capacitance resistance $resistance
    return [expr {$resistance*sqrt($capacitance/$inductance)}]
}

# equations 1.10 and 1.11, returns {R_p L_p}
proc kiltank::resonator::series_to_parallel {resistance inductance q} {
    positive resistance $resistance inductance $inductance q $q
    set factor [expr {1.0 + $q*$q}]
    return [list [expr {$factor*$resistance}] [expr {$factor/($q*$q)*$inductance}]]
}

# inverse of series_to_parallel, returns {R_s L_s}
proc kiltank::resonator::parallel_to_series {resistance inductance q} {
    positive resistance $resistance inductance $inductance q $q
    set factor [expr {1.0 + $q*$q}]
    return [list [expr {$resistance/$factor}] [expr {$q*$q/$factor*$inductance}]]
}

# ---------------------------------------------------------------- detuning and transfer
# equation 1.4
proc kiltank::resonator::detuning {frequency f0} {
    positive frequency $frequency f0 $f0
    return [expr {$frequency/$f0 - $f0/$frequency}]
}

proc kiltank::resonator::detuning_offset {offset f0} {
    positive offset $offset f0 $f0
    return [expr {2.0*$offset/$f0}]
}

# equations 1.5 and 1.12, returns {real imaginary}
proc kiltank::resonator::transfer {h0 q nu} {
    number h0 $h0 nu $nu
    positive q $q
    set denominator [expr {1.0 + ($q*$nu)**2}]
    return [list [expr {$h0/$denominator}] [expr {-$h0*$q*$nu/$denominator}]]
}

# ---------------------------------------------------------------- tapping
proc kiltank::resonator::tap_ratio {c_top c_bottom} {
    positive c_top $c_top c_bottom $c_bottom
    return [expr {double($c_top)/($c_top + $c_bottom)}]
}

# Tapped resistance n^2 Q^2 R_s, which must lie inside equation 1.16.
proc kiltank::resonator::tapped_resistance {resistance q ratio} {
    positive resistance $resistance q $q ratio $ratio
    set tapped [expr {$ratio*$ratio*$q*$q*$resistance}]
    set upper [expr {$q*$q*$resistance}]
    if {$tapped <= $resistance || $tapped >= $upper} {
        error "ratio $ratio puts R_T = $tapped outside $resistance to $upper"
    }
    return $tapped
}

# ---------------------------------------------------------------- two-port (Colpitts)
# equation 1.17
proc kiltank::resonator::colpitts_h0 {resistance c1 c2} {
    positive resistance $resistance c1 $c1 c2 $c2
    set total [expr {double($c1 + $c2)}]
    return [expr {-$resistance*($c1/$total)*($c2/$total)}]
}

# equation 1.19
proc kiltank::resonator::colpitts_f0 {inductance c1 c2} {
    positive inductance $inductance c1 $c1 c2 $c2
    return [f0 $inductance [expr {double($c1)*$c2/($c1 + $c2)}]]
}

# equation 1.18
proc kiltank::resonator::colpitts_q {inductance c1 c2 resistance} {
    variable pi
    positive resistance $resistance
    set omega [expr {2*$pi*[colpitts_f0 $inductance $c1 $c2]}]
    return [expr {$resistance/($omega*$inductance)}]
}

# ---------------------------------------------------------------- power and phase noise
# equation 1.20, with the phase noise in dBc/Hz
proc kiltank::resonator::minimum_power {pn_dbchz nu q nf ah0 temperature} {
    number pn_dbchz $pn_dbchz
    positive nu $nu q $q nf $nf ah0 $ah0
    set energy [kt $temperature]
    return [expr {2*$energy*10**(-$pn_dbchz/10.0)/($nu*$nu)*$nf*$ah0/($q*$q)}]
}

# equation 1.22
proc kiltank::resonator::leeson {power nu q nf ah0 temperature} {
    positive power $power nu $nu q $q nf $nf ah0 $ah0
    set energy [kt $temperature]
    return [expr {10*log10(2*$energy/$power*$nf/($q*$q*$nu*$nu)*$ah0)}]
}

# ---------------------------------------------------------------- negative resistance
# equation 1.21 for a bipolar pair, returns R_N (the impedance is -R_N)
proc kiltank::resonator::negative_resistance_bipolar {r_ee emitter_current temperature} {
    variable charge
    number r_ee $r_ee
    if {$r_ee < 0} {
        error "r_ee must not be negative: $r_ee"
    }
    positive emitter_current $emitter_current
    return [expr {$r_ee + 2*[kt $temperature]/($charge*$emitter_current)}]
}

# Degenerated NMOS pair in parallel with an undegenerated PMOS pair.
proc kiltank::resonator::negative_resistance_complementary {r_ee gm_n gm_p} {
    number r_ee $r_ee
    if {$r_ee < 0} {
        error "r_ee must not be negative: $r_ee"
    }
    positive gm_n $gm_n gm_p $gm_p
    set nmos [expr {$r_ee + 2.0/$gm_n}]
    set pmos [expr {2.0/$gm_p}]
    return [expr {$nmos*$pmos/($nmos + $pmos)}]
}
