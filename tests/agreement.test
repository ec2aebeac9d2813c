# ----------------------------------------------------------------------------
# agreement.test  the 20% agreement check on written cases
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set tool [file join $root tools agreement.tcl]
set values [file join $cases agreement values.csv]

# a sizing file with the seven predictions at every corner
proc predictions {folder ah0 idd swing {idd_osc 0.75} {ah_bw 0.4} {nf 11.0} {pn -103.0}} {
    set lines [list "# sizing of a case"]
    foreach corner {tt ss_hot ss_cold ff_cold ff_hot} {
        lappend lines "dict set sizing predicted_ah0_$corner $ah0 ;# AH0" \
            "dict set sizing predicted_idd_op_ma_$corner $idd" \
            "dict set sizing predicted_idd_ma_$corner $idd_osc" \
            "dict set sizing predicted_swing_mv_$corner $swing" \
            "dict set sizing predicted_ah_bw_$corner $ah_bw" \
            "dict set sizing predicted_nf_$corner $nf" \
            "dict set sizing predicted_pn_dbchz_$corner $pn"
    }
    set path [file join $folder sizing.tcl]
    write_file $path [join $lines \n]
    return $path
}

# one scratch folder for the whole file
set work [scratch]
set serial 0

proc agreement {sizing values} {
    global tool
    set status [catch {exec tclsh $tool $sizing $values 2>@1} output]
    set output [regsub {\nchild process exited abnormally$} [string trim $output] {}]
    return [list $status [lindex [split $output \n] end]]
}

# ---------------------------------------------------------------- limits
test agreement-1 {equal figures pass} -body {
    agreement [predictions $work 2.0 0.70 600] $values
} -result {0 {agreement: every figure at tt within 20%}}

test agreement-2 {AH0 19% high passes} -body {
    lindex [agreement [predictions $work 2.38 0.70 600] $values] 0
} -result 0

test agreement-3 {AH0 21% high fails} -body {
    agreement [predictions $work 2.42 0.70 600] $values
} -result {1 {agreement: 1 of 6 figures at tt beyond 20%}}

test agreement-4 {AH0 21% low fails} -body {
    lindex [agreement [predictions $work 1.58 0.70 600] $values] 0
} -result 1

test agreement-5 {supply current 21% high fails} -body {
    lindex [agreement [predictions $work 2.0 0.847 600] $values] 0
} -result 1

test agreement-6 {swing 21% low fails} -body {
    lindex [agreement [predictions $work 2.0 0.70 474] $values] 0
} -result 1

test agreement-6b {supply current in oscillation 21% high fails} -body {
    agreement [predictions $work 2.0 0.70 600 0.9075] $values
} -result {1 {agreement: 1 of 6 figures at tt beyond 20%}}

test agreement-6c {supply current in oscillation 19% low passes} -body {
    lindex [agreement [predictions $work 2.0 0.70 600 0.6075] $values] 0
} -result 0

test agreement-7 {only the typical corner is gated} -body {
    lindex [agreement [predictions $work 2.0 0.70 600] $values] 0
} -result 0

test agreement-8 {a corner off typical beyond 20% is reported} -body {
    set status [catch {exec tclsh $tool [predictions $work 2.0 0.70 600] $values} output]
    list $status [regexp -line {^loop_gain +ss_hot +2 +1\.5 +1\.333  beyond 20%, reported$} $output] \
        [regexp -line {^swing +ss_cold +600 +not run$} $output]
} -result {0 1 1}

test agreement-9 {the bond-wire gain is reported, never gated, and a measured 0 reads as no ratio} -body {
    set status [catch {exec tclsh $tool [predictions $work 2.0 0.70 600 0.75 0.9] $values} output]
    list $status [regexp -line {^bondwire_gain +tt +0\.9 +0\.45 +2\.000  reported$} $output] \
        [regexp -line {^bondwire_gain +ss_hot +0\.9 +0 +-  reported$} $output]
} -result {0 1 1}

test agreement-10 {a negative predicted bond-wire gain fails} -body {
    agreement [predictions $work 2.0 0.70 600 0.75 -0.1] $values
} -result {1 {agreement: predicted_ah_bw_tt is not a number of 0 or more: -0.1}}

test agreement-11 {NF 21% high fails and 19% low passes} -body {
    list [agreement [predictions $work 2.0 0.70 600 0.75 0.4 13.31] $values] \
        [lindex [agreement [predictions $work 2.0 0.70 600 0.75 0.4 8.91] $values] 0]
} -result {{1 {agreement: 1 of 6 figures at tt beyond 20%}} 0}

# phase noise measured at -103 dBc/Hz: 20% of the density is +0.79 or -0.97 dB
test agreement-12 {phase noise 0.75 dB above passes and 0.85 dB above fails} -body {
    list [lindex [agreement [predictions $work 2.0 0.70 600 0.75 0.4 11.0 -102.25] $values] 0] \
        [agreement [predictions $work 2.0 0.70 600 0.75 0.4 11.0 -102.15] $values]
} -result {0 {1 {agreement: 1 of 6 figures at tt beyond 20%}}}

test agreement-13 {phase noise 0.95 dB below passes and 1.0 dB below fails} -body {
    list [lindex [agreement [predictions $work 2.0 0.70 600 0.75 0.4 11.0 -103.95] $values] 0] \
        [lindex [agreement [predictions $work 2.0 0.70 600 0.75 0.4 11.0 -104.0] $values] 0]
} -result {0 1}

# ---------------------------------------------------------------- bad input
test agreement-bad-1 {a missing report fails} -body {
    agreement [predictions $work 2.0 0.70 600] [file join $work none values.csv]
} -match glob -result {1 {agreement: no file *values.csv}}

test agreement-bad-2 {a report without the figure fails} -body {
    set folder [file join $work [incr serial]]
    file mkdir $folder
    set partial [file join $folder values.csv]
    write_file $partial "row,where,value,unit,netlist\nloop_gain,tt,2.0,,layout\nsupply_op,tt,0.7,mA,layout\nsupply_current,tt,0.75,mA,layout\nnoise_factor,tt,11.0,,layout\nphase_noise,tt,-103.0,dBc/Hz,layout\n"
    agreement [predictions $folder 2.0 0.70 600] $partial
} -match glob -result {1 {agreement: *has no swing at tt}}

test agreement-bad-3 {a garbled value fails} -body {
    set folder [file join $work [incr serial]]
    file mkdir $folder
    set garbled [file join $folder values.csv]
    write_file $garbled "row,where,value,unit,netlist\nloop_gain,tt,2.O,,layout\nsupply_op,tt,0.7,mA,layout\nswing,tt,600,mV,layout\n"
    agreement [predictions $folder 2.0 0.70 600] $garbled
} -result {1 {agreement: loop_gain is not a positive number: 2.O}}

test agreement-bad-4 {a sizing file without a prediction fails} -body {
    set folder [file join $work [incr serial]]
    file mkdir $folder
    set path [file join $folder sizing.tcl]
    write_file $path "dict set sizing predicted_ah0_tt 2.0\n"
    agreement $path $values
} -match glob -result {1 {agreement: *has no predicted_ah0_ss_hot}}

test agreement-bad-5 {a garbled phase noise fails} -body {
    set folder [file join $work [incr serial]]
    file mkdir $folder
    set garbled [file join $folder values.csv]
    write_file $garbled [string map {-103.0 -1O3.0} [read_file $values]]
    agreement [predictions $folder 2.0 0.70 600] $garbled
} -result {1 {agreement: phase_noise is not a number: -1O3.0}}

file delete -force $work
cleanupTests
