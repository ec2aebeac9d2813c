# ----------------------------------------------------------------------------
# agreement.test  the 20% agreement check on written cases
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set tool [file join $root tools agreement.tcl]
set values [file join $cases agreement values.csv]

# a sizing file with the three predictions
proc predictions {folder ah0 idd swing} {
    set path [file join $folder sizing.tcl]
    write_file $path [join [list "# sizing of a case" \
        "dict set sizing predicted_ah0      $ah0    ;# AH0 at tt" \
        "dict set sizing predicted_idd_op_ma $idd" \
        "dict set sizing predicted_swing_mv $swing"] \n]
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
} -result {0 {agreement: every figure within 20%}}

test agreement-2 {AH0 19% high passes} -body {
    lindex [agreement [predictions $work 2.38 0.70 600] $values] 0
} -result 0

test agreement-3 {AH0 21% high fails} -body {
    agreement [predictions $work 2.42 0.70 600] $values
} -result {1 {agreement: 1 of 3 figures beyond 20%}}

test agreement-4 {AH0 21% low fails} -body {
    lindex [agreement [predictions $work 1.58 0.70 600] $values] 0
} -result 1

test agreement-5 {supply current 21% high fails} -body {
    lindex [agreement [predictions $work 2.0 0.847 600] $values] 0
} -result 1

test agreement-6 {swing 21% low fails} -body {
    lindex [agreement [predictions $work 2.0 0.70 474] $values] 0
} -result 1

test agreement-7 {only the typical corner is compared} -body {
    lindex [agreement [predictions $work 2.0 0.70 600] $values] 0
} -result 0

# ---------------------------------------------------------------- bad input
test agreement-bad-1 {a missing report fails} -body {
    agreement [predictions $work 2.0 0.70 600] [file join $work none values.csv]
} -match glob -result {1 {agreement: no file *values.csv}}

test agreement-bad-2 {a report without the figure fails} -body {
    set folder [file join $work [incr serial]]
    file mkdir $folder
    set partial [file join $folder values.csv]
    write_file $partial "row,where,value,unit,netlist\nloop_gain,tt,2.0,,layout\nsupply_op,tt,0.7,mA,layout\n"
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
    write_file $path "dict set sizing predicted_ah0 2.0\n"
    agreement $path $values
} -match glob -result {1 {agreement: *has no predicted_idd_op_ma}}

file delete -force $work
cleanupTests
