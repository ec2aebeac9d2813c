# ----------------------------------------------------------------------------
# runner.test  the parallel run of tests/all.tcl
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# test files of a scratch folder, each as NAME BODY, run through all.tcl
# as {status totals broken-lines}
proc run_folder {files {misses {}}} {
    global root
    set folder [scratch]
    write_file [file join $folder misses] $misses
    foreach {name body} $files {
        write_file [file join $folder $name] [join [list \
            "source [list [file join $root tests common.tcl]]" \
            "set ::misses_file [list [file join $folder misses]]" \
            $body \
            "cleanupTests"] \n]
    }
    set status [catch {exec tclsh [file join $root tests all.tcl] -folder $folder 2>@1} output]
    file delete -force $folder
    set totals [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed, \d+ listed misses} $output] end]
    set broken [regexp -all -inline -line {^broken: \S+: [^\n]*} $output]
    return [list $status $totals [llength $broken]]
}

set passing {test one {passes} -body {expr 1} -result 1}

test runner-1 {five files on two workers add up, misses apart} -body {
    run_folder [list \
        a.test $passing \
        b.test "$passing\ntest two {passes} -body {expr 2} -result 2" \
        c.test {miss gone {fails} -body {expr 1} -result 2} \
        d.test $passing \
        e.test $passing] "gone  kept for a reason\n"
} -result {0 {5 passed, 0 failed, 1 listed misses} 0}

test runner-2 {a failed case in one file fails the run} -body {
    run_folder [list \
        a.test $passing \
        b.test {test bad {fails} -body {expr 1} -result 2}]
} -result {1 {1 passed, 1 failed, 0 listed misses} 0}

test runner-3 {a file that errors while sourcing fails the run} -body {
    run_folder [list \
        a.test $passing \
        b.test "$passing\nerror {garbled file}"]
} -result {1 {1 passed, 1 failed, 0 listed misses} 1}

test runner-4 {a file that ends without its totals fails the run} -body {
    run_folder [list \
        a.test "exit 0\n$passing" \
        b.test $passing]
} -result {1 {1 passed, 1 failed, 0 listed misses} 1}

test runner-5 {a killed tclsh fails the run} -body {
    run_folder [list \
        a.test $passing \
        b.test "$passing\nexec kill -9 \[pid\]"]
} -result {1 {1 passed, 1 failed, 0 listed misses} 1}

test runner-7 {a file that prints its totals but exits non-zero fails the run} -body {
    run_folder [list \
        a.test $passing \
        b.test "$passing\nrename exit real_exit\nproc exit {args} {real_exit 3}"]
} -result {1 {1 passed, 1 failed, 0 listed misses} 1}

test runner-6 {a folder without test files fails} -body {
    set folder [scratch]
    set status [catch {exec tclsh [file join $root tests all.tcl] -folder $folder 2>@1} output]
    file delete -force $folder
    list $status [string match "*no test file*" $output]
} -result {1 1}

cleanupTests
