# ----------------------------------------------------------------------------
# devices.tcl  gm/id lookup in the MOSFET tables
# ----------------------------------------------------------------------------
namespace eval kiltank::devices {
    variable folder  [file join [file dirname [file dirname [file normalize [info script]]]] data]
    variable tables  [dict create]
    variable columns {l_um vds vsb vgs id_w gm_id gds_id cgg_w ft_hz gamma}
    variable fields  {vgs id_w gm_id gds_id cgg_w ft_hz gamma}
    variable pi      [expr {acos(-1)}]
    namespace export at width small_signal
}

# ---------------------------------------------------------------- arguments
proc kiltank::devices::number {args} {
    foreach {name value} $args {
        if {![string is double -strict $value]} {
            error "$name is not a number: $value"
        }
    }
}

proc kiltank::devices::positive {args} {
    number {*}$args
    foreach {name value} $args {
        if {$value <= 0} {
            error "$name must be positive: $value"
        }
    }
}

# ---------------------------------------------------------------- tables
proc kiltank::devices::path {type process temp} {
    variable folder
    if {$type ni {nmos pmos}} {
        error "unknown type: $type (nmos or pmos)"
    }
    if {$process ni {tt ss ff}} {
        error "unknown process: $process (tt, ss or ff)"
    }
    number temperature $temp
    set name {}
    foreach known {-40 27 125} {
        if {$temp == $known} { set name [string map {- m} $known] }
    }
    if {$name eq {}} {
        error "unknown temperature: $temp (-40, 27 or 125)"
    }
    return [file join $folder sg13_lv_${type}_${process}_$name.csv]
}

# Returns a dict of the grid values (lengths drains bulks) and of the
# sweeps, keyed by {L VDS VSB}, each a list of rows {vgs id_w gm_id gds_id
# cgg_w ft_hz gamma} at rising vgs.
proc kiltank::devices::load {type process temp} {
    variable tables
    variable columns
    set path [file normalize [path $type $process $temp]]
    if {[dict exists $tables $path]} {
        return [dict get $tables $path]
    }
    if {![file isfile $path]} {
        error "no table file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header {}
    set table [dict create lengths {} drains {} bulks {} sweeps {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {$header eq {}} {
            set header $line
            if {$header ne [join $columns ,]} {
                error "$path has header $header, not [join $columns ,]"
            }
            continue
        }

        set values [split $line ,]
        if {[llength $values] != [llength $columns]} {
            error "garbled row at line $number of $path: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "garbled row at line $number of $path: $line"
            }
        }
        set row [lassign $values length drain bulk]
        foreach {grid value} [list lengths $length drains $drain bulks $bulk] {
            if {[lsearch -exact -real [dict get $table $grid] $value] < 0} {
                dict lappend table $grid [expr {double($value)}]
            }
        }
        set key [list [expr {double($length)}] [expr {double($drain)}] [expr {double($bulk)}]]
        set sweeps [dict get $table sweeps]
        if {[dict exists $sweeps $key]} {
            if {[lindex $row 0] <= [lindex [dict get $sweeps $key] end 0]} {
                error "vgs does not rise at line $number of $path"
            }
        }
        dict lappend sweeps $key $row
        dict set table sweeps $sweeps
    }
    if {[dict size [dict get $table sweeps]] == 0} {
        error "no rows in $path"
    }

    dict set tables $path $table
    return $table
}

# ---------------------------------------------------------------- interpolation
proc kiltank::devices::grid {table name value grid} {
    number $name $value
    foreach point [dict get $table $grid] {
        if {abs($point - $value) < 1e-6} {
            return $point
        }
    }
    error "$name $value is not in the table ([lsort -real [dict get $table $grid]])"
}

# The sweep is searched from its top end down, for as long as KEY keeps
# changing in one direction. Below the gm_id peak the ratio falls again
# and near VGS = 0 leakage gives stray values, so those points are left out.
proc kiltank::devices::branch {rows index rising} {
    set first [expr {[llength $rows] - 1}]
    while {$first > 0} {
        set lower [lindex $rows $first-1 $index]
        set upper [lindex $rows $first $index]
        if {$rising ? $lower >= $upper : $lower <= $upper} break
        incr first -1
    }
    return [lrange $rows $first end]
}

proc kiltank::devices::at {type process temp length drain bulk key value} {
    variable fields
    if {$key ni {vgs id_w gm_id}} {
        error "unknown key: $key (vgs, id_w or gm_id)"
    }
    number $key $value
    set table [load $type $process $temp]
    set sweep [list [grid $table L $length lengths] [grid $table VDS $drain drains] \
        [grid $table VSB $bulk bulks]]
    if {![dict exists $table sweeps $sweep]} {
        error "no sweep at L $length, VDS $drain, VSB $bulk"
    }
    set index [lsearch -exact $fields $key]
    set rows [branch [dict get $table sweeps $sweep] $index [expr {$key ne "gm_id"}]]

    # range
    set low  [lindex $rows 0 $index]
    set high [lindex $rows end $index]
    if {$low > $high} { lassign [list $low $high] high low }
    if {$value < $low || $value > $high} {
        error "$key $value is outside the table range $low to $high"
    }

    # bracketing points
    set lower [lindex $rows 0]
    set upper $lower
    set start $low
    set end   $low
    for {set point 0} {$point < [llength $rows] - 1} {incr point} {
        set lower [lindex $rows $point]
        set upper [lindex $rows $point+1]
        set start [lindex $lower $index]
        set end   [lindex $upper $index]
        if {($value - $start)*($value - $end) <= 0} break
    }
    set fraction [expr {$start == $end ? 0.0 : double($value - $start)/($end - $start)}]
    set result [dict create]
    foreach field $fields a $lower b $upper {
        dict set result $field [expr {(1.0 - $fraction)*$a + $fraction*$b}]
    }
    return $result
}

# ---------------------------------------------------------------- sizing
proc kiltank::devices::width {type process temp length drain bulk gm_id current} {
    positive current $current
    set point [at $type $process $temp $length $drain $bulk gm_id $gm_id]
    return [expr {$current/[dict get $point id_w]}]
}

proc kiltank::devices::small_signal {type process temp length drain bulk width current} {
    positive width $width current $current
    set point [at $type $process $temp $length $drain $bulk id_w [expr {double($current)/$width}]]
    dict with point {
        return [dict create \
            gm    [expr {$gm_id*$current}] \
            gds   [expr {$gds_id*$current}] \
            cgg   [expr {$cgg_w*$width}] \
            vgs   $vgs \
            gm_id $gm_id]
    }
}
