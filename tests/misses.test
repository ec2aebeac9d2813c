# ----------------------------------------------------------------------------
# misses.test  the listed-miss count of the test runner
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# a test file run in its own tclsh with its own list of misses
proc run_cases {list body} {
    global root
    set folder [scratch]
    write_file [file join $folder misses] $list
    write_file [file join $folder cases.test] [join [list \
        "source [list [file join $root tests common.tcl]]" \
        "set ::misses_file [list [file join $folder misses]]" \
        "set ::listed_missed 0" \
        $body \
        {puts "counted $tcltest::numTests(Failed) failed, $::listed_missed missed"} \
        "cleanupTests"] \n]
    catch {exec tclsh [file join $folder cases.test] 2>@1} output
    file delete -force $folder
    regexp {counted \d+ failed, \d+ missed} $output found
    return [expr {[info exists found] ? $found : $output}]
}

test misses-1 {a listed case that fails is counted apart} -body {
    run_cases "wrong  kept for a reason\n" {miss wrong {fails} -body {expr 1} -result 2}
} -result {counted 0 failed, 1 missed}

test misses-2 {a listed case that passes fails} -body {
    run_cases "right  kept for a reason\n" {miss right {passes} -body {expr 1} -result 1}
} -result {counted 1 failed, 0 missed}

test misses-3 {an unlisted case is refused} -body {
    run_cases "other  kept for a reason\n" {miss wrong {fails} -body {expr 1} -result 2}
} -match glob -result {*test wrong is not listed in tests/misses*}

test misses-4 {a garbled list fails} -body {
    run_cases "lonely\n" {miss lonely {fails} -body {expr 1} -result 2}
} -match glob -result {*garbled line: lonely*}

test misses-5 {a failure beside a listed miss still counts} -body {
    run_cases "wrong  kept for a reason\n" {
        test plain {fails} -body {expr 1} -result 2
        miss wrong {fails} -body {expr 1} -result 2
    }
} -result {counted 1 failed, 1 missed}

test misses-6 {a listed case sees the variables of its test file} -body {
    run_cases "right  kept for a reason\n" {
        set value 1
        miss right {reads a variable of the file} -body {expr {$value}} -result 1
    }
} -result {counted 1 failed, 0 missed}

cleanupTests
