#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# range_study.tcl  simulated and predicted figures over the tank range
# ----------------------------------------------------------------------------
# usage: tclsh tools/range_study.tcl ?-tank NAME ...? ?-predict? ?-scratch FOLDER?
# The benches read build/lcosc/tank.sp, so each tank is sized and simulated
# in its own copy of the repository under FOLDER (build/range).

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
    }

    # run ahead of the others
    variable first {REF A H}

    # corner, process and temperature (C)
    variable corners {
        tt       {tt  27}
        ss_hot   {ss  125}
        ss_cold  {ss  -40}
        ff_cold  {ff  -40}
        ff_hot   {ff  125}
    }

    # figures taken from each bench, as column and printed name
    variable figures {
        loop {ah0_sim     ah0     idd_op_ma_sim idd_op_ma  ah_bw_sim ah_bw}
        osc  {f0_ghz_sim  f0_ghz  idd_ma_sim    idd_ma     swing_mv_sim swing_mv}
    }

    variable stored_columns {
        tank f0_ghz_spec rp_ohm q corner outcome
        f0_ghz_sim ah0_sim idd_ma_sim idd_op_ma_sim swing_mv_sim ah_bw_sim loop_s osc_s
    }
    variable columns {
        tank f0_ghz_spec rp_ohm q corner outcome
        f0_ghz_sim ah0_sim idd_ma_sim idd_op_ma_sim swing_mv_sim ah_bw_sim
        f0_ghz_pred ah0_pred idd_op_ma_pred swing_mv_pred ah_bw_pred
    }
}

proc range_study::fail {message} {
    puts stderr "range_study: $message"
    exit 1
}

proc range_study::usage {} {
    fail "usage: tclsh tools/range_study.tcl ?-tank NAME ...? ?-predict? ?-scratch FOLDER?"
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

# specs/osc1.tcl with the tank's four keys replaced in place
proc range_study::spec_text {tank} {
    variable root
    set text [slurp [file join $root specs osc1.tcl]]
    if {[dict get $tank name] eq "REF"} {
        return $text
    }
    foreach key {f0 tank_lp tank_cp tank_rp} {
        set value [dict get $tank $key]
        if {[regsub -all -line "^($key\\s+)\\S+" $text "\\1$value" text] != 1} {
            error "specs/osc1.tcl holds no single line of key $key"
        }
    }
    return $text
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

# One bench at one corner on the schematic, as {SECONDS ok FIGURES} or
# {SECONDS failed REASON}. signoff exits 1 whenever a row misses or goes
# unmeasured, and phase_noise always does here, so its exit status says
# nothing. Its line "BENCH CORNER: ..." holds the figures of a good run and
# the reason of a voided one.
proc range_study::simulate {folder bench corner} {
    variable figures
    set out [file join $folder runs $bench $corner]
    set log [file join $folder runs $bench.$corner.log]
    file mkdir [file join $folder runs]
    cd $folder

    set start [clock milliseconds]
    set status [catch {
        exec nice -n 10 signoff sim signoff/lcosc.toml $bench --schematic --samples 0 \
            --corner $corner --out $out -j 1 >& $log
    } message options]
    set seconds [expr {([clock milliseconds] - $start)/1000.0}]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return [list $seconds failed "signoff did not run: $message"]
    }

    set verdict {}
    foreach line [split [slurp $log] \n] {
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

    # full precision from the bench's own logs
    set wanted [dict values [dict get $figures $bench]]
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
    dict for {column name} [dict get $figures $bench] {
        dict set result $column [format %.6g [dict get $printed $name]]
    }
    return [list $seconds ok $result]
}

proc range_study::run_tank {name} {
    variable scratch
    variable corners
    variable stored_columns
    set tank [tank $name]
    set folder [file join $scratch $name]
    set spec_path specs/range_$name.tcl
    set base [dict create tank $name f0_ghz_spec [dict get $tank f0_ghz] \
        rp_ohm [dict get $tank rp] q [dict get $tank q]]

    note "$name: copying the repository to $folder"
    copy_repository $folder
    spill [file join $folder $spec_path] [spec_text $tank]

    # sizing
    lassign [size $folder $spec_path] verdict message
    if {$verdict ne "sized"} {
        note "$name: $verdict: $message"
        set table [list [dict merge $base [dict create corner {} outcome "$verdict: $message"]]]
        write_table [file join $folder figures.csv] \
            "written by tools/range_study.tcl, simulation pass of tank $name" $stored_columns $table
        return
    }
    note "$name: sized"

    # benches, one ngspice at a time
    set table {}
    foreach corner [dict keys $corners] {
        set entry [dict merge $base [dict create corner $corner]]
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

# ---------------------------------------------------------------- prediction pass
# The stored rows of one tank, checked against its definition: one row of
# a refusal or a failed sizing, or one row for each corner in order.
proc range_study::stored {name} {
    variable scratch
    variable corners
    variable stored_columns
    variable figures
    set path [file join $scratch $name figures.csv]
    set table [read_table $path $stored_columns]
    set tank [tank $name]

    foreach entry $table {
        foreach {column key} {tank name f0_ghz_spec f0_ghz rp_ohm rp q q} {
            if {[dict get $entry $column] ne [dict get $tank $key]} {
                error "$path: $column is [dict get $entry $column], the tank now gives [dict get $tank $key]; rerun -tank $name"
            }
        }
    }
    set outcome [dict get [lindex $table 0] outcome]
    if {[llength $table] == 1 && [regexp {^(refused|failed): } $outcome]
            && [dict get [lindex $table 0] corner] eq {}} {
        return $table
    }

    if {[llength $table] != [dict size $corners]} {
        error "$path holds [llength $table] rows, not one for each corner"
    }
    foreach entry $table corner [dict keys $corners] {
        if {[dict get $entry corner] ne $corner} {
            error "$path: corner [dict get $entry corner] where $corner was expected"
        }
        set outcome [dict get $entry outcome]
        if {$outcome ne "ok" && ![string match "failed: *" $outcome]} {
            error "$path: $corner has the outcome '$outcome'"
        }
        foreach column [concat {*}[lmap {bench pairs} $figures {dict keys $pairs}]] {
            set value [dict get $entry $column]
            if {$outcome eq "ok" && ![is_number $value]} {
                error "$path: $corner has no figure $column"
            }
            if {$value ne {} && ![is_number $value]} {
                error "$path: $corner has '$value' as $column"
            }
        }
    }
    return $table
}

proc range_study::predict_tank {name table} {
    variable scratch
    variable corners
    set sizing_path [file join $scratch $name build lcosc sizing.tcl]
    set sizing [kiltank::sizing::read_sizing $sizing_path]
    set tank [tank $name]
    foreach {key spec_key} {f0 f0 tank_rp tank_rp tank_lp tank_lp tank_cp tank_cp} {
        if {![dict exists $sizing $key] || [dict get $sizing $key] != [dict get $tank $spec_key]} {
            error "$sizing_path does not hold the tank's $key [dict get $tank $spec_key]"
        }
    }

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

# ---------------------------------------------------------------- tables
proc range_study::cell {text} {
    return [string map {| \\| \n " "} $text]
}

proc range_study::field {entry column} {
    return [expr {[dict exists $entry $column] ? [dict get $entry $column] : ""}]
}

proc range_study::ratio {entry predicted simulated} {
    set p [field $entry $predicted]
    set s [field $entry $simulated]
    if {$p eq {} || $s eq {} || $s == 0} {
        return {}
    }
    return [format %.3f [expr {double($p)/$s}]]
}

proc range_study::print_tables {table times} {
    variable corners
    puts "| tank | f0 spec (GHz) | R_p (ohm) | Q | corner | f0 pred (GHz) | f0 sim (GHz) | AH0 pred | AH0 sim | AH0 pred/sim | I_DD op pred (mA) | I_DD op sim (mA) | I_DD osc sim (mA) | swing pred (mV) | swing sim (mV) | swing pred/sim | ah_bw pred | ah_bw sim | outcome |"
    puts "|------|---------------|-----------|---|--------|---------------|--------------|----------|---------|--------------|-------------------|------------------|-------------------|-----------------|----------------|----------------|------------|-----------|---------|"
    set refusals {}
    foreach entry $table {
        set outcome [dict get $entry outcome]
        if {[string match "refused: *" $outcome]} {
            lappend refusals [dict get $entry tank] [string range $outcome 9 end]
            set outcome refused
        }
        set cells {}
        foreach column {tank f0_ghz_spec rp_ohm q corner f0_ghz_pred f0_ghz_sim ah0_pred ah0_sim} {
            lappend cells [field $entry $column]
        }
        lappend cells [ratio $entry ah0_pred ah0_sim]
        foreach column {idd_op_ma_pred idd_op_ma_sim idd_ma_sim swing_mv_pred swing_mv_sim} {
            lappend cells [field $entry $column]
        }
        lappend cells [ratio $entry swing_mv_pred swing_mv_sim] [field $entry ah_bw_pred] [field $entry ah_bw_sim] [cell $outcome]
        puts "| [join $cells { | }] |"
    }

    if {[llength $refusals]} {
        puts ""
        puts "| tank | refusal |"
        puts "|------|---------|"
        foreach {name message} $refusals {
            puts "| $name | [cell $message] |"
        }
    }

    if {[dict size $times]} {
        set names [dict keys $corners]
        puts ""
        puts "| tank | bench | [join $names { (s) | }] (s) | total (s) |"
        puts "|------|-------|[string repeat "-------|" [llength $names]]-----------|"
        dict for {key seconds} $times {
            set values [lmap value $seconds {expr {$value eq {} ? "-" : $value}}]
            set total [format %.1f [tcl::mathop::+ 0 {*}[lmap value $seconds {expr {$value eq {} ? 0 : $value}}]]]
            puts "| [join $key { | }] | [join $values { | }] | $total |"
        }
    }
}

proc range_study::predict_pass {} {
    variable root
    variable tanks
    variable scratch
    variable output
    variable columns
    lappend ::auto_path [file join $root kiltank]
    package require kiltank

    set table {}
    set times [dict create]
    set complete 1
    foreach name [dict keys $tanks] {
        set path [file join $scratch $name figures.csv]
        if {![file exists $path]} {
            set tank [tank $name]
            lappend table [dict create tank $name f0_ghz_spec [dict get $tank f0_ghz] \
                rp_ohm [dict get $tank rp] q [dict get $tank q] corner {} outcome "not run: no $path"]
            set complete 0
            continue
        }
        set stored [stored $name]
        if {[dict get [lindex $stored 0] corner] ne {}} {
            foreach bench {loop osc} {
                dict set times [list $name $bench] [lmap entry $stored {dict get $entry ${bench}_s}]
            }
            set stored [predict_tank $name $stored]
        }
        foreach entry $stored {
            if {[string match "failed: *" [dict get $entry outcome]]} {
                set complete 0
            }
            lappend table [dict remove $entry loop_s osc_s]
        }
    }

    set folder $scratch
    if {[string first $root/ $scratch] == 0} {
        set folder [string range $scratch [string length $root/] end]
    }
    write_table $output "written by tools/range_study.tcl from the figures stored in $folder/NAME/figures.csv,\
with predictions of kiltank/sizing.tcl from each copy's build/lcosc/sizing.tcl;\
rerun with tclsh tools/range_study.tcl -predict" $columns $table
    print_tables $table $times
    note "wrote $output"
    return $complete
}

# ---------------------------------------------------------------- main
proc range_study::main {arguments} {
    variable tanks
    variable first
    variable scratch
    set chosen {}
    set predict_only 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -predict { set predict_only 1 }
            -tank {
                if {![llength $arguments]} usage
                set arguments [lassign $arguments name]
                if {![dict exists $tanks $name]} {
                    fail "unknown tank $name (one of [join [dict keys $tanks] {, }])"
                }
                lappend chosen $name
            }
            -scratch {
                if {![llength $arguments]} usage
                set arguments [lassign $arguments scratch]
                set scratch [file normalize $scratch]
            }
            default usage
        }
    }
    if {$predict_only && [llength $chosen]} usage

    if {!$predict_only} {
        if {![llength $chosen]} {
            set chosen $first
            foreach name [dict keys $tanks] {
                if {$name ni $chosen} { lappend chosen $name }
            }
        }
        foreach name $chosen {
            if {[catch {run_tank $name} message]} {
                fail "$name: $message"
            }
        }
    }

    if {[catch {predict_pass} complete]} {
        fail $complete
    }
    if {!$complete} {
        fail "some tanks failed or were not run; see the outcome column"
    }
}

range_study::main $argv
