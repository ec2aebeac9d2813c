# ----------------------------------------------------------------------------
# osc_post.test  osc bench figures from synthetic waveforms
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set post [file join $root benches osc_post.tcl]
set tank [file join $cases osc_post tank.sp]
source $post

# Waveforms of 300 ns at 20 ps, which give the 200 ns window 10000 points.
# Each tone is {frequency amplitude}, on the pins and across the tank alike
# unless pins_only is given. envelope is a command prefix that returns the
# carrier's amplitude at a time.
proc waves {args} {
    set options [dict merge {
        carrier  {0.97e9 0.6}
        tones    {}
        pins     {}
        envelope {}
        idd      {}
        stop     300e-9
        step     20e-12
    } $args]
    dict with options {}
    lassign $carrier fc amplitude
    set pi [expr {acos(-1)}]
    set count [expr {round($stop / $step)}]
    set times {}
    set pin_values {}
    set tank_values {}
    set currents {}
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        set a [expr {$envelope eq "" ? $amplitude : [{*}$envelope $t]}]
        set v [expr {$a * sin(2 * $pi * $fc * $t)}]
        foreach tone $tones {
            lassign $tone f level
            set v [expr {$v + $level * sin(2 * $pi * $f * $t + 0.3)}]
        }
        set extra 0.0
        foreach tone $pins {
            lassign $tone f level
            set extra [expr {$extra + $level * sin(2 * $pi * $f * $t + 0.7)}]
        }
        lappend times $t
        lappend pin_values [expr {$v + $extra}]
        lappend tank_values $v
        lappend currents [expr {$idd eq "" ? 0.8e-3 : [{*}$idd $t]}]
    }
    return [dict create time $times pins $pin_values tank $tank_values idd $currents]
}

proc write_waves {path waves} {
    set channel [open $path w]
    puts $channel " time              pins              tank              idd"
    foreach t [dict get $waves time] p [dict get $waves pins] v [dict get $waves tank] i [dict get $waves idd] {
        puts $channel [format " %.10e %.10e %.10e %.10e" $t $p $v $i]
    }
    close $channel
}

# the figures, or the problems when there are any
proc judge {waves} {
    lassign [osc_post::figures $waves 1e9] figures problems
    if {[llength $problems] > 0} {
        return $problems
    }
    return $figures
}

proc figure {waves name {digits %.1f}} {
    lassign [osc_post::figures $waves 1e9] figures
    return [format $digits [dict get $figures $name]]
}

# tone of level dBc below a carrier of 0.6 V
proc dbc {level} {
    return [expr {0.6 * 10 ** ($level / 20.0)}]
}

# ---------------------------------------------------------------- carrier
test osc-1 {the carrier is the strongest line near f0, found between bins} -body {
    set waves [waves carrier {0.9731e9 0.6}]
    list [figure $waves f0_ghz %.4f] [figure $waves swing_mv %.0f] [figure $waves idd_ma %.2f]
} -result {0.9731 600 0.80}

test osc-2 {a bond-wire tone stronger than the carrier stands as f0 and reads positive} -body {
    set waves [waves tones [list [list 2.2e9 [dbc 3]]]]
    lassign [osc_post::figures $waves 1e9] figures problems
    list [format %.4f [dict get $figures f0_ghz]] [format %.1f [dict get $figures spur_dbc]] \
        [format %.1f [dict get $figures spur_pin_dbc]] [llength $problems]
} -result {2.2000 3.0 3.0 1}

test osc-1b {a stronger line just outside 1.2 f0 is a parasitic mode and stands as f0} -body {
    set waves [waves tones [list [list 1.21e9 [dbc 6]]]]
    list [figure $waves f0_ghz %.4f] [figure $waves parasitic %d] [figure $waves band_ghz %.4f]
} -result {1.2100 1 0.9700}

test osc-1c {a stronger line just inside 1.2 f0 becomes the carrier} -body {
    set waves [waves tones [list [list 1.19e9 [dbc 6]]]]
    list [figure $waves f0_ghz %.4f] [figure $waves parasitic %d]
} -result {1.1900 0}

test osc-1d {a stronger line just outside 0.8 f0 is a parasitic mode and stands as f0} -body {
    set waves [waves tones [list [list 0.79e9 [dbc 6]]]]
    list [figure $waves f0_ghz %.4f] [figure $waves parasitic %d]
} -result {0.7900 1}

test osc-1e {a stronger line just inside 0.8 f0 becomes the carrier} -body {
    set waves [waves tones [list [list 0.81e9 [dbc 6]]]]
    list [figure $waves f0_ghz %.4f] [figure $waves parasitic %d]
} -result {0.8100 0}

test osc-1f {a stronger line just below 0.1 f0 is left out, one just above is a parasitic mode} -body {
    set below [waves tones [list [list 0.095e9 [dbc 6]]]]
    set above [waves tones [list [list 0.105e9 [dbc 6]]]]
    list [figure $below f0_ghz %.4f] [figure $below parasitic %d] \
        [figure $above f0_ghz %.4f] [figure $above parasitic %d]
} -result {0.9700 0 0.1050 1}

# The core without C_1 ran at 3.28 GHz, and the strongest peak in the band
# was noise 90 dB down at 0.807 GHz, whose fourth harmonic lies within 3% of
# the real line.
test osc-1g {a core at its bond-wire mode fails with the mode as f0 and tones near +90 dBc} -body {
    set waves [waves carrier [list 0.807e9 [dbc -90]] tones [list [list 3.28e9 0.6]]]
    lassign [osc_post::figures $waves 1e9] figures problems
    list [format %.3f [dict get $figures f0_ghz]] [dict get $figures parasitic] \
        [format %.3f [dict get $figures band_ghz]] [format %.0f [dict get $figures spur_pin_dbc]] \
        [format %.0f [dict get $figures spur_dbc]] [format %.2f [dict get $figures spur_pin_ghz]] $problems
} -result {3.280 1 0.807 90 90 3.28 {}}

test osc-1h {a clean carrier with its third harmonic keeps its figures} -body {
    set waves [waves tones [list [list 2.91e9 [dbc -20]]] pins [list [list 4.4e9 [dbc -60]]]]
    list [figure $waves f0_ghz %.4f] [figure $waves parasitic %d] [figure $waves spur_dbc] \
        [figure $waves spur_pin_dbc] [figure $waves spur_pin_ghz %.2f]
} -result {0.9700 0 -20.0 -60.0 4.40}

# ---------------------------------------------------------------- tones
test osc-3 {a tone at -39.5 dBc reads above the -40 dBc limit} -body {
    set waves [waves tones [list [list 2.5123e9 [dbc -39.5]]]]
    list [figure $waves spur_dbc] [figure $waves spur_pin_dbc]
} -result {-39.5 -39.5}

test osc-4 {a tone at -40.5 dBc reads below the -40 dBc limit} -body {
    set waves [waves tones [list [list 2.5123e9 [dbc -40.5]]]]
    list [figure $waves spur_dbc] [figure $waves spur_pin_dbc]
} -result {-40.5 -40.5}

test osc-5 {of two tones the stronger is reported, high one stronger} -body {
    set waves [waves tones [list [list 2.31e9 [dbc -45]] [list 3.7e9 [dbc -42]]]]
    list [figure $waves spur_pin_dbc] [figure $waves spur_pin_ghz %.2f]
} -result {-42.0 3.70}

test osc-6 {of two tones the stronger is reported, low one stronger} -body {
    set waves [waves tones [list [list 2.31e9 [dbc -42]] [list 3.7e9 [dbc -45]]]]
    list [figure $waves spur_pin_dbc] [figure $waves spur_pin_ghz %.2f]
} -result {-42.0 2.31}

test osc-7 {a third harmonic counts across the tank and not at the pins} -body {
    set waves [waves tones [list [list 2.91e9 [dbc -20]]] pins [list [list 4.4e9 [dbc -60]]]]
    list [figure $waves spur_dbc] [figure $waves spur_pin_dbc] [figure $waves spur_pin_ghz %.2f]
} -result {-20.0 -60.0 4.40}

test osc-8 {a tone just outside the 3% clearance of a harmonic counts} -body {
    set waves [waves tones [list [list [expr {3 * 0.97e9 * 1.032}] [dbc -30]]]]
    figure $waves spur_pin_dbc
} -result {-30.0}

test osc-9 {a tone just inside the 3% clearance of a harmonic is left out} -body {
    set waves [waves tones [list [list [expr {3 * 0.97e9 * 1.028}] [dbc -30]]]]
    expr {[figure $waves spur_pin_dbc] < -100}
} -result 1

test osc-10 {a tone just above twice f0 counts, one just below does not} -body {
    set above [waves carrier {0.93e9 0.6} tones [list [list 2.02e9 [dbc -30]]]]
    set below [waves carrier {0.93e9 0.6} tones [list [list 1.98e9 [dbc -30]]]]
    list [figure $above spur_dbc] [expr {[figure $below spur_dbc] < -100}]
} -result {-30.0 1}

# ---------------------------------------------------------------- envelope
proc ramp {from to level t} {
    return [expr {$t <= $from ? 0.0 : ($t >= $to ? $level : $level * ($t - $from) / ($to - $from))}]
}

proc wobble {depth t} {
    return [expr {0.6 * (1 + $depth * sin(2 * acos(-1) * 20e6 * $t))}]
}

test osc-11 {start-up is the first time the envelope reaches 90%} -body {
    set waves [waves envelope {ramp 20e-9 100e-9 0.6}]
    figure $waves startup_ns %.1f
} -result 92.0

test osc-12 {the supply current is the mean over the last 200 ns} -body {
    set waves [waves idd {ramp 0 99e-9 0.8e-3}]
    figure $waves idd_ma %.4f
} -result {0.8000}

test osc-13 {a swing of 99 mV fails as a dead core} -body {
    judge [waves carrier {0.97e9 0.099}]
} -match glob -result {*99.0 mV, below 100 mV (a dead core)*}

test osc-14 {a swing of 101 mV passes} -body {
    figure [waves carrier {0.97e9 0.101}] swing_mv
} -result {101.0}

test osc-15 {an envelope that varies by 5.2% fails as squegging} -body {
    judge [waves envelope {wobble 0.026}]
} -match glob -result {*varies by 5.2%*(squegging)*}

test osc-16 {an envelope that varies by 4.8% passes} -body {
    figure [waves envelope {wobble 0.024}] ripple_pct
} -result {4.8}

# The first samples of a run on the 500 MHz core, before the supply ramp:
# a half cycle at the rounding floor whose parabola has its vertex near 1 ms.
test osc-16b {a crest whose parabola leaves its three points stays on the sample} -body {
    lassign [osc_post::crest {3.2e-12 6.4e-12 12.8e-12} {1.21972744e-19 2.43945489e-19 -4.87890978e-19} 1] t v
    list [expr {$t == 6.4e-12}] [expr {$v == 2.43945489e-19}]
} -result {1 1}

test osc-16c {rounding-floor half cycles before the ramp leave the steady figures alone} -body {
    set waves [waves envelope {ramp 20e-9 100e-9 0.6}]
    set times {0 0.4e-12 0.8e-12 1.6e-12 3.2e-12 6.4e-12 12.8e-12}
    set floor {-2.41607912e-31 2.03287907e-20 7.45388994e-20 1.62630326e-19 1.21972744e-19 2.43945489e-19 -4.87890978e-19}
    set extra [expr {[llength $times] - 1}]
    dict set waves time [concat $times [lrange [dict get $waves time] 1 end]]
    dict set waves pins [concat $floor [lrange [dict get $waves pins] 1 end]]
    dict set waves tank [concat [lrepeat $extra 0.0] [dict get $waves tank]]
    dict set waves idd [concat [lrepeat $extra 0.8e-3] [dict get $waves idd]]
    lassign [osc_post::figures $waves 1e9] figures problems
    list [format %.1f [dict get $figures ripple_pct]] [format %.0f [dict get $figures swing_mv]] $problems
} -result {0.0 600 {}}

test osc-16d {the crest of a sampled sine lies between its samples} -body {
    set pi [expr {acos(-1)}]
    set times {0.24e-9 0.26e-9 0.28e-9}
    set values [lmap t $times {expr {sin(2 * $pi * 0.97e9 * $t)}}]
    lassign [osc_post::crest $times $values 1] t v
    list [format %.4f [expr {$t / 1e-9}]] [format %.4f $v]
} -result {0.2577 1.0000}

# ---------------------------------------------------------------- inputs
proc run_post {folder} {
    catch {exec tclsh $::post -dir $folder -tank $::tank -temp 27 2>@1} output
    return $output
}

test osc-17 {the script prints the figures of a good run} -setup {
    set folder [scratch]
    write_waves [file join $folder osc.dat] [waves]
    write_file [file join $folder osc_loop.dat] "ah0 = 2.0\nnf = 4.0\n"
} -body {
    set output [run_post $folder]
    list [regexp -line {^f0_ghz\s+= 0\.97$} $output] [regexp -line {^spur_pin_dbc\s+= -} $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test osc-18 {a missing waveform file fails} -setup {
    set folder [scratch]
} -body {
    exec tclsh $post -dir $folder -tank $tank -temp 27
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no waveform file*osc.dat*}

test osc-19 {an empty waveform file fails} -setup {
    set folder [scratch]
    write_file [file join $folder osc.dat] ""
} -body {
    exec tclsh $post -dir $folder -tank $tank -temp 27
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*holds no waveform*}

test osc-20 {a header alone fails} -setup {
    set folder [scratch]
    write_file [file join $folder osc.dat] " time pins tank idd\n"
} -body {
    exec tclsh $post -dir $folder -tank $tank -temp 27
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*holds no waveform*}

test osc-21 {a garbled line fails} -setup {
    set folder [scratch]
    write_waves [file join $folder osc.dat] [waves]
    set channel [open [file join $folder osc.dat] a]
    puts $channel " 3.1e-07 0.1 nan_value 8e-4"
    close $channel
} -body {
    exec tclsh $post -dir $folder -tank $tank -temp 27
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*line 15003: cannot parse*}

test osc-22 {a line with a column missing fails} -setup {
    set folder [scratch]
    write_file [file join $folder osc.dat] " time pins tank idd\n 0 0 0 0\n 1e-12 0 0\n"
} -body {
    exec tclsh $post -dir $folder -tank $tank -temp 27
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*line 3: cannot parse*}

test osc-23 {another deck's columns fail} -setup {
    set folder [scratch]
    write_file [file join $folder osc.dat] " time pins idd tank\n 0 0 0 0\n"
} -body {
    exec tclsh $post -dir $folder -tank $tank -temp 27
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*expected the header*}

test osc-24 {too few points for the spectrum fail} -body {
    osc_post::figures [waves step 100e-12] 1e9
} -returnCodes error -result {the last 200 ns hold 2001 points, and a spectrum to 10 f0 needs 4096}

test osc-24b {4095 points in the window fail and 4097 pass} -body {
    set short [catch {osc_post::figures [waves step [expr {200e-9 / 4094}]] 1e9} message]
    set long [catch {osc_post::figures [waves step [expr {200e-9 / 4096}]] 1e9}]
    list $short [string match {*hold 409? points, and a spectrum to 10 f0 needs 4096} $message] $long
} -result {1 1 0}

test osc-24c {a tank at half the frequency needs half the points} -body {
    set waves [waves carrier {0.485e9 0.6} step [expr {200e-9 / 4096}]]
    lassign [osc_post::figures $waves 0.5e9] figures
    format %.4f [dict get $figures f0_ghz]
} -result {0.4850}

test osc-25 {a run shorter than the window fails} -body {
    osc_post::figures [waves stop 150e-9 step 10e-12] 1e9
} -returnCodes error -match glob -result {*within the 200 ns window*}

test osc-25b {waveforms that do not start at the supply ramp fail} -setup {
    set folder [scratch]
    write_file [file join $folder osc.dat] " time pins tank idd\n 1e-09 0 0 0\n 2e-09 0 0 0\n"
} -body {
    exec tclsh $post -dir $folder -tank $tank -temp 27
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*starts at 1e-09 s, not at the supply ramp*}

test osc-26 {a tank file without f0 fails} -setup {
    set folder [scratch]
    write_waves [file join $folder osc.dat] [waves]
    write_file [file join $folder tank.sp] ".param tank_lp=5e-09\n"
} -body {
    exec tclsh $post -dir $folder -tank [file join $folder tank.sp] -temp 27
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*holds no positive .csparam f0_hz*}

test osc-27 {no run folder fails} -body {
    exec env -u SIGNOFF_DIR tclsh $post -tank $tank
} -returnCodes error -match glob -result {*no run folder*}

# ---------------------------------------------------------------- phase noise
# A run folder with the waveforms of waves and an osc_loop.dat of the given
# lines, and the script's output with its exit status.
proc leeson_run {loop args} {
    set folder [scratch]
    write_waves [file join $folder osc.dat] [waves {*}$args]
    if {$loop ne "none"} {
        write_file [file join $folder osc_loop.dat] $loop
    }
    set status [catch {exec tclsh $::post -dir $folder -tank $::tank -temp 27 2>@1} output]
    file delete -force $folder
    return [list $status $output]
}

proc printed_figure {output name} {
    if {![regexp -line "^$name\\s+= (\\S+)$" $output -> value]} {
        return "no $name"
    }
    return $value
}

# Equation 1.22 written out for the test tank (800 ohm, 5 nH) at 27 C and
# 100 kHz, with a tank swing v at f0.
proc hand_leeson {v f0 nf ah0} {
    set kt [expr {1.380649e-23 * 300.15}]
    set power [expr {$v * $v / 1600.0}]
    set q [expr {800.0 / (2 * acos(-1) * $f0 * 5e-9)}]
    set nu [expr {2 * 100e3 / $f0}]
    expr {10 * log10(2 * $kt / $power * $nf / ($q * $q * $nu * $nu) * $ah0)}
}

# the NF that puts the test tank at level dBc/Hz with 0.6 V at 0.97 GHz and
# AH0 of 2
proc nf_for {level} {
    expr {10 ** (($level - [hand_leeson 0.6 0.97e9 1.0 2.0]) / 10.0)}
}

test leeson-1 {the Leeson figure and the resonator power follow the tank swing and the measured f0} -body {
    lassign [leeson_run "ah0 = 2.0\nnf = 11.0\n"] status output
    list $status [format %.2f [printed_figure $output pn_dbchz]] \
        [format %.2f [hand_leeson 0.6 0.97e9 11.0 2.0]] [format %.1f [printed_figure $output pres_uw]]
} -result {0 -105.58 -105.58 225.0}

test leeson-2 {a figure just above -98 dBc/Hz reads above it} -body {
    lassign [leeson_run "ah0 = 2.0\nnf = [nf_for -97.95]\n"] status output
    list $status [format %.3f [printed_figure $output pn_dbchz]]
} -result {0 -97.950}

test leeson-3 {a figure just below -98 dBc/Hz reads below it} -body {
    lassign [leeson_run "ah0 = 2.0\nnf = [nf_for -98.05]\n"] status output
    list $status [format %.3f [printed_figure $output pn_dbchz]]
} -result {0 -98.050}

test leeson-4 {the figure rises 3 dB with NF and with AH0, and falls 6 dB with twice the swing} -body {
    set base [printed_figure [lindex [leeson_run "ah0 = 2.0\nnf = 4.0\n"] 1] pn_dbchz]
    set noisy [printed_figure [lindex [leeson_run "ah0 = 2.0\nnf = 8.0\n"] 1] pn_dbchz]
    set driven [printed_figure [lindex [leeson_run "ah0 = 4.0\nnf = 4.0\n"] 1] pn_dbchz]
    set large [printed_figure [lindex [leeson_run "ah0 = 2.0\nnf = 4.0\n" carrier {0.97e9 1.2}] 1] pn_dbchz]
    list [format %.2f [expr {$noisy - $base}]] [format %.2f [expr {$driven - $base}]] \
        [format %.2f [expr {$large - $base}]]
} -result {3.01 3.01 -6.02}

test leeson-5 {a hotter corner reads worse by its temperature ratio} -setup {
    set folder [scratch]
    write_waves [file join $folder osc.dat] [waves]
    write_file [file join $folder osc_loop.dat] "ah0 = 2.0\nnf = 4.0\n"
} -body {
    set cold [exec tclsh $post -dir $folder -tank $tank -temp -40]
    set hot [exec tclsh $post -dir $folder -tank $tank -temp 125]
    format %.3f [expr {[printed_figure $hot pn_dbchz] - [printed_figure $cold pn_dbchz]}]
} -cleanup {
    file delete -force $folder
} -result [format %.3f [expr {10 * log10(398.15 / 233.15)}]]

test leeson-6 {a tank swing of 0 mV, below 0 or missing fails} -body {
    set specified [osc_post::specified $tank]
    set loop {ah0 2.0 nf 4.0}
    set result {}
    foreach figures {{f0_ghz 0.97 tank_mv 0} {f0_ghz 0.97 tank_mv -5} {f0_ghz 0.97}} {
        catch {osc_post::leeson $figures $loop $specified 27} message
        lappend result $message
    }
    join $result \n
} -result {the steady tank swing is 0 mV, and the resonator power needs a positive one
the steady tank swing is -5 mV, and the resonator power needs a positive one
no steady tank swing, and the resonator power needs one}

test leeson-7 {NF of 0.99 fails the run, NF of 1 passes} -body {
    lassign [leeson_run "ah0 = 2.0\nnf = 0.99\n"] low output
    lassign [leeson_run "ah0 = 2.0\nnf = 1.0\n"] one
    list $low [string match {*NF is 0.99, below 1*} $output] $one
} -result {1 1 0}

test leeson-8 {a missing AH0 fails the run} -body {
    lassign [leeson_run "nf = 4.0\n"] status output
    list $status [string match {*the deck gave no ah0*} $output]
} -result {1 1}

test leeson-9 {a missing NF fails the run} -body {
    lassign [leeson_run "ah0 = 2.0\n"] status output
    list $status [string match {*the deck gave no nf*} $output]
} -result {1 1}

test leeson-10 {a missing loop file fails the run} -body {
    lassign [leeson_run none] status output
    list $status [string match {*no loop file*osc_loop.dat*} $output]
} -result {1 1}

test leeson-11 {a garbled loop file fails the run} -body {
    lassign [leeson_run "ah0 = 2.0\nnf = four\n"] status output
    list $status [string match {*osc_loop.dat line 2: cannot parse 'nf = four'*} $output]
} -result {1 1}

test leeson-12 {AH0 of 0 fails the run} -body {
    lassign [leeson_run "ah0 = 0\nnf = 4.0\n"] status output
    list $status [string match {*AH0 is 0, not positive*} $output]
} -result {1 1}

test leeson-13 {no corner temperature fails the run} -setup {
    set folder [scratch]
    write_waves [file join $folder osc.dat] [waves]
    write_file [file join $folder osc_loop.dat] "ah0 = 2.0\nnf = 4.0\n"
} -body {
    exec env -u SIGNOFF_TEMP tclsh $post -dir $folder -tank $tank
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no corner temperature*}

test leeson-14 {a tank file without the offset fails} -setup {
    set folder [scratch]
    write_waves [file join $folder osc.dat] [waves]
    write_file [file join $folder osc_loop.dat] "ah0 = 2.0\nnf = 4.0\n"
    regsub -line {^\.csparam offset_hz.*$} [read_file $tank] {} text
    write_file [file join $folder tank.sp] $text
} -body {
    exec tclsh $post -dir $folder -tank [file join $folder tank.sp] -temp 27
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*holds no positive .csparam offset_hz*}

cleanupTests
