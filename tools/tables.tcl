#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# tables.tcl  gm/id tables of the low-voltage MOSFETs
# ----------------------------------------------------------------------------
# usage: tclsh tools/tables.tcl ?DATA_FOLDER? ?RUN_FOLDER?   (make tables)

namespace eval tables {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable corners {tt ss ff}
    variable temps   {-40 27 125}
    variable lengths {0.13 0.5 1.0}
    variable drains  {0.2 0.4 0.6}
    variable bulks   {0 0.3}
    variable width   5.0
    variable top     1.2
    variable step    0.04
    variable points  31
    variable columns {l_um vds vsb vgs id_w gm_id gds_id cgg_w ft_hz gamma}
    variable jobs    2
}

proc tables::fail {message} {
    puts stderr "tables: $message"
    exit 1
}

# ---------------------------------------------------------------- names
proc tables::temp_name {temp} {
    string map {- m} $temp
}

proc tables::run_name {device corner temp} {
    return ${device}_${corner}_[temp_name $temp]
}

# one sweep per drain and bulk bias, the three lengths side by side
proc tables::sweeps {} {
    variable drains
    variable bulks
    set result {}
    foreach vds $drains {
        foreach vsb $bulks {
            lappend result [list $vds $vsb]
        }
    }
    return $result
}

proc tables::probes {device} {
    variable lengths
    set result {}
    for {set index 1} {$index <= [llength $lengths]} {incr index} {
        foreach quantity {ids gm gds cgg cgsol cgdol sid} {
            lappend result @n.xm$index.n$device\[$quantity\]
        }
    }
    return $result
}

# ---------------------------------------------------------------- deck
# The pmos is biased with the source at ground and every other node
# negative, so the sweep and the table share the same magnitudes.
proc tables::deck {kit device corner temp} {
    variable lengths
    variable width
    variable top
    variable step
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set lines [list "$device tables at $corner, $temp C" \
        ".lib $kit/models/cornerMOSlv.lib mos_$corner" \
        ".temp $temp" \
        "" \
        "vd  d  0  0" \
        "vg  g  0  0" \
        "vb  b  0  0"]
    set index 0
    foreach length $lengths {
        incr index
        lappend lines "xm$index  d  g  0  b  $device  w=${width}u  l=${length}u  ng=1"
    }

    set probes [join [probes $device]]
    lappend lines "" ".control" "set wr_singlescale" "save $probes"
    set number 0
    foreach sweep [sweeps] {
        lassign $sweep vds vsb
        incr number
        lappend lines \
            "alter vd dc = [expr {$sign*$vds}]" \
            "alter vb dc = [expr {-$sign*$vsb}]" \
            "dc vg 0 [expr {$sign*$top}] [expr {$sign*$step}]" \
            "wrdata sweep_$number.txt $probes"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# ---------------------------------------------------------------- runs
proc tables::prepare {kit folder device corner temp} {
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder sweep_*.txt] {
        file delete $old
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel [deck $kit $device $corner $temp]
    close $channel
    file copy -force [file join $kit .spiceinit] $folder
}

proc tables::start {folder} {
    variable running
    variable logs
    set here [pwd]
    cd $folder
    set failed [catch {open |[list ngspice -b run.sp 2>@1] r} channel]
    cd $here
    if {$failed} {
        fail "ngspice did not start in $folder: $channel"
    }
    fconfigure $channel -blocking 0
    dict set running $channel $folder
    dict set logs $channel {}
    fileevent $channel readable [list [namespace current]::collect $channel]
}

proc tables::collect {channel} {
    variable running
    variable logs
    variable finished
    dict append logs $channel [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set folder [dict get $running $channel]
    set log [dict get $logs $channel]
    set status [catch {close $channel} message]
    dict unset running $channel
    dict unset logs $channel
    set path [file join $folder run.log]
    set output [open $path w]
    puts -nonewline $output $log
    close $output
    if {$status} {
        fail "ngspice failed in $folder, see $path: [lindex [split [string trim $message] \n] end]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            fail "ngspice reported an error in $folder, see $path: [string trim $line]"
        }
    }
    lappend finished $folder
}

proc tables::run_all {folders} {
    variable running
    variable logs
    variable finished
    variable jobs
    set running [dict create]
    set logs [dict create]
    set finished {}
    set queue $folders
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait [namespace current]::finished
    }
}

# ---------------------------------------------------------------- results
# Returns one list of rows per length, each row {vgs ids gm gds cgg sid} in
# magnitudes. PSP reports the gate overlaps apart from cgg, so cgg here is
# their sum, which a 1 GHz AC run of the device confirms. sid is the
# channel's thermal noise current density.
proc tables::parse_sweep {path} {
    variable lengths
    variable points
    variable step
    if {![file isfile $path]} {
        error "ngspice wrote no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set count [llength $lengths]
    set width [expr {1 + 7*$count}]
    set rows [lrepeat $count {}]
    set number 0
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "line [expr {$number + 1}] of $path has [llength $fields] columns, not $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "line [expr {$number + 1}] of $path is not numeric: $field"
            }
        }
        set vgs [expr {abs([lindex $fields 0])}]
        if {abs($vgs - $number*$step) > 1e-6} {
            error "line [expr {$number + 1}] of $path is at $vgs V, not [expr {$number*$step}] V"
        }
        for {set index 0} {$index < $count} {incr index} {
            lassign [lmap field [lrange $fields [expr {1 + 7*$index}] [expr {7 + 7*$index}]] {
                expr {abs($field)}
            }] ids gm gds cgg overlap_source overlap_drain sid
            set row [list $vgs $ids $gm $gds [expr {$cgg + $overlap_source + $overlap_drain}] $sid]
            lset rows $index [concat [lindex $rows $index] [list $row]]
        }
        incr number
    }
    if {$number != $points} {
        error "$path has $number points, not $points"
    }
    return $rows
}

proc tables::figure {value} {
    regsub {e\+?(-?)0*(\d)} [format %.5g $value] {e\1\2}
}

proc tables::csv_rows {folder temp} {
    variable lengths
    variable width
    set pi [expr {acos(-1)}]
    set four_kt [expr {4*1.380649e-23*($temp + 273.15)}]
    set result [dict create]
    set number 0
    foreach sweep [sweeps] {
        lassign $sweep vds vsb
        incr number
        foreach length $lengths rows [parse_sweep [file join $folder sweep_$number.txt]] {
            foreach row $rows {
                lassign $row vgs ids gm gds cgg sid
                if {$ids <= 0 || $cgg <= 0 || $gm <= 0} {
                    error "zero current, transconductance or capacitance in $folder at L $length, VDS $vds, VSB $vsb, VGS $vgs"
                }
                set line {}
                foreach value [list $length $vds $vsb $vgs [expr {$ids/$width}] \
                        [expr {$gm/$ids}] [expr {$gds/$ids}] [expr {$cgg/$width}] \
                        [expr {$gm/(2*$pi*$cgg)}] [expr {$sid/($four_kt*$gm)}]] {
                    lappend line [figure $value]
                }
                dict lappend result $length [join $line ,]
            }
        }
    }

    set lines {}
    foreach length $lengths {
        lappend lines {*}[dict get $result $length]
    }
    return $lines
}

# ---------------------------------------------------------------- main
proc tables::main {arguments} {
    variable root
    variable devices
    variable corners
    variable temps
    variable columns
    global env

    if {[llength $arguments] > 2} { fail "usage: tclsh tools/tables.tcl ?DATA_FOLDER? ?RUN_FOLDER?" }
    set data [file normalize [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : [file join $root data]}]]
    set runs [file normalize [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : [file join $root build tables]}]]
    if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    foreach needed [list .spiceinit models/cornerMOSlv.lib] {
        if {![file isfile [file join $kit $needed]]} { fail "no file [file join $kit $needed]" }
    }
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1

    # decks
    set folders {}
    set temperatures [dict create]
    foreach device $devices {
        foreach corner $corners {
            foreach temp $temps {
                set folder [file join $runs [run_name $device $corner $temp]]
                prepare $kit $folder $device $corner $temp
                lappend folders $folder
                dict set temperatures $folder $temp
            }
        }
    }

    run_all $folders

    # tables, written only once every run has been read
    set tables [dict create]
    foreach folder $folders {
        if {[catch {csv_rows $folder [dict get $temperatures $folder]} lines]} { fail $lines }
        dict set tables [file tail $folder].csv $lines
    }
    file mkdir $data
    dict for {name lines} $tables {
        set channel [open [file join $data $name] w]
        puts $channel "# generated by tools/tables.tcl (make tables), do not edit"
        puts $channel [join $columns ,]
        puts $channel [join $lines \n]
        close $channel
    }
    puts "tables: [dict size $tables] tables in $data"
}

# An error inside a file event would otherwise leave vwait waiting forever.
if {[file normalize [info script]] eq [file normalize $argv0]} {
    interp bgerror {} {apply {{message options} { tables::fail $message }}}
    tables::main $argv
}
