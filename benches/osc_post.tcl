#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# osc_post.tcl  figures of the osc bench from its waveforms
# ----------------------------------------------------------------------------
# usage: tclsh benches/osc_post.tcl ?-dir RUN_FOLDER? ?-tank TANK_SP? ?-temp CELSIUS?
#
# signoff starts the script in the project's root with SIGNOFF_DIR set to the
# run folder and SIGNOFF_TEMP to the corner's temperature. The waveforms
# start at the supply ramp, at time zero.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] kiltank]
package require kiltank

namespace eval osc_post {
    variable window     200e-9
    variable span       10
    variable band       {0.8 1.2}
    variable skip       0.1
    variable clearance  0.03
    variable swing_min  0.1
    variable ripple_max 0.05
    variable settled    0.9
    variable lobe       2
}

proc osc_post::fail {message} {
    puts stderr "osc_post: $message"
    exit 1
}

# ---------------------------------------------------------------- inputs
# The specified wanted frequency, tank and offset, from the .csparam lines
# of tank.sp, as a dict by vector name.
proc osc_post::specified {path} {
    if {![file readable $path]} {
        error "no tank file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach name {f0_hz lp_h rp_ohm offset_hz} {
        if {![regexp -line "^\\.csparam\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]
                || ![string is double -strict $value] || $value <= 0} {
            error "$path holds no positive .csparam $name"
        }
        dict set result $name $value
    }
    return $result
}

# The figures that the deck took before its transient, as "name = value"
# lines, as a dict.
proc osc_post::read_loop {path} {
    if {![file exists $path]} {
        error "no loop file $path: the deck found no wanted crossing"
    }
    set channel [open $path r]
    set number 0
    set result [dict create]
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq {}} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            close $channel
            error "$path line $number: cannot parse '$line'"
        }
        dict set result $name $value
    }
    close $channel
    return $result
}

# Columns time, pins, tank and idd, as wrdata writes them with wr_vecnames
# and wr_singlescale.
proc osc_post::read_waves {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set number 0
    set times {}
    set pins {}
    set tank {}
    set idd {}
    while {[gets $channel line] >= 0} {
        incr number
        if {$number == 1} {
            if {[regexp -all -inline {\S+} $line] ne {time pins tank idd}} {
                close $channel
                error "$path line 1: expected the header 'time pins tank idd'"
            }
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            close $channel
            error "$path line $number: cannot parse '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "$path line $number: cannot parse '$line'"
            }
        }
        lassign $fields time pin across current
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            close $channel
            error "$path line $number: time $time does not rise"
        }
        lappend times $time
        lappend pins $pin
        lappend tank $across
        lappend idd $current
    }
    close $channel
    if {[llength $times] == 0} {
        error "$path holds no waveform"
    }
    if {[lindex $times 0] != 0} {
        error "$path starts at [lindex $times 0] s, not at the supply ramp"
    }
    return [dict create time $times pins $pins tank $tank idd $idd]
}

# ---------------------------------------------------------------- spectrum
# Radix-2 transform of the real list x, whose length is a power of two, as
# the two lists {re im}.
proc osc_post::fft {x} {
    set n [llength $x]
    set bits 0
    while {(1 << $bits) < $n} {
        incr bits
    }
    set order {}
    for {set i 0} {$i < $n} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$i & (1 << $b)} {
                set reversed [expr {$reversed | (1 << ($bits - 1 - $b))}]
            }
        }
        lappend order $reversed
    }
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        lset re [lindex $order $i] [lindex $x $i]
    }
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $k} {$start < $n} {incr start $size} {
                set j [expr {$start + $half}]
                set ar [lindex $re $start]
                set ai [lindex $im $start]
                set br [lindex $re $j]
                set bi [lindex $im $j]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                lset re $start [expr {$ar + $tr}]
                lset im $start [expr {$ai + $ti}]
                lset re $j [expr {$ar - $tr}]
                lset im $j [expr {$ai - $ti}]
            }
        }
    }
    return [list $re $im]
}

# Cubic interpolation of (times, values) through the four nearest points,
# onto count points from start, spaced by step. Linear interpolation of the
# simulator's 10 ps points would leave error tones near -65 dBc.
proc osc_post::resample {times values start step count} {
    set result {}
    set index 1
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $step}]
        while {$index < $last - 2 && [lindex $times [expr {$index + 1}]] <= $t} {
            incr index
        }
        set sum 0.0
        for {set i [expr {$index - 1}]} {$i <= $index + 2} {incr i} {
            set weight 1.0
            set ti [lindex $times $i]
            for {set j [expr {$index - 1}]} {$j <= $index + 2} {incr j} {
                if {$j != $i} {
                    set tj [lindex $times $j]
                    set weight [expr {$weight * ($t - $tj) / ($ti - $tj)}]
                }
            }
            set sum [expr {$sum + $weight * [lindex $values $i]}]
        }
        lappend result $sum
    }
    return $result
}

# Power of each bin from 0 to half the rate, of a Hann-windowed record.
proc osc_post::power {samples} {
    set n [llength $samples]
    set pi [expr {acos(-1)}]
    set windowed {}
    set k 0
    foreach value $samples {
        lappend windowed [expr {$value * 0.5 * (1.0 - cos(2.0 * $pi * $k / $n))}]
        incr k
    }
    lassign [fft $windowed] re im
    set result {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        lappend result [expr {[lindex $re $k]**2 + [lindex $im $k]**2}]
    }
    return $result
}

# A line's power is the sum over the Hann main lobe, which holds a tone's
# power within 0.1 dB wherever it falls between two bins.
proc osc_post::line {power k} {
    variable lobe
    set sum 0.0
    set top [expr {[llength $power] - 1}]
    for {set i [expr {$k - $lobe}]} {$i <= $k + $lobe} {incr i} {
        if {$i >= 0 && $i <= $top} {
            set sum [expr {$sum + [lindex $power $i]}]
        }
    }
    return $sum
}

# The strongest line among the peaks (bins above both neighbours) for which
# the command prefix eligible returns true, as {bin line_power}. A Hann
# tone's skirt falls away from its peak, so a line left out by eligible
# cannot come back through its own skirt.
proc osc_post::strongest {power eligible} {
    set best -1
    set best_power -1.0
    set last [expr {[llength $power] - 2}]
    for {set k 1} {$k <= $last} {incr k} {
        set p [lindex $power $k]
        if {$p < [lindex $power [expr {$k - 1}]] || $p < [lindex $power [expr {$k + 1}]]} {
            continue
        }
        if {![{*}$eligible $k]} {
            continue
        }
        set sum [line $power $k]
        if {$sum > $best_power} {
            set best $k
            set best_power $sum
        }
    }
    return [list $best $best_power]
}

# Frequency of a tone in bins, from the ratio of the peak bin and its larger
# neighbour, which is exact for a Hann window.
proc osc_post::refine {power k} {
    set peak [expr {sqrt([lindex $power $k])}]
    set below [expr {sqrt([lindex $power [expr {$k - 1}]])}]
    set above [expr {sqrt([lindex $power [expr {$k + 1}]])}]
    if {$above >= $below} {
        return [expr {$k + (2.0 * $above - $peak) / ($peak + $above)}]
    }
    return [expr {$k - (2.0 * $below - $peak) / ($peak + $below)}]
}

proc osc_post::in_band {low high resolution k} {
    set f [expr {$k * $resolution}]
    return [expr {$f >= $low && $f <= $high}]
}

proc osc_post::above {floor resolution k} {
    return [expr {$k * $resolution > $floor}]
}

proc osc_post::off_harmonics {floor resolution carrier k} {
    variable clearance
    set f [expr {$k * $resolution}]
    if {$f <= $floor} {
        return 0
    }
    set order [expr {max(1, round($f / $carrier))}]
    foreach n [list [expr {$order - 1}] $order [expr {$order + 1}]] {
        if {$n >= 1 && abs($f - $n * $carrier) <= $clearance * $n * $carrier} {
            return 0
        }
    }
    return 1
}

# ---------------------------------------------------------------- envelope
# The peak of |v| in each half cycle between zero crossings, as a list of
# {time peak}. A parabola through the largest sample and its neighbours
# places the crest between the simulator's points.
proc osc_post::envelope {times values} {
    set result {}
    set sign 0
    set peak -1
    set count [llength $values]
    for {set k 0} {$k < $count} {incr k} {
        set v [lindex $values $k]
        set s [expr {$v > 0 ? 1 : ($v < 0 ? -1 : 0)}]
        if {$s != 0 && $s != $sign} {
            if {$sign != 0} {
                lappend result [crest $times $values $peak]
            }
            set sign $s
            set peak $k
        }
        if {$peak < 0 || abs($v) > abs([lindex $values $peak])} {
            set peak $k
        }
    }
    return $result
}

proc osc_post::crest {times values k} {
    set t1 [lindex $times $k]
    set v1 [expr {abs([lindex $values $k])}]
    if {$k == 0 || $k == [llength $values] - 1} {
        return [list $t1 $v1]
    }
    set t0 [lindex $times [expr {$k - 1}]]
    set t2 [lindex $times [expr {$k + 1}]]
    set v0 [expr {abs([lindex $values [expr {$k - 1}]])}]
    set v2 [expr {abs([lindex $values [expr {$k + 1}]])}]
    set slope0 [expr {($v1 - $v0) / ($t1 - $t0)}]
    set slope1 [expr {($v2 - $v1) / ($t2 - $t1)}]
    set curvature [expr {($slope1 - $slope0) / ($t2 - $t0)}]
    if {$curvature >= 0} {
        return [list $t1 $v1]
    }
    # vertex of v0 + slope0 (t - t0) + curvature (t - t0) (t - t1)
    # A neighbour across a zero crossing, or values at the rounding floor
    # before the supply ramp, can put the vertex far outside the three
    # points, and the crest then stays on the sample.
    set t [expr {0.5 * ($t0 + $t1 - $slope0 / $curvature)}]
    if {$t < $t0 || $t > $t2} {
        return [list $t1 $v1]
    }
    set v [expr {$v0 + $slope0 * ($t - $t0) + $curvature * ($t - $t0) * ($t - $t1)}]
    return [list $t [expr {max($v, $v1)}]]
}

# The first time the envelope reaches level, between two peaks.
proc osc_post::reach {peaks level} {
    set previous {}
    foreach pair $peaks {
        lassign $pair t v
        if {$v >= $level} {
            if {$previous eq ""} {
                return $t
            }
            lassign $previous t0 v0
            return [expr {$t0 + ($t - $t0) * ($level - $v0) / ($v - $v0)}]
        }
        set previous $pair
    }
    error "the envelope never reaches [format %.1f [expr {1e3 * $level}]] mV"
}

# The peaks of a list of {time peak} from start on.
proc osc_post::after_start {peaks start} {
    set result {}
    foreach pair $peaks {
        if {[lindex $pair 0] >= $start} {
            lappend result [lindex $pair 1]
        }
    }
    return $result
}

# Mean of values over times from start by the trapezoidal rule.
proc osc_post::mean {times values start} {
    set area 0.0
    set t0 {}
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        if {$t0 ne ""} {
            set area [expr {$area + 0.5 * ($v + $v0) * ($t - $t0)}]
        }
        set t0 $t
        set v0 $v
    }
    return [expr {$area / ([lindex $times end] - $start)}]
}

# ---------------------------------------------------------------- figures
# Figures as a dict, and in problems the reasons why the run must fail.
proc osc_post::figures {waves f0} {
    variable window
    variable span
    variable band
    variable skip
    variable swing_min
    variable ripple_max
    variable settled

    set times [dict get $waves time]
    set stop [lindex $times end]
    set start [expr {$stop - $window}]
    if {$start <= 0} {
        error "the waveforms end at [format %.1f [expr {1e9 * $stop}]] ns, within the [expr {round(1e9 * $window)}] ns window"
    }
    set held 0
    foreach t $times {
        if {$t >= $start} {
            incr held
        }
    }

    # The transform takes the largest power of two that the window holds,
    # and its span must reach ten times f0.
    set needed 1
    while {$needed < 2 * $span * $f0 * $window} {
        set needed [expr {2 * $needed}]
    }
    if {$held < $needed} {
        error "the last [expr {round(1e9 * $window)}] ns hold $held points, and a spectrum to $span f0 needs $needed"
    }
    set points $needed
    while {2 * $points <= $held} {
        set points [expr {2 * $points}]
    }

    # spectra of the pins and of the tank
    set step [expr {$window / $points}]
    set resolution [expr {1.0 / $window}]
    set pins [power [resample $times [dict get $waves pins] $start $step $points]]
    set tank [power [resample $times [dict get $waves tank] $start $step $points]]
    set low [expr {[lindex $band 0] * $f0}]
    set high [expr {[lindex $band 1] * $f0}]
    set floor [expr {2.0 * $f0}]

    # carrier
    lassign [strongest $pins [list osc_post::in_band $low $high $resolution]] bin carrier
    if {$bin < 0 || $carrier <= 0} {
        error "no line between [expr {$low / 1e9}] and [expr {$high / 1e9}] GHz"
    }
    set band_line [expr {[refine $pins $bin] * $resolution}]
    lassign [strongest $tank [list osc_post::in_band $low $high $resolution]] -> tank_carrier

    # parasitic mode
    # A core that runs at another mode leaves only a noise peak in the band,
    # and its real line can fall on that peak's harmonic grid. The strongest
    # line of the pins then stands as f0, and the tones are taken against the
    # in-band line with no harmonic clearance.
    lassign [strongest $pins [list osc_post::above [expr {$skip * $f0}] $resolution]] top_bin
    set parasitic [expr {$top_bin >= 0 && ![in_band $low $high $resolution $top_bin]}]
    if {$parasitic} {
        set fc [expr {[refine $pins $top_bin] * $resolution}]
        set pin_rule [list osc_post::above $floor $resolution]
    } else {
        set fc $band_line
        set pin_rule [list osc_post::off_harmonics $floor $resolution $fc]
    }

    # tones above twice the wanted frequency
    # Twice the specified f0 is the 2 GHz of the spur rows for the reference
    # tank, and follows the tank for other specifications.
    lassign [strongest $tank [list osc_post::above $floor $resolution]] spur_bin spur
    lassign [strongest $pins $pin_rule] pin_bin pin_spur
    if {$spur_bin < 0 || $pin_bin < 0 || $tank_carrier <= 0} {
        error "no line above [expr {$floor / 1e9}] GHz"
    }

    # envelope, swing and start-up
    set peaks [envelope $times [dict get $waves pins]]
    set steady [after_start $peaks $start]
    if {[llength $steady] < 2} {
        error "fewer than two half cycles in the last [expr {round(1e9 * $window)}] ns"
    }
    set swing [expr {[tcl::mathop::+ {*}$steady] / [llength $steady]}]

    # tank swing, from the half-cycle peaks across the tank
    set tank_steady [after_start [envelope $times [dict get $waves tank]] $start]
    set tank_swing 0.0
    if {[llength $tank_steady] >= 2} {
        set tank_swing [expr {[tcl::mathop::+ {*}$tank_steady] / [llength $tank_steady]}]
    }
    set ripple [expr {([tcl::mathfunc::max {*}$steady] - [tcl::mathfunc::min {*}$steady]) / max($swing, 1e-30)}]
    set startup [reach $peaks [expr {$settled * $swing}]]

    set problems {}
    if {$swing < $swing_min} {
        lappend problems "the steady swing is [format %.1f [expr {1e3 * $swing}]] mV, below [format %g [expr {1e3 * $swing_min}]] mV (a dead core)"
    } elseif {$ripple > $ripple_max} {
        lappend problems "the envelope varies by [format %.1f [expr {100 * $ripple}]]% over the last [expr {round(1e9 * $window)}] ns, more than [format %g [expr {100 * $ripple_max}]]% (squegging)"
    }

    set figures [dict create \
        f0_ghz        [expr {$fc / 1e9}] \
        parasitic     $parasitic \
        band_ghz      [expr {$band_line / 1e9}] \
        idd_ma        [expr {1e3 * [mean $times [dict get $waves idd] $start]}] \
        swing_mv      [expr {1e3 * $swing}] \
        tank_mv       [expr {1e3 * $tank_swing}] \
        ripple_pct    [expr {100 * $ripple}] \
        startup_ns    [expr {1e9 * $startup}] \
        spur_dbc      [expr {10 * log10($spur / $tank_carrier)}] \
        spur_ghz      [expr {[refine $tank $spur_bin] * $resolution / 1e9}] \
        spur_pin_dbc  [expr {10 * log10($pin_spur / $carrier)}] \
        spur_pin_ghz  [expr {[refine $pins $pin_bin] * $resolution / 1e9}]]
    return [list $figures $problems]
}

# ---------------------------------------------------------------- phase noise
# Equation 1.22 at the specified offset, with the resonator power from the
# steady tank swing, Q = Rp/(2 pi f0 Lp) at the measured f0, and NF and AH0
# as the deck took them at its wanted crossing. Returns {pres_uw pn_dbchz}.
proc osc_post::leeson {figures loop tank celsius} {
    if {![dict exists $figures tank_mv]} {
        error "no steady tank swing, and the resonator power needs one"
    }
    set tank_v [expr {1e-3 * [dict get $figures tank_mv]}]
    if {$tank_v <= 0} {
        error "the steady tank swing is [format %.3g [expr {1e3 * $tank_v}]] mV, and the resonator power needs a positive one"
    }
    foreach name {ah0 nf} {
        if {![dict exists $loop $name]} {
            error "the deck gave no $name, so the Leeson figure can't be computed"
        }
    }
    set ah0 [dict get $loop ah0]
    set nf [dict get $loop nf]
    if {$ah0 <= 0} {
        error "AH0 is [format %.4g $ah0], not positive"
    }
    if {$nf < 1} {
        error "NF is [format %.4g $nf], below 1, which no core can reach"
    }
    if {![string is double -strict $celsius] || $celsius < -273.15} {
        error "the corner temperature is not a temperature: $celsius"
    }
    set rp [dict get $tank rp_ohm]
    set f0 [expr {1e9 * [dict get $figures f0_ghz]}]
    set power [expr {$tank_v * $tank_v / (2.0 * $rp)}]
    set q [expr {$rp / (2.0 * acos(-1) * $f0 * [dict get $tank lp_h])}]
    set nu [kiltank::resonator::detuning_offset [dict get $tank offset_hz] $f0]
    set pn [kiltank::resonator::leeson $power $nu $q $nf $ah0 [expr {$celsius + 273.15}]]
    return [dict create pres_uw [expr {1e6 * $power}] pn_dbchz $pn]
}

# ---------------------------------------------------------------- main
proc osc_post::main {arguments} {
    set usage "usage: osc_post.tcl ?-dir RUN_FOLDER? ?-tank TANK_SP? ?-temp CELSIUS?"
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set temp [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : ""}]
    set tank [file join build lcosc tank.sp]
    if {[llength $arguments] % 2 != 0} {
        fail $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            -dir    { set dir $value }
            -tank   { set tank $value }
            -temp   { set temp $value }
            default { fail $usage }
        }
    }
    if {$dir eq ""} {
        fail "no run folder: SIGNOFF_DIR is not set and -dir is not given"
    }
    if {$temp eq ""} {
        fail "no corner temperature: SIGNOFF_TEMP is not set and -temp is not given"
    }
    if {[catch {
        set specified [specified $tank]
        set waves [read_waves [file join $dir osc.dat]]
        lassign [figures $waves [dict get $specified f0_hz]] figures problems
        if {[llength $problems] == 0} {
            set loop [read_loop [file join $dir osc_loop.dat]]
            set figures [dict merge $figures [leeson $figures $loop $specified $temp]]
        }
    } message]} {
        fail $message
    }
    dict for {name value} $figures {
        puts [format "%-13s = %.6g" $name $value]
    }
    if {[llength $problems] > 0} {
        fail [join $problems "; "]
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    osc_post::main $argv
}
