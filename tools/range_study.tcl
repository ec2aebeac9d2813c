#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# range_study.tcl  sizing and bench verdicts over the tank range
# ----------------------------------------------------------------------------
# usage: tclsh tools/range_study.tcl ?-scratch FOLDER? ?-tank NAME ... | -predict | -extract NAME ...?
# The benches read build/lcosc/tank.sp, so each tank is sized and simulated
# in its own copy of the repository under FOLDER (build/range). A run with
# -tank prints its own tanks' tables only, so that several can run side by
# side, and -predict then writes data/range_study.csv from every copy.

namespace eval range_study {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build range]
    variable output  [file join $root data range_study.csv]

    # tanks with f0 (GHz), R_p (ohm) and Q
    # REF is the tank of specs/osc1.tcl as written there.
    variable tanks {
        A    {0.5    1000  20}
        B    {0.75   1500  15}
        REF  {}
        D    {1.0    1500  30}
        E    {1.25   1200  15}
        F    {1.5    600   15}
        G    {1.5    1500  22}
        H    {2.0    800   15}
        H20  {2.0    800   20}
        R1   {0.5    400   15}
        R2   {0.75   600   25}
        R3   {2.0    1500  22}
        R4   {2.0    400   15}
        L1   {1.0    600   29}
        L2   {1.0    500   16}
        L3   {1.0    400   15}
        L4   {0.75   500   20}
        L5   {1.25   600   30}
        L6   {1.25   450   15}
    }

    # run ahead of the others
    variable first {REF A H}

    # supply budgets (key idd_max) in A, the second tried only where the
    # tool refuses the first
    variable budgets {1.0e-3 2.0e-3}

    # corner, process and temperature (C)
    variable corners {
        tt       {tt  27}
        ss_hot   {ss  125}
        ss_cold  {ss  -40}
        ff_cold  {ff  -40}
        ff_hot   {ff  125}
    }

    # extracted loop bench
    # A corner is added where the schematic's ah_bw and the sizing's
    # predicted_ah_bw differ by more than ah_bw_spread.
    variable extracted_corners {tt ss_hot ff_cold}
    variable ah_bw_spread      0.1

    # oscillation frequency window, share of the tank's f0
    variable f0_tolerance 0.10

    # figures taken from each bench, as column and printed name
    variable figures {
        loop {ah0_sim     ah0     idd_op_ma_sim idd_op_ma  ah_bw_sim    ah_bw}
        osc  {f0_ghz_sim  f0_ghz  idd_ma_sim    idd_ma     swing_mv_sim swing_mv  spur_pin_dbc_sim spur_pin_dbc  spur_dbc_sim spur_dbc}
    }
    variable extracted_figures {ah0_ext ah0 idd_op_ma_ext idd_op_ma ah_bw_ext ah_bw}

    # chosen variant in sizing.tcl
    variable variant_keys {filter_sections pole_ratio pair_gm_id cc_units slope_share}

    # files of each copy
    variable attempt_columns {tank f0_ghz_spec rp_ohm q idd_max_ma outcome message}
    variable stored_columns {
        tank f0_ghz_spec rp_ohm q idd_max_ma corner outcome
        f0_ghz_sim ah0_sim idd_ma_sim idd_op_ma_sim swing_mv_sim ah_bw_sim spur_pin_dbc_sim spur_dbc_sim loop_s osc_s
    }
    variable extracted_columns {tank corner reason outcome ah0_ext idd_op_ma_ext ah_bw_ext loop_s}
}

proc range_study::fail {message} {
    puts stderr "range_study: $message"
    exit 1
}

proc range_study::usage {} {
    fail "usage: tclsh tools/range_study.tcl ?-scratch FOLDER? ?-tank NAME ... | -predict | -extract NAME ...?"
}

proc range_study::note {message} {
    puts stderr "range_study: $message"
}

proc range_study::slurp {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Written beside the target and renamed, so that an interrupted run leaves
# the earlier file whole.
proc range_study::spill {path text} {
    set fresh $path.new.[pid]
    set channel [open $fresh w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $fresh $path
}

# A plain decimal number, as the benches print it. NaN and inf are refused.
proc range_study::is_number {value} {
    return [regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# 1ma for 1.0e-3
proc range_study::budget_label {budget} {
    return [format %gma [expr {$budget*1e3}]]
}

# a path below the repository without the repository
proc range_study::shown {path} {
    variable root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# names in their first order, each once
proc range_study::unique {names} {
    set result {}
    foreach name $names {
        if {$name ni $result} { lappend result $name }
    }
    return $result
}

# A column of an entry, empty where it has none. No expr here, which
# would throw on a value of nan.
proc range_study::field {entry column} {
    if {[dict exists $entry $column]} {
        return [dict get $entry $column]
    }
    return {}
}

# ---------------------------------------------------------------- CSV
proc range_study::csv_line {values} {
    set fields {}
    foreach value $values {
        if {[regexp {[",\r\n]} $value]} {
            set value "\"[string map {\" \"\"} $value]\""
        }
        lappend fields $value
    }
    return [join $fields ,]
}

# Rows of a CSV file after its # comment line, as lists. A quoted field may
# hold commas, quotes and line breaks, which the tool's messages can carry.
proc range_study::read_csv {path} {
    set text [slurp $path]
    if {[string index $text 0] ne "#"} {
        error "$path does not begin with its comment line"
    }
    set text [string range $text [expr {[string first \n $text] + 1}] end]

    set rows {}
    set row {}
    set field {}
    set quoted 0
    set length [string length $text]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $text $i]
        if {$quoted} {
            if {$c ne "\""} {
                append field $c
            } elseif {[string index $text $i+1] eq "\""} {
                append field \"
                incr i
            } else {
                set quoted 0
            }
        } elseif {$c eq "\"" && $field eq {}} {
            set quoted 1
        } elseif {$c eq ","} {
            lappend row $field
            set field {}
        } elseif {$c eq "\n"} {
            lappend row $field
            lappend rows $row
            set row {}
            set field {}
        } elseif {$c eq "\"" || $c eq "\r"} {
            error "$path: stray [expr {$c eq "\"" ? "quote" : "carriage return"}] in field '$field'"
        } else {
            append field $c
        }
    }
    if {$quoted} {
        error "$path ends inside a quoted field"
    }
    if {$field ne {} || [llength $row]} {
        lappend row $field
        lappend rows $row
    }
    return $rows
}

# Rows as dicts, after the header has been checked against columns.
proc range_study::read_table {path columns} {
    set rows [read_csv $path]
    if {[lindex $rows 0] ne [list {*}$columns]} {
        error "$path: header is '[join [lindex $rows 0] ,]', expected '[join $columns ,]'"
    }
    set table {}
    set number 2
    foreach row [lrange $rows 1 end] {
        incr number
        if {[llength $row] != [llength $columns]} {
            error "$path: line $number holds [llength $row] fields, not [llength $columns]"
        }
        set entry {}
        foreach column $columns value $row {
            dict set entry $column $value
        }
        lappend table $entry
    }
    return $table
}

proc range_study::write_table {path comment columns table} {
    set text "# $comment\n[csv_line $columns]\n"
    foreach entry $table {
        set values {}
        foreach column $columns {
            lappend values [field $entry $column]
        }
        append text [csv_line $values]\n
    }
    spill $path $text
}

# ---------------------------------------------------------------- rows
# The rows as {figure lowest highest} by row name, with the f0 window of
# the tank and the budget that it was sized with. An empty bound is open,
# and a figure on a bound meets it.
proc range_study::limits {f0_ghz idd_max_ma} {
    variable f0_tolerance
    return [list \
        loop_gain      [list ah0          1.8  3.0] \
        bondwire_gain  [list ah_bw        {}   0.7] \
        spur_pins      [list spur_pin_dbc {}   -40] \
        spur           [list spur_dbc     {}   -40] \
        osc_freq       [list f0_ghz       [expr {$f0_ghz*(1 - $f0_tolerance)}] [expr {$f0_ghz*(1 + $f0_tolerance)}]] \
        supply_current [list idd_ma       {}   $idd_max_ma]]
}

# The verdict of one corner from its figures, a dict by printed name:
# "meets", or "miss: " with every row missed and its figure. A figure that
# is absent or no plain number fails the corner. rows narrows the rows
# judged, as the extracted loop bench gives only AH0 and ah_bw.
proc range_study::judge {figures f0_ghz idd_max_ma {rows {}}} {
    set misses {}
    set problems {}
    dict for {row limit} [limits $f0_ghz $idd_max_ma] {
        if {[llength $rows] && $row ni $rows} continue
        lassign $limit name low high
        set value [field $figures $name]
        if {$value eq {}} {
            lappend problems "no $name"
            continue
        }
        if {![is_number $value]} {
            lappend problems "$name is '$value'"
            continue
        }
        if {$low ne {} && $value < $low} {
            lappend misses "$name $value < [format %.4g $low]"
        } elseif {$high ne {} && $value > $high} {
            lappend misses "$name $value > [format %.4g $high]"
        }
    }

    set parts {}
    if {[llength $problems]} {
        lappend parts "failed: [join $problems {, }]"
    }
    if {[llength $misses]} {
        lappend parts "miss: [join $misses {, }]"
    }
    if {![llength $parts]} {
        return meets
    }
    return [join $parts {; }]
}

# A corner's verdict: the reason of a failed bench, or else that of judge.
proc range_study::corner_verdict {outcome figures f0_ghz idd_max_ma {rows {}}} {
    if {$outcome eq "ok"} {
        return [judge $figures $f0_ghz $idd_max_ma $rows]
    }
    if {[string match "failed: *" $outcome]} {
        return $outcome
    }
    return "failed: the outcome '$outcome'"
}

# The figure names that a verdict of judge misses.
proc range_study::missed_names {verdict} {
    if {![regexp {(?:^|; )miss: (.*)$} $verdict -> misses]} {
        return {}
    }
    return [regexp -all -inline {(?:^|, )([a-z0-9_]+) } $misses]
}

# The worst corner of one row as {figure corner}: the least slack to the
# nearer bound, taken relative to that bound. Corners is a dict of figures
# by corner. A corner without a number is passed over, and {} is returned
# where none has one.
proc range_study::worst {row corners f0_ghz idd_max_ma} {
    lassign [dict get [limits $f0_ghz $idd_max_ma] $row] name low high
    set result {}
    set least {}
    dict for {corner figures} $corners {
        set value [field $figures $name]
        if {![is_number $value]} continue
        set slack {}
        if {$low ne {}} {
            set slack [expr {double($value - $low)/abs($low)}]
        }
        if {$high ne {}} {
            set below [expr {double($high - $value)/abs($high)}]
            if {$slack eq {} || $below < $slack} {
                set slack $below
            }
        }
        if {$least eq {} || $slack < $least} {
            set least $slack
            set result [list $value $corner]
        }
    }
    return $result
}

# A sized tank from the verdicts of its corners, a dict by corner label:
# "sized and meets" only where every corner meets every row.
proc range_study::tank_verdict {verdicts} {
    set failed {}
    set missed [dict create]
    dict for {corner verdict} $verdicts {
        if {$verdict eq "meets"} continue
        if {![string match "miss: *" $verdict]} {
            lappend failed $corner
        }
        foreach {- name} [missed_names $verdict] {
            dict lappend missed $name $corner
        }
    }
    if {![llength $failed] && ![dict size $missed]} {
        return "sized and meets"
    }
    set parts {}
    if {[llength $failed]} {
        lappend parts "failed at [join $failed {, }]"
    }
    if {[dict size $missed]} {
        lappend parts "misses [join [lmap {name corners} $missed {string cat "$name at [join $corners {, }]"}] {; }]"
    }
    return "sized, [join $parts {; }]"
}

# ---------------------------------------------------------------- tanks
# The reference specification's value of key, from its text.
proc range_study::reference_value {text key} {
    if {[regexp -all -line "^$key\\s" $text] != 1
            || ![regexp -line "^$key\\s+(\\S+)\\s*(#.*)?$" $text -> value]
            || ![is_number $value]} {
        error "specs/osc1.tcl holds no single number for key $key"
    }
    return $value
}

# A tank as a dict: the written values of f0, tank_lp, tank_cp and tank_rp,
# with its f0 in GHz and its Q for the tables.
proc range_study::tank {name} {
    variable root
    variable tanks
    set pi [expr {acos(-1)}]
    set reference [slurp [file join $root specs osc1.tcl]]

    if {$name eq "REF"} {
        set tank [dict create name $name]
        foreach key {f0 tank_lp tank_cp tank_rp} {
            dict set tank $key [reference_value $reference $key]
        }
        set f0 [dict get $tank f0]
        set rp [dict get $tank tank_rp]
        dict set tank f0_ghz [format %g [expr {$f0/1e9}]]
        dict set tank rp     $rp
        dict set tank q      [format %.4g [expr {$rp/(2*$pi*$f0*[dict get $tank tank_lp])}]]
        return $tank
    }

    lassign [dict get $tanks $name] f0_ghz rp q
    set f0 [expr {$f0_ghz*1e9}]
    set lp [format %.4g [expr {$rp/($q*2*$pi*$f0)}]]
    set cp [format %.4g [expr {1.0/((2*$pi*$f0)**2*$lp)}]]
    return [dict create name $name f0_ghz [format %g $f0_ghz] rp $rp q $q \
        f0 [format %.4g $f0] tank_lp $lp tank_cp $cp tank_rp $rp]
}

# specs/osc1.tcl with the tank's four keys and the budget replaced in place
proc range_study::spec_text {tank budget} {
    variable root
    set text [slurp [file join $root specs osc1.tcl]]
    set values [dict create idd_max $budget]
    if {[dict get $tank name] ne "REF"} {
        foreach key {f0 tank_lp tank_cp tank_rp} {
            dict set values $key [dict get $tank $key]
        }
    }
    dict for {key value} $values {
        if {[regsub -all -line "^($key\\s+)\\S+" $text "\\1$value" text] != 1} {
            error "specs/osc1.tcl holds no single line of key $key"
        }
    }
    return $text
}

# The columns that name a tank in every stored file.
proc range_study::tank_fields {tank} {
    return [dict create tank [dict get $tank name] f0_ghz_spec [dict get $tank f0_ghz] \
        rp_ohm [dict get $tank rp] q [dict get $tank q]]
}

# ---------------------------------------------------------------- tank locks
# A tank's copy is held through flock on build/range/NAME.lock by a child
# that lives as long as this process, so that a killed study frees it and
# two processes never work in one copy. Returns the child's channel, or {}
# where another process holds the tank.
proc range_study::hold {name} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name.lock]
    set channel [open |[list flock -n $path sh -c {echo held; exec cat}] r+]
    if {[gets $channel line] > 0 && $line eq "held"} {
        return $channel
    }
    catch {close $channel}
    return {}
}

proc range_study::release {channel} {
    catch {close $channel}
}

# ---------------------------------------------------------------- simulation pass
# The repository as it stands, uncommitted edits included, without build/
# and the history.
proc range_study::copy_repository {folder} {
    variable root
    cd $root
    file delete -force $folder
    file mkdir $folder
    foreach item [glob -nocomplain -tails -directory $root * .*] {
        if {$item in {. .. build .git}} continue
        file copy [file join $root $item] [file join $folder $item]
    }
}

# Sizes the spec in folder: {sized {}}, {refused MESSAGE} or {failed MESSAGE}.
# A refusal is the tool's own error on the specification, which it prefixes
# with the spec's path.
proc range_study::size {folder spec_path} {
    cd $folder
    set status [catch {exec nice -n 10 [file join $folder bin kiltank] size $spec_path 2>@1} output options]
    if {!$status} {
        return [list sized {}]
    }

    # Tcl adds its own line when a child that wrote no stderr exits non-zero,
    # and with 2>@1 every message reads as stdout.
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set output [string trim $output]
    if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 1
            && [string match "kiltank: $spec_path: *" $output]} {
        return [list refused $output]
    }
    return [list failed "kiltank size: $output"]
}

# Figures printed as "NAME = NUMBER" in a log. Every name wanted must be
# printed exactly once with a number. With strict, every other line of the
# log must be such a line too.
proc range_study::printed {path wanted strict} {
    set found [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {}} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            if {$strict} {
                error "$path line $number is not a figure: $line"
            }
            continue
        }
        if {$name ni $wanted && !$strict} continue
        if {![is_number $value]} {
            error "$path line $number: $name is not a number: $value"
        }
        if {[dict exists $found $name]} {
            error "$path line $number: $name is printed twice"
        }
        dict set found $name $value
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "$path prints no $name"
        }
    }
    return $found
}

# One bench at one corner, on the schematic or the extracted netlist, as
# {SECONDS ok FIGURES} or {SECONDS failed REASON}. signoff exits 1 whenever
# a row misses or goes unmeasured, and phase_noise always does here, so its
# exit status says nothing. Its line "BENCH CORNER: ..." holds the figures
# of a good run and the reason of a voided one.
proc range_study::simulate {folder bench corner {view schematic}} {
    variable figures
    variable extracted_figures
    set runs [file join $folder [expr {$view eq "schematic" ? "runs" : "runs_extracted"}]]
    set out [file join $runs $bench $corner]
    set log [file join $runs $bench.$corner.log]
    file mkdir $runs
    cd $folder

    set options [list --samples 0 --corner $corner --out $out -j 1]
    if {$view eq "schematic"} {
        lappend options --schematic
    }
    set start [clock milliseconds]
    set status [catch {
        exec nice -n 10 signoff sim signoff/lcosc.toml $bench {*}$options >& $log
    } message details]
    set seconds [expr {([clock milliseconds] - $start)/1000.0}]
    if {$status && [lindex [dict get $details -errorcode] 0] ne "CHILDSTATUS"} {
        return [list $seconds failed "signoff did not run: $message"]
    }

    set text [slurp $log]
    set verdict {}
    foreach line [split $text \n] {
        if {[string match "$bench $corner: *" $line]} {
            set verdict [string range $line [string length "$bench $corner: "] end]
        }
    }
    if {$verdict eq {}} {
        return [list $seconds failed "signoff printed no result of $bench at $corner; see $log"]
    }
    if {![regexp {^([A-Za-z0-9_]+=\S+, )*[A-Za-z0-9_]+=\S+$} $verdict]} {
        return [list $seconds failed $verdict]
    }

    # Without a layout signoff falls back to the schematic, and says so on
    # its last line.
    if {$view eq "extracted" && ![regexp -line {^Not a sign-off\. Extracted netlists} $text]} {
        return [list $seconds failed "signoff did not simulate the extracted netlist; see $log"]
    }

    # full precision from the bench's own logs
    set columns [expr {$view eq "schematic" ? [dict get $figures $bench] : $extracted_figures}]
    set wanted [dict values $columns]
    if {[catch {
        if {$bench eq "osc"} {
            set printed [printed [file join $out spec osc $corner post.log] $wanted 1]
        } else {
            set printed [printed [file join $out spec $bench $corner run.log] $wanted 0]
        }
    } reason]} {
        return [list $seconds failed $reason]
    }
    set result {}
    dict for {column name} $columns {
        dict set result $column [format %.6g [dict get $printed $name]]
    }
    return [list $seconds ok $result]
}

# Sizes the tank at each budget in turn until the tool does not refuse it,
# then runs both benches at every corner on the schematic.
proc range_study::run_tank {name} {
    variable scratch
    variable corners
    variable budgets
    variable attempt_columns
    variable stored_columns
    set tank [tank $name]
    set folder [file join $scratch $name]
    set base [tank_fields $tank]

    note "$name: copying the repository to $folder"
    copy_repository $folder

    # sizing
    set attempts {}
    foreach budget $budgets {
        set idd_max_ma [format %g [expr {$budget*1e3}]]
        set spec_path specs/range_${name}_[budget_label $budget].tcl
        spill [file join $folder $spec_path] [spec_text $tank $budget]
        lassign [size $folder $spec_path] verdict message
        set line "$name: $verdict at $idd_max_ma mA"
        if {$message ne {}} {
            append line ": $message"
        }
        note $line
        lappend attempts [dict merge $base [dict create idd_max_ma $idd_max_ma outcome $verdict message $message]]
        if {$verdict ne "refused"} break
    }
    write_table [file join $folder attempts.csv] \
        "written by tools/range_study.tcl, sizing attempts of tank $name" $attempt_columns $attempts
    if {$verdict ne "sized"} {
        return
    }

    # DRC and LVS of the drawn core
    set layout pass
    if {[catch {check_layout $folder} message]} {
        set layout "failed: $message"
    }
    spill [file join $folder layout.txt] $layout\n
    note "$name: layout $layout"

    # benches, one ngspice at a time
    set table {}
    foreach corner [dict keys $corners] {
        set entry [dict merge $base [dict create idd_max_ma $idd_max_ma corner $corner]]
        set problems {}
        foreach bench {loop osc} {
            lassign [simulate $folder $bench $corner] seconds verdict result
            dict set entry ${bench}_s [format %.1f $seconds]
            if {$verdict eq "ok"} {
                set entry [dict merge $entry $result]
            } else {
                lappend problems "$bench: $result"
            }
            note [format "%s: %-4s %-7s %6.1f s  %s" $name $bench $corner $seconds $verdict]
        }
        dict set entry outcome [expr {[llength $problems] ? "failed: [join $problems {; }]" : "ok"}]
        lappend table $entry
    }
    write_table [file join $folder figures.csv] \
        "written by tools/range_study.tcl, simulation pass of tank $name" $stored_columns $table
}

# ---------------------------------------------------------------- extraction pass
# DRC, LVS and extraction of the copy's layout through signoff. Every one of
# the three must pass, and the run must end on its partial verdict.
proc range_study::check_layout {folder} {
    set log [file join $folder runs_extracted signoff_run.log]
    file mkdir [file dirname $log]
    cd $folder
    set status [catch {
        exec nice -n 10 signoff run signoff/lcosc.toml --only drc,lvs,pex -j 1 >& $log
    } message details]
    if {$status && [lindex [dict get $details -errorcode] 0] ne "CHILDSTATUS"} {
        error "signoff did not run: $message"
    }

    set states [dict create]
    set last {}
    foreach line [split [slurp $log] \n] {
        if {[regexp {^(PASS|FAIL|ERROR|OPEN|N/A)\s+(drc|lvs|pex)\s} $line -> state check]} {
            if {[dict exists $states $check]} {
                error "signoff printed check $check twice; see $log"
            }
            dict set states $check $state
        }
        if {[string trim $line] ne {}} {
            set last $line
        }
    }
    set problems {}
    foreach check {drc lvs pex} {
        if {![dict exists $states $check]} {
            lappend problems "no verdict of $check"
        } elseif {[dict get $states $check] ne "PASS"} {
            lappend problems "$check [dict get $states $check]"
        }
    }
    if {![llength $problems] && ![string match "SIGNOFF PARTIAL *" $last]} {
        lappend problems "the verdict '$last'"
    }
    if {[llength $problems]} {
        error "layout checks: [join $problems {, }]; see [shown $log]"
    }
}

# The corners of the extracted loop bench, as a dict of the reason for each.
proc range_study::extraction_corners {stored sizing} {
    variable extracted_corners
    variable ah_bw_spread
    set chosen [dict create]
    foreach entry $stored {
        set corner [dict get $entry corner]
        set simulated [dict get $entry ah_bw_sim]
        set key predicted_ah_bw_$corner
        if {![dict exists $sizing $key] || ![is_number [dict get $sizing $key]]} {
            error "the sizing holds no number $key"
        }
        set predicted [dict get $sizing $key]
        if {$corner in $extracted_corners} {
            dict set chosen $corner "listed"
        } elseif {![is_number $simulated]} {
            dict set chosen $corner "no ah_bw on the schematic"
        } elseif {abs($simulated - $predicted) > $ah_bw_spread} {
            dict set chosen $corner [format "ah_bw %g on the schematic, %g predicted" $simulated $predicted]
        }
    }
    return $chosen
}

proc range_study::extract_tank {name} {
    variable scratch
    variable extracted_columns
    set folder [file join $scratch $name]
    set stored [stored $name]
    if {![llength $stored]} {
        error "tank $name was not sized, so there is no layout to extract"
    }
    set sizing [kiltank::sizing::read_sizing [file join $folder build lcosc sizing.tcl]]
    set chosen [extraction_corners $stored $sizing]

    set path [file join $folder figures_extracted.csv]
    set comment "written by tools/range_study.tcl -extract $name, loop bench on the extracted netlist"

    # A layout that fails its checks is stored as failed at every corner,
    # so that later tables do not read the tank as meeting its rows.
    note "$name: DRC, LVS and extraction in $folder"
    if {[catch {check_layout $folder} message]} {
        set table [lmap {corner reason} $chosen {
            dict create tank $name corner $corner reason $reason outcome "failed: $message"
        }]
        write_table $path $comment $extracted_columns $table
        error $message
    }

    set table {}
    dict for {corner reason} $chosen {
        set entry [dict create tank $name corner $corner reason $reason]
        lassign [simulate $folder loop $corner extracted] seconds verdict result
        dict set entry loop_s [format %.1f $seconds]
        if {$verdict eq "ok"} {
            set entry [dict merge $entry $result [dict create outcome ok]]
        } else {
            dict set entry outcome "failed: loop: $result"
        }
        note [format "%s: loop %-7s %6.1f s  %s (extracted)" $name $corner $seconds $verdict]
        lappend table $entry
    }
    write_table $path $comment $extracted_columns $table
}

# ---------------------------------------------------------------- stored figures
# Checks that an entry was written for the tank as it is defined now.
proc range_study::same_tank {path entry tank} {
    foreach {column key} {tank name f0_ghz_spec f0_ghz rp_ohm rp q q} {
        if {[dict get $entry $column] ne [dict get $tank $key]} {
            error "$path: $column is [dict get $entry $column], the tank now gives [dict get $tank $key]; rerun -tank [dict get $tank name]"
        }
    }
}

# The sizing attempts of one tank, checked against the budgets in order:
# every attempt but the last was refused.
proc range_study::attempts {name} {
    variable scratch
    variable budgets
    variable attempt_columns
    set path [file join $scratch $name attempts.csv]
    set table [read_table $path $attempt_columns]
    set tank [tank $name]
    if {![llength $table] || [llength $table] > [llength $budgets]} {
        error "$path holds [llength $table] attempts"
    }
    foreach entry $table budget $budgets {
        if {$entry eq {}} break
        same_tank $path $entry $tank
        if {[dict get $entry idd_max_ma] != $budget*1e3} {
            error "$path: an attempt at [dict get $entry idd_max_ma] mA where [expr {$budget*1e3}] mA was expected"
        }
        if {[dict get $entry outcome] ni {sized refused failed}} {
            error "$path: the outcome '[dict get $entry outcome]'"
        }
    }
    foreach entry [lrange $table 0 end-1] {
        if {[dict get $entry outcome] ne "refused"} {
            error "$path: an attempt after one that was not refused"
        }
    }
    return $table
}

# The stored corners of a sized tank, one for each corner in order, or {}
# where the tool did not size it.
proc range_study::stored {name} {
    variable scratch
    variable corners
    variable stored_columns
    variable figures
    set attempts [attempts $name]
    set last [lindex $attempts end]
    if {[dict get $last outcome] ne "sized"} {
        return {}
    }

    set path [file join $scratch $name figures.csv]
    if {![file exists $path]} {
        error "tank $name was sized but has no [shown $path]; its simulation pass did not finish"
    }
    set table [read_table $path $stored_columns]
    set tank [tank $name]
    if {[llength $table] != [dict size $corners]} {
        error "$path holds [llength $table] rows, not one for each corner"
    }
    foreach entry $table corner [dict keys $corners] {
        same_tank $path $entry $tank
        if {[dict get $entry idd_max_ma] ne [dict get $last idd_max_ma]} {
            error "$path: simulated at [dict get $entry idd_max_ma] mA, sized at [dict get $last idd_max_ma] mA"
        }
        if {[dict get $entry corner] ne $corner} {
            error "$path: corner [dict get $entry corner] where $corner was expected"
        }
        set outcome [dict get $entry outcome]
        if {$outcome ne "ok" && ![string match "failed: *" $outcome]} {
            error "$path: $corner has the outcome '$outcome'"
        }
        foreach column [concat {*}[lmap {bench pairs} $figures {dict keys $pairs}]] {
            set value [dict get $entry $column]
            if {$value ne {} && ![is_number $value]} {
                error "$path: $corner has '$value' as $column"
            }
        }
    }
    return $table
}

# The extracted corners of a tank, or {} where -extract was not run.
proc range_study::stored_extracted {name} {
    variable scratch
    variable corners
    variable extracted_columns
    set path [file join $scratch $name figures_extracted.csv]
    if {![file exists $path]} {
        return {}
    }
    set table [read_table $path $extracted_columns]
    foreach entry $table {
        if {[dict get $entry tank] ne $name || ![dict exists $corners [dict get $entry corner]]} {
            error "$path: a row of tank [dict get $entry tank] at corner [dict get $entry corner]"
        }
        if {[dict get $entry outcome] ne "ok" && ![string match "failed: *" [dict get $entry outcome]]} {
            error "$path: [dict get $entry corner] has the outcome '[dict get $entry outcome]'"
        }
    }
    return $table
}

# The chosen variant and its margin from the copy's sizing, which must be
# the tank's at the budget it was sized with.
proc range_study::variant {sizing sizing_path tank idd_max_ma} {
    variable variant_keys
    foreach key {f0 tank_rp tank_lp tank_cp} {
        if {![dict exists $sizing $key] || [dict get $sizing $key] != [dict get $tank $key]} {
            error "$sizing_path does not hold the tank's $key [dict get $tank $key]"
        }
    }
    if {![dict exists $sizing idd_max] || [dict get $sizing idd_max]*1e3 != $idd_max_ma} {
        error "$sizing_path does not hold idd_max $idd_max_ma mA"
    }

    set result [dict create]
    foreach key $variant_keys {
        if {![dict exists $sizing $key] || ![is_number [dict get $sizing $key]]} {
            error "$sizing_path holds no number $key"
        }
        dict set result $key [dict get $sizing $key]
    }
    set key [kiltank::sizing::variant_key [list [dict get $sizing filter_sections] \
        [dict get $sizing pole_ratio] [dict get $sizing pair_gm_id]]]
    if {![dict exists $sizing margin_$key] || ![is_number [dict get $sizing margin_$key]]} {
        error "$sizing_path holds no number margin_$key for the chosen variant"
    }
    if {![dict exists $sizing limit_$key]} {
        error "$sizing_path holds no limit_$key for the chosen variant"
    }
    dict set result margin [dict get $sizing margin_$key]
    dict set result margin_limit [dict get $sizing limit_$key]
    return $result
}

# Predicted figures at each corner, from the copy's sizing.
proc range_study::predict_tank {sizing table} {
    variable corners
    set result {}
    foreach entry $table {
        lassign [dict get $corners [dict get $entry corner]] process temp
        set prediction [kiltank::sizing::predict $sizing $process $temp]
        set point [kiltank::sizing::bias $sizing $process $temp]
        dict set entry f0_ghz_pred    [format %.4g [expr {1e-9*[dict get $prediction f_loop]}]]
        dict set entry ah0_pred       [format %.4g [dict get $prediction ah0]]
        dict set entry idd_op_ma_pred [format %.4g [expr {1e3*[dict get $point idd]}]]
        dict set entry swing_mv_pred  [format %.4g [expr {1e3*[dict get $prediction swing]}]]
        dict set entry ah_bw_pred     [format %.4g [lindex [kiltank::sizing::bondwire $sizing $prediction] 0]]
        lappend result $entry
    }
    return $result
}

# Figures of an entry by printed name, from its columns.
proc range_study::by_name {entry columns} {
    set result [dict create]
    dict for {column name} $columns {
        dict set result $name [field $entry $column]
    }
    return $result
}

# ---------------------------------------------------------------- judgement
# Everything stored of one tank, checked and judged, as a dict:
#   summary    the line of the tank table
#   entries    the per-corner rows of data/range_study.csv
#   extracted  the rows of the extracted table
#   times      bench seconds by {tank bench}
#   complete   0 where the tank was not run or a run failed
proc range_study::assemble {name} {
    variable scratch
    variable budgets
    set tank [tank $name]
    set base [tank_fields $tank]
    foreach budget $budgets {
        dict set base sizing_[budget_label $budget] {}
    }
    set result [dict create summary $base entries {} extracted {} times {} complete 0]

    set lock [hold $name]
    if {$lock eq {}} {
        return [unfinished $result "not run: another process holds tank $name"]
    }
    set folder [file join $scratch $name]
    if {![file exists [file join $folder attempts.csv]]} {
        release $lock
        return [unfinished $result "not run: no [shown [file join $folder attempts.csv]]"]
    }
    set status [catch {
        set attempts [attempts $name]
        foreach attempt $attempts budget $budgets {
            if {$attempt eq {}} break
            set outcome [dict get $attempt outcome]
            set message [dict get $attempt message]
            regsub {^kiltank: \S+\.tcl: } $message {} message
            dict set base sizing_[budget_label $budget] [expr {$outcome eq "sized" ? "sized" : "$outcome: $message"}]
        }
        set last [lindex $attempts end]
        set idd_max_ma [dict get $last idd_max_ma]
        dict set base idd_max_ma $idd_max_ma
        switch -- [dict get $last outcome] {
            refused {
                set budget_list [join [lmap attempt $attempts {dict get $attempt idd_max_ma}] " and "]
                set result [finished $result $base "refused at $budget_list mA" 1]
            }
            failed {
                set result [finished $result $base "failed: sizing at $idd_max_ma mA: [dict get $last message]" 0]
            }
            sized {
                set result [judge_sized $name $tank $base $idd_max_ma]
            }
        }
    } message]
    release $lock
    if {$status} {
        return [unfinished [dict replace $result summary $base] "failed: $message"]
    }
    return $result
}

# A tank that was not sized: one row without a corner.
proc range_study::finished {result base verdict complete} {
    dict set base corner {}
    dict set base outcome $verdict
    dict set base verdict $verdict
    return [dict replace $result summary $base entries [list $base] complete $complete]
}

proc range_study::unfinished {result verdict} {
    return [finished $result [dict get $result summary] $verdict 0]
}

proc range_study::judge_sized {name tank base idd_max_ma} {
    variable scratch
    variable figures
    variable extracted_figures
    set folder [file join $scratch $name]
    set stored [stored $name]
    set sizing_path [file join $folder build lcosc sizing.tcl]
    set sizing [kiltank::sizing::read_sizing $sizing_path]
    set base [dict merge $base [variant $sizing $sizing_path $tank $idd_max_ma]]
    set f0_ghz [dict get $tank f0_ghz]

    set columns [dict merge {*}[dict values $figures]]
    set extracted [dict create]
    foreach entry [stored_extracted $name] {
        dict set extracted [dict get $entry corner] $entry
    }

    # every corner on the schematic, and the loop rows where extracted
    set entries {}
    set verdicts [dict create]
    set sets [dict create]
    set times [dict create]
    set complete 1
    foreach entry [predict_tank $sizing $stored] {
        set corner [dict get $entry corner]
        set outcome [dict get $entry outcome]
        set entry [dict merge $base $entry]
        set verdict [corner_verdict $outcome [by_name $entry $columns] $f0_ghz $idd_max_ma]
        if {$outcome ne "ok"} {
            set complete 0
        }
        dict set entry verdict $verdict
        dict set verdicts $corner $verdict
        dict set sets $corner [by_name $entry $columns]
        if {[dict exists $extracted $corner]} {
            set row [dict get $extracted $corner]
            set entry [dict merge $entry [dict filter $row key *_ext]]
            set extracted_verdict [corner_verdict [dict get $row outcome] [by_name $row $extracted_figures] \
                $f0_ghz $idd_max_ma {loop_gain bondwire_gain}]
            if {[dict get $row outcome] ne "ok"} {
                set complete 0
            }
            dict set extracted $corner [dict merge $row [dict create verdict $extracted_verdict \
                ah0_sim [dict get $entry ah0_sim] ah_bw_sim [dict get $entry ah_bw_sim] \
                idd_op_ma_sim [dict get $entry idd_op_ma_sim] ah_bw_pred [dict get $entry ah_bw_pred]]]
            dict set verdicts "$corner extracted" $extracted_verdict
        }
        foreach bench {loop osc} {
            dict lappend times [list $name $bench] [dict get $entry ${bench}_s]
        }
        lappend entries [dict remove $entry loop_s osc_s]
    }

    # worst figure of each row over the corners
    set summary $base
    foreach row {loop_gain bondwire_gain spur_pins spur osc_freq supply_current} {
        dict set summary worst_$row [worst $row $sets $f0_ghz $idd_max_ma]
    }
    set layout_path [file join $folder layout.txt]
    set layout [expr {[file isfile $layout_path] ? [string trim [slurp $layout_path]] : "failed: no layout.txt"}]
    dict set verdicts layout [expr {$layout eq "pass" ? "meets" : $layout}]
    dict set summary layout $layout
    dict set summary verdict [tank_verdict $verdicts]
    return [dict create summary $summary entries $entries extracted [dict values $extracted] \
        times $times complete $complete]
}

# ---------------------------------------------------------------- tables
proc range_study::cell {text} {
    return [string map {| \\| \n " "} $text]
}

proc range_study::ratio {entry predicted simulated} {
    set p [field $entry $predicted]
    set s [field $entry $simulated]
    if {![is_number $p] || ![is_number $s] || $s == 0} {
        return {}
    }
    return [format %.3f [expr {double($p)/$s}]]
}

proc range_study::table_line {cells} {
    return "| [join [lmap value $cells {cell $value}] { | }] |"
}

proc range_study::table_head {titles} {
    puts [table_line $titles]
    puts "|[join [lmap title $titles {string repeat - [expr {[string length $title] + 2}]}] |]|"
}

proc range_study::print_tables {results} {
    variable corners
    variable budgets

    # one line per tank
    table_head {tank {f0 (GHz)} {R_p (ohm)} Q {I_DD max (mA)} sections {pole ratio} g_m/I_D {C_C units}
        {slope share} margin {set by} AH0 ah_bw {spur pins (dBc)} {spur (dBc)} {f0 sim (GHz)} {I_DD osc (mA)} layout verdict}
    foreach result $results {
        set summary [dict get $result summary]
        set cells {}
        foreach column {tank f0_ghz_spec rp_ohm q idd_max_ma filter_sections pole_ratio pair_gm_id cc_units
                slope_share margin margin_limit} {
            lappend cells [field $summary $column]
        }
        foreach row {loop_gain bondwire_gain spur_pins spur osc_freq supply_current} {
            set worst [field $summary worst_$row]
            lappend cells [expr {[llength $worst] ? [format "%.4g (%s)" {*}$worst] : ""}]
        }
        lappend cells [field $summary layout] [field $summary verdict]
        puts [table_line $cells]
    }

    # refusals at each budget
    set refused [lmap result $results {
        set summary [dict get $result summary]
        if {![string match "refused: *" [field $summary sizing_[budget_label [lindex $budgets 0]]]]} continue
        set summary
    }]
    if {[llength $refused]} {
        puts ""
        table_head [concat tank [lmap budget $budgets {format "%g mA" [expr {$budget*1e3}]}]]
        foreach summary $refused {
            puts [table_line [concat [dict get $summary tank] \
                [lmap budget $budgets {field $summary sizing_[budget_label $budget]}]]]
        }
    }

    # every corner
    puts ""
    table_head {tank {f0 spec (GHz)} {R_p (ohm)} Q corner {I_DD max (mA)} {f0 pred (GHz)} {f0 sim (GHz)}
        {AH0 pred} {AH0 sim} {AH0 pred/sim} {AH0 ext} {I_DD op pred (mA)} {I_DD op sim (mA)} {I_DD osc sim (mA)}
        {swing pred (mV)} {swing sim (mV)} {swing pred/sim} {ah_bw pred} {ah_bw sim} {ah_bw ext}
        {spur pins sim (dBc)} verdict}
    foreach result $results {
        foreach entry [dict get $result entries] {
            set cells {}
            foreach column {tank f0_ghz_spec rp_ohm q corner idd_max_ma f0_ghz_pred f0_ghz_sim ah0_pred ah0_sim} {
                lappend cells [field $entry $column]
            }
            lappend cells [ratio $entry ah0_pred ah0_sim] [field $entry ah0_ext]
            foreach column {idd_op_ma_pred idd_op_ma_sim idd_ma_sim swing_mv_pred swing_mv_sim} {
                lappend cells [field $entry $column]
            }
            lappend cells [ratio $entry swing_mv_pred swing_mv_sim]
            foreach column {ah_bw_pred ah_bw_sim ah_bw_ext spur_pin_dbc_sim verdict} {
                lappend cells [field $entry $column]
            }
            puts [table_line $cells]
        }
    }

    # extracted loop bench
    set extracted [concat {*}[lmap result $results {dict get $result extracted}]]
    if {[llength $extracted]} {
        puts ""
        table_head {tank corner {extracted for} {AH0 sim} {AH0 ext} {ah_bw pred} {ah_bw sim} {ah_bw ext}
            {I_DD op sim (mA)} {I_DD op ext (mA)} verdict}
        foreach entry $extracted {
            puts [table_line [lmap column {tank corner reason ah0_sim ah0_ext ah_bw_pred ah_bw_sim ah_bw_ext
                idd_op_ma_sim idd_op_ma_ext verdict} {field $entry $column}]]
        }
    }

    # bench times
    set times [dict merge {*}[lmap result $results {dict get $result times}]]
    if {[dict size $times]} {
        set names [dict keys $corners]
        puts ""
        table_head [concat tank bench [lmap name $names {string cat "$name (s)"}] {{total (s)}}]
        dict for {key seconds} $times {
            set values [lmap value $seconds {expr {$value eq {} ? "-" : $value}}]
            set total [format %.1f [tcl::mathop::+ 0 {*}[lmap value $seconds {expr {$value eq {} ? 0 : $value}}]]]
            puts [table_line [concat $key $values $total]]
        }
    }
}

# The columns of data/range_study.csv.
proc range_study::columns {} {
    variable budgets
    return [concat {tank f0_ghz_spec rp_ohm q} [lmap budget $budgets {string cat sizing_[budget_label $budget]}] {
        idd_max_ma filter_sections pole_ratio pair_gm_id cc_units slope_share margin margin_limit corner outcome verdict
        f0_ghz_sim ah0_sim idd_ma_sim idd_op_ma_sim swing_mv_sim ah_bw_sim spur_pin_dbc_sim spur_dbc_sim
        f0_ghz_pred ah0_pred idd_op_ma_pred swing_mv_pred ah_bw_pred ah0_ext idd_op_ma_ext ah_bw_ext
    }]
}

# Judges the tanks from their copies and prints the tables. With write,
# data/range_study.csv is written too. Returns 1 where every tank was run
# and no run failed.
proc range_study::report {names write} {
    variable scratch
    variable output
    set results [lmap name $names {assemble $name}]
    if {$write} {
        write_table $output "generated by tools/range_study.tcl -predict from [shown $scratch]/NAME\
(attempts.csv, figures.csv, figures_extracted.csv and build/lcosc/sizing.tcl); do not edit" \
            [columns] [concat {*}[lmap result $results {dict get $result entries}]]
        note "wrote $output"
    }
    print_tables $results
    return [tcl::mathop::* 1 {*}[lmap result $results {dict get $result complete}]]
}

# Runs a pass on each tank while holding its copy; 1 where one was held
# by another process or failed.
proc range_study::each_held {names pass} {
    set broken 0
    foreach name $names {
        set lock [hold $name]
        if {$lock eq {}} {
            note "$name: another process holds the tank"
            set broken 1
            continue
        }
        if {[catch {$pass $name} message]} {
            note "$name: $message"
            set broken 1
        }
        release $lock
    }
    return $broken
}

# ---------------------------------------------------------------- main
proc range_study::main {arguments} {
    variable root
    variable tanks
    variable first
    variable scratch
    set chosen {}
    set extract {}
    set predict_only 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -predict { set predict_only 1 }
            -tank - -extract {
                if {![llength $arguments]} usage
                set arguments [lassign $arguments name]
                if {![dict exists $tanks $name]} {
                    fail "unknown tank $name (one of [join [dict keys $tanks] {, }])"
                }
                if {$option eq "-tank"} {
                    lappend chosen $name
                } else {
                    lappend extract $name
                }
            }
            -scratch {
                if {![llength $arguments]} usage
                set arguments [lassign $arguments scratch]
                set scratch [file normalize $scratch]
            }
            default usage
        }
    }
    if {$predict_only + ([llength $chosen] > 0) + ([llength $extract] > 0) > 1} usage
    set chosen [unique $chosen]
    set extract [unique $extract]
    lappend ::auto_path [file join $root kiltank]
    package require kiltank

    # extracted loop bench in existing copies
    if {[llength $extract]} {
        set broken [each_held $extract extract_tank]
        if {![report $extract 0] || $broken} {
            fail "some tanks failed; see the verdict column"
        }
        return
    }

    if {$predict_only} {
        if {![report [dict keys $tanks] 1]} {
            fail "some tanks failed or were not run; see the verdict column"
        }
        return
    }

    # simulation pass
    set whole [expr {![llength $chosen]}]
    if {$whole} {
        set chosen $first
        foreach name [dict keys $tanks] {
            if {$name ni $chosen} { lappend chosen $name }
        }
    }
    set broken [each_held $chosen run_tank]
    if {![report [expr {$whole ? [dict keys $tanks] : $chosen}] $whole] || $broken} {
        fail "some tanks failed or were not run; see the verdict column"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    range_study::main $argv
}
