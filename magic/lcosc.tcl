# ----------------------------------------------------------------------------
# lcosc.tcl  Magic layout generator of the lcosc core
# ----------------------------------------------------------------------------
namespace eval lcosc {
    namespace path {::tcl::mathop ::tcl::mathfunc}
    variable size   [dict create]
    variable cells  [dict create]
    variable mos    [dict create]
    variable lanes  [dict create]
    variable at     [dict create]
    variable vias   {}
    variable root   [file dirname [file dirname [file normalize [info script]]]]
}

# ---------------------------------------------------------------- drawing

proc lcosc::key {name} {
    variable size
    if {![dict exists $size $name]} {
        error "the sizing file has no key $name"
    }
    return [dict get $size $name]
}

# gate-filter sections of the sizing
proc lcosc::sections {} {
    variable size
    return [kiltank::sizing::sections $size]
}

# cap_cmim units of each C_C, a whole number written as 2.0 taken as 2
proc lcosc::units {} {
    variable size
    set count [kiltank::spec::optional_value $size cc_units]
    if {[string is double -strict $count] && $count == round($count)} {
        return [expr {round($count)}]
    }
    return $count
}

proc lcosc::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc lcosc::rect {layer x1 y1 x2 y2} {
    box values [snap [min $x1 $x2]]um [snap [min $y1 $y2]]um \
        [snap [max $x1 $x2]]um [snap [max $y1 $y2]]um
    paint $layer
}

proc lcosc::hline {layer x1 x2 y width} {
    rect $layer $x1 [- $y [/ $width 2.0]] $x2 [+ $y [/ $width 2.0]]
}

proc lcosc::vline {layer x y1 y2 width} {
    rect $layer [- $x [/ $width 2.0]] $y1 [+ $x [/ $width 2.0]] $y2
}

# Vias are held back until every wire is painted, because metal painted
# later across a contact can take the contact apart. Magic cuts each via
# area into an array of the kit's cut size and pitch, so an area wider than
# one cut gives parallel cuts.
proc lcosc::via {x y low high {width 0.4} {height 0.4}} {
    variable vias
    lappend vias [list $x $y $low $high $width $height]
}

proc lcosc::paint_vias {} {
    variable vias
    foreach entry $vias {
        lassign $entry x y low high width height
        set half_w [/ $width 2.0]
        set half_h [/ $height 2.0]
        for {set level $low} {$level < $high} {incr level} {
            if {$level == 5} {
                # TopVia1 needs 0.42 um of TopMetal1 around the area
                set top_w [max $half_w 0.5]
                set top_h [max $half_h 0.5]
                rect m6 [- $x $top_w 0.42] [- $y $top_h 0.42] [+ $x $top_w 0.42] [+ $y $top_h 0.42]
                rect via5 [- $x $top_w] [- $y $top_h] [+ $x $top_w] [+ $y $top_h]
            } else {
                rect via$level [- $x $half_w] [- $y $half_h] [+ $x $half_w] [+ $y $half_h]
            }
        }
    }
    set vias {}
}

proc lcosc::tag {text layer x y {index 0}} {
    box values [snap [- $x 0.1]]um [snap [- $y 0.1]]um [snap [+ $x 0.1]]um [snap [+ $y 0.1]]um
    label $text c $layer
    if {$index > 0} {
        select area label
        port make $index
        select clear
    }
}

# ---------------------------------------------------------------- device cells

proc lcosc::make_cell {name generator parameters} {
    variable cells
    cellname create $name
    load $name
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
    select top cell
    dict set cells $name bounds [box values]
    select clear
}

proc lcosc::finger_width {total count} {
    set width [expr {double($total) / $count}]
    if {abs($width - [snap $width]) > 1e-6} {
        error "finger width $total/$count um is off the 5 nm grid"
    }
    return [snap $width]
}

# Magic's transistor generator takes the width of one finger, while the
# schematic gives the total width of all fingers. The halves of XMB2 take
# the length of XMB1, as the schematic does. On the narrow, long start-up
# pull-up the generator runs its gate contacts to within 0.13 um of the
# columns (M1.b), so they cover 80% of the gate there.
proc lcosc::devices {} {
    variable cells
    foreach {kind model length_key dummy extra} {
        mp  sg13_lv_pmos  mp_l  1  {}
        mn  sg13_lv_nmos  mn_l  1  {}
        mt  sg13_lv_nmos  mt_l  1  {}
        mr  sg13_lv_nmos  mr_l  0  {}
        mb  sg13_lv_nmos  mb_l  1  {}
        mk  sg13_lv_nmos  mb_l  0  {}
        mq  sg13_lv_pmos  mq_l  0  {}
        mu  sg13_lv_pmos  mu_l  0  {polycov 80 viagate 80}
        mv  sg13_lv_nmos  mv_l  0  {}
        mx  sg13_lv_nmos  mx_l  0  {}
    } {
        set width  [finger_width [key ${kind}_w] [key ${kind}_ng]]
        set length [key $length_key]
        set common [concat [list guard 0 doports 0 w $width l $length] $extra]

        # The generator's metal2 gate strip lands 0.15 um from the columns
        # once l reaches 0.42 um (M2.b), so long devices keep one gate pad
        # a finger and the metal3 gate line joins them.
        set joined [expr {$length < 0.42}]
        make_cell lcosc_$kind $model [dict merge $common \
            [list nf [key ${kind}_ng] conn_gates $joined]]
        dict set cells lcosc_$kind mos [list [key ${kind}_ng] $width $length]
        if {$dummy} {
            make_cell lcosc_${kind}_dummy $model [dict merge $common {nf 1}]
            dict set cells lcosc_${kind}_dummy mos [list 1 $width $length]
        }
    }

    foreach name {ree rt rg rs rb rd} {
        make_cell lcosc_$name rppd [list w [key ${name}_w] l [key ${name}_l] \
            guard 0 bar 0 snake 0 doports 0]
    }

    foreach name {c1 cc cd} {
        make_cell lcosc_$name cap_cmim [list w [key ${name}_w] l [key ${name}_l] doports 0]
    }

    if {[sections] == 2} {
        make_cell lcosc_rf rppd [list w [key rf_w] l [key rf_l] guard 0 bar 0 snake 0 doports 0]
        make_cell lcosc_cf cap_cmim [list w [key cf_w] l [key cf_l] doports 0]
    }
}

# Place a cell with its centre at (x, y). Every generator draws its device
# centred on the cell origin.
proc lcosc::place {cell instance x y {orient 0}} {
    variable cells
    lassign [dict get $cells $cell bounds] x1 y1 x2 y2
    set half_w [/ [- $x2 $x1] 2.0]
    set half_h [/ [- $y2 $y1] 2.0]
    if {$orient in {90 270}} {
        lassign [list $half_h $half_w] half_w half_h
    }
    set left [snap [- $x $half_w]]
    set bottom [snap [- $y $half_h]]
    box values ${left}um ${bottom}um ${left}um ${bottom}um
    if {$orient == 0} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
    identify $instance
    select clear
}

# ---------------------------------------------------------------- transistor geometry

# Offsets follow the generator's rule set: 0.19 um from a gate edge to the
# next contact centre, 0.22 um from the channel to a gate contact centre and
# 0.28 um from a resistor body to its contact centre.

proc lcosc::mos_get {name field} {
    variable mos
    return [dict get $mos $name $field]
}

# Columns of a device. The generator puts a drain on the leftmost column
# and alternates from there.
proc lcosc::columns {name kind} {
    set count [mos_get $name nf]
    set pitch [mos_get $name pitch]
    set result {}
    for {set i [expr {$kind eq "drain" ? 0 : 1}]} {$i <= $count} {incr i 2} {
        lappend result [+ [mos_get $name x] [* [- $i [/ $count 2.0]] $pitch]]
    }
    return $result
}

proc lcosc::fingers {name} {
    set count [mos_get $name nf]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [+ [mos_get $name x] [* [- [+ $i 0.5] [/ $count 2.0]] [mos_get $name pitch]]]
    }
    return $result
}

proc lcosc::gate_y {name side} {
    return [+ [mos_get $name y] [* $side [+ [/ [mos_get $name w] 2.0] 0.22]]]
}

# Half height of the metal2 on each column.
proc lcosc::column_half {name} {
    set trim [expr {[mos_get $name l] >= 0.42 ? 0.15 : 0.36}]
    return [+ [/ [- [mos_get $name w] $trim] 2.0] 0.045]
}

proc lcosc::span {name} {
    set columns [concat [columns $name drain] [columns $name source]]
    return [list [- [min {*}$columns] 0.1] [+ [max {*}$columns] 0.1]]
}

# Metal3 lanes along a row, top first, kept 0.3 um from the gate lines.
proc lcosc::lane_offsets {width count} {
    set edge [- [/ $width 2.0] 0.28]
    set lane [/ [floor [* 100 [min 0.8 [/ [- [* 2 $edge] [* [- $count 1] 0.25]] $count]]]] 100.0]
    if {$lane < 0.3} {
        error "a $width um finger leaves no room for $count metal3 lanes"
    }
    set step [/ [- [* 2 $edge] $lane] [- $count 1]]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [- $edge [/ $lane 2.0] [* $i $step]]
    }
    return [list $lane $result]
}

proc lcosc::lane {row net} {
    variable lanes
    return [dict get $lanes $row $net]
}

proc lcosc::lane_width {row} {
    variable lanes
    return [dict get $lanes $row width]
}

# ---------------------------------------------------------------- rows

# Place a transistor and note its geometry for the wiring.
proc lcosc::transistor {cell name x y} {
    variable cells
    variable mos
    lassign [dict get $cells $cell mos] count width length
    place $cell $name $x $y
    dict set mos $name [dict create x $x y $y nf $count \
        pitch [+ $length 0.38] w $width l $length]
}

proc lcosc::device_half {cell} {
    variable cells
    lassign [dict get $cells $cell mos] count - length
    return [+ [* $count [+ $length 0.38] 0.5] 0.15]
}

proc lcosc::row_total {entries gap} {
    set total [* $gap [- [/ [llength $entries] 2] 1]]
    foreach {cell name} $entries {
        set total [+ $total [* 2 [device_half $cell]]]
    }
    return $total
}

# Place a row of transistors centred on x = centre with equal gaps between
# their diffusions, give it metal3 lanes for the nets listed, and return
# its half width.
proc lcosc::row {row y entries nets {centre 0}} {
    variable cells
    variable lanes
    set gap 0.8

    set total [row_total $entries $gap]
    foreach {cell name} $entries {
        set half($name) [device_half $cell]
    }
    set x [- $centre [/ $total 2.0]]
    foreach {cell name} $entries {
        set x [snap [+ $x $half($name)]]
        transistor $cell $name $x $y
        set x [+ $x $half($name) $gap]
    }

    lassign [dict get $cells [lindex $entries end-1] mos] - width
    lassign [lane_offsets $width [llength $nets]] lane offsets
    dict set lanes $row width $lane
    foreach net $nets offset $offsets {
        dict set lanes $row $net [snap [+ $y $offset]]
    }
    return [snap [/ $total 2.0]]
}

proc lcosc::lane_vias {row net names kind} {
    set height [- [lane_width $row] 0.1]
    foreach name $names {
        foreach x [columns $name $kind] {
            via $x [lane $row $net] 2 3 0.2 $height
        }
    }
}

# Metal3 gate line over the top or bottom gate contacts of some devices. A
# line wider than 0.4 um grows away from the channel only, because the lanes
# sit 0.3 um inside it.
proc lcosc::gate_line {names side x1 x2 {width 0.4}} {
    set y [gate_y [lindex $names 0] $side]
    rect m3 $x1 [- $y [* $side 0.2]] $x2 [+ $y [* $side [- $width 0.2]]]
    foreach name $names {
        foreach x [fingers $name] {
            via $x $y 2 3 0.3 0.2
        }
    }
    return $y
}

proc lcosc::pad_half {name} {
    set length [mos_get $name l]
    return [max 0.1 [/ [- $length [expr {$length >= 0.42 ? 0.22 : 0.14}]] 2.0]]
}

# Separate gate pads are too small for M2.d, so each one is lengthened away
# from the channel.
proc lcosc::gate_pads {name} {
    if {[mos_get $name l] < 0.42 && [mos_get $name nf] > 1} {
        return
    }
    set half [pad_half $name]
    set height [max 0.52 [/ 0.15 [* 2 $half]]]
    foreach side {-1 1} {
        set y [- [gate_y $name $side] [* $side 0.145]]
        foreach x [fingers $name] {
            rect m2 [- $x $half] $y [+ $x $half] [+ $y [* $side $height]]
        }
    }
}

# Diode connection in metal2: each drain column runs on to the gate contacts
# and is bridged to the pads of the fingers beside it. A bridge fills the
# gap between column and pad, which alone would be below M2.b, so an inner
# column of a device with three or more fingers is bridged on both sides.
proc lcosc::diode {name side} {
    set y [gate_y $name $side]
    set start [+ [mos_get $name y] [* $side [- [column_half $name] 0.05]]]
    set reach [* 0.75 [mos_get $name pitch]]
    foreach x [columns $name drain] {
        rect m2 [- $x 0.1] $start [+ $x 0.1] [+ $y [* $side 0.145]]
        foreach finger [fingers $name] {
            if {abs($finger - $x) > $reach} continue
            set outer [expr {$finger > $x ? $x - 0.1 : $x + 0.1}]
            rect m2 $outer [- $y 0.145] $finger [+ $y 0.145]
        }
    }
}

# Via from a column of a narrow device, no taller than its metal2. A stub
# that climbs past metal3 gets a metal3 pad for M3.d.
proc lcosc::column_via {name kind y high} {
    set height [min 0.7 [- [* 2 [column_half $name]] 0.5]]
    foreach x [columns $name $kind] {
        via $x $y 2 $high 0.2 [max 0.2 $height]
        if {$high > 3} {
            rect m3 [- $x 0.15] [- $y 0.25] [+ $x 0.15] [+ $y 0.25]
        }
    }
}

proc lcosc::short {name} {
    lassign [span $name] x1 x2
    rect m2 $x1 [- [gate_y $name -1] 0.145] $x2 [+ [gate_y $name 1] 0.145]
}

# Short every terminal of a dummy in metal2 and run a metal1 tie from its
# outer column to the guard ring.
proc lcosc::dummy {name ring y} {
    short $name
    if {[mos_get $name x] < 0} {
        hline m1 -$ring [lindex [columns $name drain] 0] $y 0.3
    } else {
        hline m1 [lindex [columns $name source] end] $ring $y 0.3
    }
}

# ---------------------------------------------------------------- guard rings

# Closed substrate ring around the nmos rows and n-well rings around the
# pmos row and the bias pmos, each tied to its supply lanes.
proc lcosc::guard_rings {} {
    variable at
    dict with at {
        box values -${pring_x}um ${pring_bottom}um ${pring_x}um ${pring_top}um
        sg13g2::subconn_guard_draw
        box values -${nring_x}um ${nring_bottom}um ${nring_x}um ${nring_top}um
        sg13g2::nwell_draw
        box values [snap [- $well_x $well_half]]um ${well_bottom}um \
            [snap [+ $well_x $well_half]]um ${well_top}um
        sg13g2::nwell_draw
    }
    foreach side {-1 1} {
        via [* $side [dict get $at pring_x]] [lane tail VSS] 1 3
        via [* $side [dict get $at pring_x]] [lane bias VSS] 1 3 0.8 0.7
        via [* $side [dict get $at nring_x]] [lane pmos VDD] 1 3
        via [+ [dict get $at well_x] [* $side [dict get $at well_half]]] [lane quad VDD] 1 3 0.8 0.7
    }
}

# ---------------------------------------------------------------- decoupling array

# Eight units in two rows of four. The bottom plates (DM) are strapped in
# metal5 and the top plates (VDD) meet a metal5 channel between the rows.
# The VDD feed leaves through the gap in the middle of the lower row, so
# that gap carries no strap. Returns the bottom of the channel.
proc lcosc::decoupling {bottom} {
    variable at
    set width   [+ [key cd_w] 1.2]
    set height  [+ [key cd_l] 1.2]
    set gap     2.0
    set middle  4.0
    set channel 4.0
    set inner   [+ [/ $middle 2.0] [/ $width 2.0]]
    set outer   [+ $inner $width $gap]
    set edge    [+ $outer [/ $width 2.0]]
    set lower   [+ $bottom [/ $height 2.0]]
    set upper   [+ $lower $height $channel]
    set channel_y [+ $bottom $height [/ $channel 2.0]]
    dict set at cd_edge $edge

    set unit 0
    foreach y [list $lower $upper] {
        foreach x [list -$outer -$inner $inner $outer] {
            place lcosc_cd XCD[incr unit] $x $y
        }
    }

    # bottom plates
    foreach side {-1 1} {
        foreach y [list $lower $upper] {
            rect m5 [* $side [+ $inner [/ $width 2.0] -0.5]] [- $y 2.0] \
                [* $side [- $outer [/ $width 2.0] -0.5]] [+ $y 2.0]
        }
        rect m5 [* $side [- $edge 2.0]] $lower [* $side $edge] $upper
    }
    rect m5 [- [/ $middle -2.0] 0.5] [- $upper 2.0] [+ [/ $middle 2.0] 0.5] [+ $upper 2.0]

    # top plates
    rect m5 [- 3.0 $edge] [- $channel_y 1.0] [- $edge 3.0] [+ $channel_y 1.0]
    foreach x [list -$outer -$inner $inner $outer] {
        vline m6 $x [- $channel_y [/ $channel 2.0] 1.0] [+ $channel_y [/ $channel 2.0] 1.0] 2.0
        via $x $channel_y 5 6
    }
    return [- $channel_y 1.0]
}

# ---------------------------------------------------------------- coupling column

# The MIM of a C_C unit reaches 0.2 um past its top plate, so a TopMetal1
# strap that leaves a column sideways with an edge near a seam between
# units comes within 0.6 um of a MIM corner (MIM.e). Such an edge is moved
# up: a lower edge to the seam, an upper edge 0.4 um into the unit above.
# Returns the strap's lower and upper edge.
proc lcosc::seam_clear {low high bottom pitch} {
    for {set unit 1} {$unit < [units]} {incr unit} {
        set seam [+ $bottom [* $unit $pitch]]
        if {$low > $seam - 0.65 && $low < $seam} {
            set high [+ $high [- $seam $low]]
            set low $seam
        }
        if {$high > $seam - 0.05 && $high < $seam + 0.65} {
            set high [+ $seam 1.0]
        }
    }
    return [list $low $high]
}

# ---------------------------------------------------------------- floorplan

# Transistor rows stacked on the y axis (beta multiplier, tail, nmos pair,
# pmos pair), the filter row above the pmos pair, the bias resistors below
# and the decoupling array on top. The filter row holds R_B1, C_C1, C_1,
# C_C2 and R_B2 side by side, so that the gate nodes GA and GB are short
# and mirror each other, and the pins TP and TN sit on TopMetal1 at the
# outer R_B ends. A ladder of two sections holds R_B1, R_F1, C_C1, C_F,
# C_C2, R_F2 and R_B2 in that row, with C_1 alone in a row above it. A
# C_C of several units is a column, its first unit in the row and the
# others stacked on it. The pmos of the beta multiplier and the start-up
# pull-up have a well of their own right of the substrate ring.
proc lcosc::floorplan {} {
    variable at
    set mt_gate  [+ [/ [finger_width [key mt_w] [key mt_ng]] 2.0] 0.22]
    set mn_gate  [+ [/ [finger_width [key mn_w] [key mn_ng]] 2.0] 0.22]
    set mp_gate  [+ [/ [finger_width [key mp_w] [key mp_ng]] 2.0] 0.22]
    set mb_gate  [+ [/ [finger_width [key mb_w] [key mb_ng]] 2.0] 0.22]
    set mq_gate  [+ [/ [finger_width [key mq_w] [key mq_ng]] 2.0] 0.22]
    set mu_gate  [+ [/ [finger_width [key mu_w] [key mu_ng]] 2.0] 0.22]
    set ree_half [+ [/ [key ree_w] 2.0] 0.18]

    # The tail row shares its lanes and gate line with XMR
    if {[finger_width [key mt_w] [key mt_ng]] != [finger_width [key mr_w] [key mr_ng]]} {
        error "the tail fingers of [finger_width [key mt_w] [key mt_ng]] um differ from\
            the mirror's of [finger_width [key mr_w] [key mr_ng]] um"
    }

    # transistor rows
    set tail_y 0.0
    set ree_y  [snap [+ $tail_y $mt_gate 0.7 $ree_half]]
    set nmos_y [snap [+ $ree_y $ree_half 0.5 $mn_gate 0.2]]
    set tail_half [row tail $tail_y {
        lcosc_mt_dummy DTL  lcosc_mt XMT1A  lcosc_mt XMT2A  lcosc_mr XMR
        lcosc_mt XMT2B  lcosc_mt XMT1B  lcosc_mt_dummy DTR} {SA SB VSS}]
    set nmos_half [row nmos $nmos_y {
        lcosc_mn_dummy DNL  lcosc_mn XMN1A  lcosc_mn XMN2A
        lcosc_mn XMN2B  lcosc_mn XMN1B  lcosc_mn_dummy DNR} {TP TN SA SB}]

    # Beta multiplier row under the tail: XMB1 between the halves of XMB2,
    # the start-up nmos on the left
    set bias_y    [snap [- $tail_y $mt_gate 1.6 $mb_gate]]
    set bias_half [row bias $bias_y {
        lcosc_mb_dummy DBL  lcosc_mv XMS2  lcosc_mx XMS3  lcosc_mk XMB2A
        lcosc_mb XMB1  lcosc_mk XMB2B  lcosc_mb_dummy DBR} {VSS VP RS}]

    # The ring spans R_G, so that the NGA and NGB rails pass outside its
    # taps and R_S finds the ring between the taps of R_G and R_T
    set rt_head  [snap [+ [/ [key rt_l] 2.0] 0.28]]
    set rg_x     [snap [+ 1.43 [/ [key rg_l] 2.0]]]
    set rg_inner [snap [- $rg_x [/ [key rg_l] 2.0] 0.28]]
    set rg_outer [snap [+ $rg_x [/ [key rg_l] 2.0] 0.28]]

    set pring_x      [snap [max [+ [max $tail_half $nmos_half $bias_half] 0.95] \
        [+ $rg_outer 1.0]]]
    set pring_bottom [snap [- $bias_y $mb_gate 1.1]]
    set pring_top    [snap [+ $nmos_y $mn_gate 0.9]]

    # TopMetal1 straps of TP and TN run between the two guard rings
    set strap_y      [snap [+ $pring_top 0.57 1.2]]
    set nring_bottom [snap [+ $pring_top 1.14 2.4]]
    set pmos_y       [snap [+ $nring_bottom 0.6 $mp_gate 0.2]]

    set pmos_half [row pmos $pmos_y {
        lcosc_mp_dummy DPL  lcosc_mp XMP1A  lcosc_mp XMP2A
        lcosc_mp XMP2B  lcosc_mp XMP1B  lcosc_mp_dummy DPR} {VDD TP TN}]
    set nring_x   [snap [+ $pmos_half 0.95]]
    set nring_top [snap [+ $pmos_y $mp_gate 0.65]]
    set nwell_top [+ $nring_top 0.39]

    # Metal4 rails: SA and SB in the gaps between the inner and outer pair
    # units, so that the source straps can pass the inner units, and TP
    # and TN outside them
    set ree_end [+ [/ [key ree_l] 2.0] 0.24]
    lassign [span XMN1B] outer_left
    lassign [span XMN2B] - inner_right
    set sa_x    [snap [max [/ [+ $outer_left $inner_right] 2.0] [+ $ree_end 0.5]]]
    set tp_x    [snap [+ $sa_x 1.4]]

    # Filter row. In a ladder R_F and C_F take the places of R_B and C_1,
    # and R_B moves outwards, its inner end 3 um from the outer end of R_F.
    set ladder        [expr {[sections] == 2}]
    set middle        [expr {$ladder ? "cf" : "c1"}]
    set row           [expr {$ladder ? "rf" : "rb"}]
    set junction      3.0
    set cap_bottom    [snap [+ $nwell_top 1.5]]
    set middle_half   [/ [+ [key ${middle}_w] 1.2] 2.0]
    set middle_half_h [/ [+ [key ${middle}_l] 1.2] 2.0]
    set cc_full       [+ [key cc_w] 1.2]
    set cc_high       [+ [key cc_l] 1.2]
    set cc_column     [* [units] $cc_high]
    set middle_y      [snap [+ $cap_bottom $middle_half_h]]
    set cc_y          [snap [+ $cap_bottom [/ $cc_high 2.0]]]
    set cc_x          [snap [+ $middle_half 1.0 [/ $cc_full 2.0]]]
    set row_end       [+ [/ [key ${row}_l] 2.0] 0.24]
    set row_x         [snap [+ $middle_half 1.0 $cc_full 0.8 2.0 $row_end]]
    set row_y         [snap [+ $cap_bottom [/ [key ${row}_w] 2.0] 0.5]]
    set rb_end        [+ [/ [key rb_l] 2.0] 0.24]
    set rb_x          $row_x
    if {$ladder} {
        set rb_x      [snap [+ $row_x $row_end $junction $rb_end]]
    }
    set rb_y          [snap [+ $cap_bottom [/ [key rb_w] 2.0] 0.5]]
    set cap_top       [max [+ $cap_bottom $cc_column] [+ $cap_bottom [* 2 $middle_half_h]] \
        [+ $rb_y [/ [key rb_w] 2.0] 1.0] [+ $row_y [/ [key ${row}_w] 2.0] 1.0]]

    # C_1, or C_F in a ladder, can be narrower or wider than the pmos row,
    # so the drops of GA and GB (PA and PB) keep to the outer gate line
    # segments, clear of the TP and TN rails, and reach the capacitors
    # under their plates where needed. A small pair leaves the outer
    # segments too short, and the drops then pass over the rails.
    lassign [span XMP1B] - pmos_right
    set drop          [min [max [+ $middle_half 0.5] [+ $tp_x 1.95]] [- $pmos_right 1.15]]
    set ga_x          [snap -$drop]
    set gb_x          [snap $drop]

    # The NGB column of TopMetal1 keeps 1.64 um from the pin pad of R_B2
    set landing_x  [snap [max [+ $pring_x 1.95] [+ $rb_x $rb_end 4.65]]]

    # The pin and gate-node pads on the two ends of an R_B are TopMetal1,
    # which needs 1.64 um between them.
    if {[key rb_l] < [kiltank::spec::limit rb_l_min]} {
        error "R_B of [key rb_l] um is too short for the TopMetal1 pads at its ends"
    }
    if {[key rb_w] > [kiltank::spec::limit rb_w_max]} {
        error "R_B of [key rb_w] um is too wide for the filter row"
    }

    # The ladder's R_F has TopMetal1 pads on both ends and shares the row
    # with R_B, so it takes the limits of R_B. The middle of the row is
    # drawn square.
    set ladder_names {}
    if {$ladder} {
        if {[key rf_l] < [kiltank::spec::limit rf_l_min]} {
            error "R_F of [key rf_l] um is too short for the TopMetal1 pads at its ends"
        }
        if {[key rf_w] > [kiltank::spec::limit rb_w_max]} {
            error "R_F of [key rf_w] um is too wide for the filter row"
        }
        if {[key cf_w] != [key cf_l]} {
            error "C_F of [key cf_w] by [key cf_l] um is not square, as the filter row draws it"
        }
        if {min([key c1_w], [key c1_l]) < [kiltank::spec::limit ladder_c1_min]} {
            error "C_1 of [key c1_w] by [key c1_l] um is below the [kiltank::spec::limit ladder_c1_min] um that the row of a ladder's C_1 draws"
        }

        # NGB runs in Metal5 just above the heads, under the TopMetal1
        # risers of GA and GB, and meets the top plate of C_C2 through a
        # TopVia1 beside it. The risers widen 1.64 um above that TopVia1.
        set pads_top  [- [max [+ $rb_y [/ [key rb_w] 2.0]] [+ $row_y [/ [key rf_w] 2.0]]] 0.07]
        set ngb_low   [snap [+ $pads_top 0.3]]
        lassign [seam_clear $ngb_low [+ $ngb_low 2.0] $cap_bottom $cc_high] ngb_low ngb_high
        set riser_low [snap [+ $ngb_high 1.64]]
        set cc_edge   [snap [+ $cc_x [/ $cc_full 2.0]]]
        if {$ngb_high > $cap_bottom + $cc_column - 1.3} {
            error "C_C of [units] x [key cc_w] by [key cc_l] um is too small for the NGB strap above R_B and R_F"
        }

        # C_1 centred above the row, 1 um clear of it and tall enough to
        # meet the risers
        variable cells
        lassign [dict get $cells lcosc_c1 bounds] x1 y1 x2 y2
        set c1_half_w [/ [- $x2 $x1] 2.0]
        set c1_half_h [/ [- $y2 $y1] 2.0]
        set c1_bottom [max [+ $cap_top 1.0] [- [+ $riser_low 2.8] [* 2 $c1_half_h]]]
        set c1_row_y  [snap [+ $c1_bottom $c1_half_h]]
        set cap_top   [+ $c1_row_y $c1_half_h]
        foreach name {ngb_low ngb_high riser_low cc_edge c1_half_w c1_half_h c1_row_y} {
            dict set ladder_names $name [set $name]
        }
    }

    # Supply feed, decoupling and its damping resistor left of R_B1. The
    # Metal5 tie of R_D to the ring keeps clear of the NGA landing.
    set feed_y    [snap [+ $cap_top 1.5]]
    set cd_bottom [snap [+ $feed_y 1.5]]
    set rd_end    [+ [/ [key rd_l] 2.0] 0.24]
    set rd_x      [snap [- [max [+ $rb_x $rb_end 3.85 [/ [key rd_w] 2.0] 0.18] \
        [+ $landing_x 2.5]]]]
    set rd_y      [snap [+ $cap_bottom $rd_end 1.0]]

    # bias network
    set rt_half   [+ [/ [key rt_w] 2.0] 0.18]
    set rg_half   [+ [/ [key rg_w] 2.0] 0.18]
    set rt_y      [snap [- $pring_bottom 0.75 $rt_half]]
    set ibias_y   [snap [- $rt_y $rt_half 0.85]]
    set rg_y      [snap [- $ibias_y 0.85 $rg_half]]

    # R_S below R_G, its RS end under XMB2B where the length allows. The far
    # end climbs to the ring between the taps of R_G and R_T, so a bar that
    # must shift for it reaches the tap by a Metal4 jog. A short R_T puts its
    # VM rail under XMB2B, and the RS drop then keeps 0.8 um from the rail.
    set rs_half   [+ [/ [key rs_w] 2.0] 0.18]
    set rs_y      [snap [- $rg_y $rg_half 0.8 $rs_half]]
    set rs_head   [snap [+ [/ [key rs_l] 2.0] 0.28]]
    set rs_tap    [mos_get XMB2B x]
    if {abs($rs_tap - $rt_head) < 0.8} {
        set rs_tap [snap [expr {$rs_tap < $rt_head ? $rt_head - 0.8 : $rt_head + 0.8}]]
    }
    set far_low   [- 1.0 $rg_outer]
    set far_high  [- -1.0 $rt_head]
    if {$far_low > $far_high} {
        error "R_G and R_T leave no room for the ring tie of R_S"
    }
    set rs_far    [snap [min $far_high [max $far_low [- $rs_tap [* 2 $rs_head]]]]]
    set rs_x      [snap [+ $rs_far $rs_head]]

    # Bias pmos well. Its quad row puts the VP gate line at the height of
    # the VP lane of the beta multiplier row and XMS1 sits under the quad
    # at the height of the SX line. The well keeps its left edge 0.3 um
    # right of the NGB rail, so a quad of wider devices moves it outwards
    # instead of onto the substrate ring.
    set quad        {lcosc_mq XMB5A  lcosc_mq XMB3  lcosc_mq XMB4  lcosc_mq XMB5B}
    set pullup_half [+ [* [key mu_ng] [+ [key mu_l] 0.38] 0.5] 0.15]
    set well_half   [snap [+ [max [snap [/ [row_total $quad 0.8] 2.0]] $pullup_half] 0.95]]
    set well_x      [snap [max [+ $landing_x 6.6] [+ $landing_x 0.3 $well_half]]]
    set quad_y      [snap [+ $bias_y $mq_gate]]
    set pullup_y    [snap [- $bias_y 1.7]]
    row quad $quad_y $quad {VDD IBIAS} $well_x
    transistor lcosc_mu XMS1 $well_x $pullup_y
    set well_top    [snap [+ $quad_y $mq_gate 0.65]]
    set well_bottom [snap [- $pullup_y $mu_gate 0.65]]

    place lcosc_ree XREE 0 $ree_y 90
    place lcosc_rb  XRB1 -$rb_x $rb_y 90
    place lcosc_rb  XRB2 $rb_x $rb_y 90
    place lcosc_rd  XRD  $rd_x $rd_y
    place lcosc_rt  XRT  0 $rt_y 90
    place lcosc_rg  XRG1 -$rg_x $rg_y 90
    place lcosc_rg  XRG2 $rg_x $rg_y 90
    place lcosc_rs  XRS  $rs_x $rs_y 90
    if {$ladder} {
        place lcosc_rf XRF1 -$row_x $row_y 90
        place lcosc_rf XRF2 $row_x $row_y 90
        place lcosc_cf XCF  0 $middle_y
        place lcosc_c1 XC1  0 $c1_row_y
    } else {
        place lcosc_c1 XC1  0 $middle_y
    }
    place lcosc_cc  XCC1 -$cc_x $cc_y
    place lcosc_cc  XCC2 $cc_x $cc_y
    for {set unit 1} {$unit < [units]} {incr unit} {
        set letter [string index BCD [- $unit 1]]
        set y [snap [+ $cap_bottom [* [+ $unit 0.5] $cc_high]]]
        place lcosc_cc XCC1$letter -$cc_x $y
        place lcosc_cc XCC2$letter $cc_x $y
    }
    set vdd_channel [decoupling $cd_bottom]

    foreach name {
        tail_y ree_y nmos_y pmos_y pring_x pring_bottom pring_top strap_y
        nring_x nring_bottom nring_top nwell_top ree_end sa_x tp_x
        cap_bottom middle_half middle_half_h cc_full cc_high middle_y cc_y cc_x rb_end rb_x rb_y
        ga_x gb_x
        ladder middle row junction row_end row_x row_y
        landing_x feed_y cd_bottom rd_end rd_x rd_y
        rt_y ibias_y rg_y rt_head rg_inner rg_outer vdd_channel
        bias_y rs_y rs_head rs_tap rs_x well_x quad_y pullup_y well_half
        well_top well_bottom
    } {
        dict set at $name [set $name]
    }
    set at [dict merge $at $ladder_names]
}

# ---------------------------------------------------------------- wiring

proc lcosc::wire_rows {} {
    variable at
    dict with at {}

    # tail and mirror
    set tail {XMT1A XMT2A XMR XMT2B XMT1B}
    lassign [span XMT1A] tail_left
    lassign [span XMT1B] - tail_right
    set vm_y [gate_line $tail 1 $tail_left [max $tail_right [+ $rt_head 0.3]]]
    foreach net {SA SB} {
        hline m3 $tail_left $tail_right [lane tail $net] [lane_width tail]
    }
    hline m3 -$pring_x $pring_x [lane tail VSS] [lane_width tail]
    lane_vias tail SA {XMT1A XMT1B} drain
    lane_vias tail SB {XMT2A XMT2B} drain
    lane_vias tail VSS $tail source
    foreach name $tail {
        gate_pads $name
    }

    diode XMR 1

    # nmos pair
    lassign [span XMN1A] nmos_left
    lassign [span XMN1B] - nmos_right
    foreach net {TP TN SA SB} {
        hline m3 $nmos_left $nmos_right [lane nmos $net] [lane_width nmos]
    }
    lane_vias nmos TP {XMN1A XMN1B} drain
    lane_vias nmos TN {XMN2A XMN2B} drain
    lane_vias nmos SA {XMN1A XMN1B} source
    lane_vias nmos SB {XMN2A XMN2B} source

    # Metal4 source straps over the SA and SB lanes. The SB strap stops
    # short of the SA rail, which crosses its lane.
    set source_left [- 0.75 $sa_x]
    foreach {net left} [list SA $nmos_left SB $source_left] {
        set y [lane nmos $net]
        rect m4 $left [- $y 0.4] $nmos_right [+ $y 0.4]
        via [/ [+ $left $nmos_right] 2.0] $y 3 4 [- $nmos_right $left 0.2] [- [lane_width nmos] 0.1]
    }
    lassign [span XMN2A] ngb_left
    gate_line {XMN1A XMN1B} -1 [- -$landing_x 0.7] $nmos_right 0.8
    gate_line {XMN2A XMN2B} 1 $ngb_left [+ $landing_x 0.7] 0.8

    # pmos pair, gate lines widened for the filter
    lassign [span XMP1A] pmos_left
    lassign [span XMP1B] - pmos_right
    foreach net {TP TN} {
        hline m3 $pmos_left $pmos_right [lane pmos $net] [lane_width pmos]
    }
    hline m3 -$nring_x $nring_x [lane pmos VDD] [lane_width pmos]
    set y [lane pmos VDD]
    rect m4 -$nring_x [- $y 0.4] $nring_x [+ $y 0.4]
    via 0 $y 3 4 [- [* 2 $nring_x] 0.2] [- [lane_width pmos] 0.1]
    lane_vias pmos TP {XMP1A XMP1B} drain
    lane_vias pmos TN {XMP2A XMP2B} drain
    lane_vias pmos VDD {XMP1A XMP2A XMP2B XMP1B} source
    gate_line {XMP1A XMP1B} 1 $pmos_left $pmos_right 0.8
    gate_line {XMP2A XMP2B} -1 $pmos_left $pmos_right 0.8
    dict set at pmos_left $pmos_left
    dict set at pmos_right $pmos_right

    # dummies
    foreach {name ring y} [list DTL $pring_x $tail_y DTR $pring_x $tail_y \
            DNL $pring_x [- $nmos_y 1.8] DNR $pring_x [- $nmos_y 1.8] \
            DPL $nring_x $pmos_y DPR $nring_x $pmos_y] {
        dummy $name $ring $y
    }

    # drain rails between the pair rows, source rails down to the tail
    foreach {x net upper lower landing} [list \
            -$tp_x TN pmos nmos 0.7 \
            $tp_x  TP pmos nmos 0.7 \
            -$sa_x SA nmos tail 2.0 \
            $sa_x  SB nmos tail 2.0] {
        vline m4 $x [- [lane $lower $net] 0.45] [+ [lane $upper $net] 0.45] 0.9
        via $x [lane $upper $net] 3 4 0.7 [- [lane_width $upper] 0.1]
        via $x [lane $lower $net] 3 4 $landing [- [lane_width $lower] 0.1]
    }

    # degeneration heads under the source rails
    set head [- [key ree_w] 0.24]
    foreach side {-1 1} {
        set x [* $side $ree_end]
        via $x $ree_y 2 3 0.27 $head
        foreach layer {m3 m4} {
            rect $layer [* $side [- $ree_end 0.185]] [- $ree_y [/ $head 2.0] 0.05] \
                [* $side [+ $sa_x 0.45]] [+ $ree_y [/ $head 2.0] 0.05]
        }
        set near [+ $ree_end 0.25]
        set far [+ $sa_x 0.35]
        via [* $side [/ [+ $near $far] 2.0]] $ree_y 3 4 [- $far $near] [- $head 0.1]
    }
}

# ---------------------------------------------------------------- bias

# Beta multiplier, start-up devices, R_S and the bias pmos well. The bias
# row carries, top first, the VSS, VP and RS lanes under the VN gate line.
# XMS2 and XMS3 are too narrow to reach the outer lanes, so their columns
# meet short metal3 and metal4 stubs at the middle of the row.
proc lcosc::wire_bias {} {
    variable at
    dict with at {}
    set matched {XMB2A XMB1 XMB2B}
    set quad    {XMB5A XMB3 XMB4 XMB5B}
    lassign [span XMB2A] matched_left
    lassign [span XMB2B] - matched_right
    lassign [span DBR] - row_right
    lassign [span XMB5A] quad_left
    lassign [span XMB5B] - quad_right
    set sink    [mos_get XMS2 x]
    set starter [mos_get XMS3 x]

    # bias row lanes
    hline m3 -$pring_x $pring_x [lane bias VSS] [lane_width bias]
    set vp_column [lindex [columns XMS3 source] 0]
    hline m3 [- $vp_column 0.1] $row_right [lane bias VP] [lane_width bias]
    hline m3 $matched_left $matched_right [lane bias RS] [lane_width bias]
    lane_vias bias VP {XMB2A XMB2B} drain
    lane_vias bias RS {XMB2A XMB2B} source
    lane_vias bias VSS XMB1 source
    foreach name [concat $matched XMS2 $quad XMS1] {
        gate_pads $name
    }

    # VN gate line from XMS2 to every drain column of XMB3 in the well
    set vn_taps [columns XMB3 drain]
    set vn_y [gate_line $matched 1 [- $sink 0.3] [+ [lindex $vn_taps end] 0.2]]
    diode XMB1 1
    set half [pad_half XMS2]
    rect m2 [- $sink $half] [gate_y XMS2 1] [+ $sink $half] [+ $vn_y 0.2]
    via $sink $vn_y 2 3 0.3 0.2
    foreach vn_tap $vn_taps {
        via $vn_tap $vn_y 2 3 0.2 0.3
    }

    # dummies on the VSS lane, the source of XMS2 through DBL
    foreach name {DBL DBR} {
        short $name
        via [mos_get $name x] [lane bias VSS] 2 3 0.2 0.7
    }
    via [mos_get DBL x] $bias_y 2 3 0.2 0.4
    column_via XMS2 drain $bias_y 3
    hline m3 [mos_get DBL x] [lindex [columns XMS2 drain] 0] $bias_y 0.3

    # SX from XMS2 to below XMS3, then in metal5 to XMS1
    set sx_column [lindex [columns XMS2 source] 0]
    column_via XMS2 source $bias_y 4
    vline m4 $sx_column [- $pullup_y 0.2] [+ $bias_y 0.2] 0.3
    hline m4 $sx_column $starter $pullup_y 0.4
    via $starter $pullup_y 4 5

    # The columns of XMS1 are short of M1.d, so their metal1 runs outwards
    set edge [+ [/ [mos_get XMS1 l] 2.0] 0.15]
    set sx_x [snap [- $well_x $edge 0.65]]
    rect m1 [- $well_x $edge] [- $pullup_y 0.105] [- $well_x $edge 0.4] [+ $pullup_y 0.105]
    rect m2 [- $well_x $edge] [- $pullup_y 0.145] [- $sx_x 0.25] [+ $pullup_y 0.145]
    via $sx_x $pullup_y 2 5
    hline m5 $starter $sx_x $pullup_y 0.4
    dict set at sx_x $sx_x

    # XMS1 source to the well ring, gate down and across to the substrate ring
    rect m1 [+ $well_x $edge] [- $pullup_y 0.105] [+ $well_x $well_half] [+ $pullup_y 0.105]
    rect m2 [+ $well_x $edge] [- $pullup_y 0.145] [+ $well_x $well_half] [+ $pullup_y 0.145]
    via [+ $well_x $well_half] $pullup_y 1 2 0.4 0.8
    set half [pad_half XMS1]
    set low [- $pullup_y 1.3]
    rect m2 [- $well_x $half] [- [gate_y XMS1 -1] 0.1] [- $well_x $half -0.8] [- $low 0.15]
    hline m2 $pring_x [- $well_x $half -0.8] $low 0.3
    via $pring_x $low 1 2 0.4 0.8

    # RS from the XMB2 sources down to R_S, whose far end meets the ring
    set rs_near [+ $rs_x $rs_head]
    via $rs_tap [lane bias RS] 3 4 0.4 0.7
    vline m4 $rs_tap $rs_y [lane bias RS] 0.5
    rect m4 [- [min $rs_tap $rs_near] 0.25] [- $rs_y 0.25] \
        [+ [max $rs_tap $rs_near] 0.25] [+ $rs_y 0.25]
    via $rs_near $rs_y 2 4
    set rs_low [- $rs_x $rs_head]
    via $rs_low $rs_y 2 4
    vline m4 $rs_low $rs_y $pring_bottom 0.5
    via $rs_low $pring_bottom 1 4 0.8 0.4

    # quad row: VDD and IBIAS lanes, VP gate line, XMB4 as diode
    hline m3 [- $well_x $well_half] [+ $well_x $well_half] [lane quad VDD] [lane_width quad]
    set ibias_x [snap [+ $well_x $well_half -0.7]]
    hline m3 $quad_left [+ $ibias_x 0.3] [lane quad IBIAS] [lane_width quad]
    lane_vias quad VDD $quad source
    lane_vias quad IBIAS {XMB5A XMB5B} drain
    hline m3 $row_right $quad_left $bias_y 0.4
    gate_line $quad -1 $quad_left $quad_right
    diode XMB4 -1

    # IBIAS down the right of the well and back under the ring in metal5
    via $ibias_x [lane quad IBIAS] 3 4
    vline m4 $ibias_x $ibias_y [lane quad IBIAS] 0.5
    via $ibias_x $ibias_y 4 5
    hline m5 0.6 $ibias_x $ibias_y 0.5
    via 0.6 $ibias_y 4 5

    # VDD of the well from the supply feed line
    set feed_x [snap [+ $well_x 2.0]]
    vline m5 $feed_x [lane quad VDD] $feed_y 2.0
    via $feed_x [lane quad VDD] 3 5 1.8 0.7
    rect m5 $nring_x [- $feed_y 0.75] [+ $feed_x 1.0] [+ $feed_y 0.75]
}

# ---------------------------------------------------------------- start-up

# XMS3 between the VP lane, the VN gate line and the SX line below it
proc lcosc::wire_starter {} {
    variable at
    set starter  [mos_get XMS3 x]
    set bias_y   [dict get $at bias_y]
    set pullup_y [dict get $at pullup_y]
    gate_pads XMS3
    column_via XMS3 source [lane bias VP] 3

    # up to the VN gate line
    set vn_y      [gate_y XMB2A 1]
    set vn_column [lindex [columns XMS3 drain] 0]
    column_via XMS3 drain $bias_y 4
    vline m4 $vn_column [- $bias_y 0.2] $vn_y 0.3
    via $vn_column $vn_y 3 4 0.3 0.2

    # gate down to the SX line
    set half [pad_half XMS3]
    rect m2 [- $starter $half] [gate_y XMS3 -1] [+ $starter $half] [- $pullup_y 0.3]
    via $starter $pullup_y 2 4
}

# Via stack of an R_B head: metal2 from the cell up to metal5 on a pad
# that reaches out from the head by reach um (negative to the left).
proc lcosc::head_stack {x y length reach} {
    set sense [expr {$reach < 0 ? -1 : 1}]
    set near [- $x [* $sense 0.3]]
    set far [+ $x $reach]
    via $x $y 2 3 0.27 $length
    foreach layer {m3 m4 m5} {
        rect $layer $near [- $y [/ $length 2.0] 0.05] $far [+ $y [/ $length 2.0] 0.05]
    }
    via [/ [- [+ $x $far] [* $sense 0.3]] 2.0] $y 3 5 [+ [abs $reach] 0.1] [- $length 0.2]
}

# Metal1 and metal2 tabs beside an R_F head, towards its via stack, with
# three more Via1 columns and a Via2 array. The Via1 columns keep 0.31 um
# from the cell's own, so the two never form one array of the V1.b1 kind.
proc lcosc::head_tabs {x y length sense} {
    set low  [- $y [/ $length 2.0] 0.05]
    set high [+ $y [/ $length 2.0] 0.05]
    rect m1 [- $x [* $sense 0.14]] $low [+ $x [* $sense 1.7]] $high
    rect m2 [- $x [* $sense 0.185]] $low [+ $x [* $sense 2.0]] $high
    via [+ $x [* $sense 1.0]] $y 1 2 1.2 [- $length 0.1]
    via [+ $x [* $sense 1.0175]] $y 2 3 1.765 $length
}

proc lcosc::wire_passives {} {
    variable at
    dict with at {}
    set nga_y [gate_y XMN1A -1]
    set ngb_y [gate_y XMN2A 1]
    set ga_y  [gate_y XMP1A 1]
    set gb_y  [gate_y XMP2A -1]
    set head  [- [key rb_w] 0.24]
    set row_head [- [key ${row}_w] 0.24]

    # R_B ends: gate node towards the capacitors, pin outwards on TopMetal1
    foreach side {-1 1} {
        set inner [* $side [- $rb_x $rb_end]]
        set outer [* $side [+ $rb_x $rb_end]]
        head_stack $inner $rb_y $head [* [- $side] 2.0]
        head_stack $outer $rb_y $head [* $side 2.0]
        via [- $outer [* [- $side] 0.7]] $rb_y 5 6 1.46 [- $head 0.4]
        set pin_x [+ $outer [* $side 0.85]]
        rect m6 [- $pin_x 1.0] [- $strap_y 1.0] [+ $pin_x 1.0] $rb_y
        rect m6 [* $side [- $tp_x 1.0]] [- $strap_y 1.0] [+ $pin_x 1.0] [+ $strap_y 1.0]
        via [* $side $tp_x] $strap_y 4 6 1.46 1.46
        dict set at pin_x$side $pin_x
    }

    # The units of a C_C column abut, so their bottom plates form one sheet
    # of Metal5. Their top plates are 1.6 um apart, below TM1.b, so a
    # TopMetal1 bar of the full plate width fills each seam.
    set plate_half [- [/ [key cc_w] 2.0] 0.2]
    for {set unit 1} {$unit < [units]} {incr unit} {
        set seam [+ $cap_bottom [* $unit $cc_high]]
        foreach x [list -$cc_x $cc_x] {
            rect m6 [- $x $plate_half] [- $seam 0.8] [+ $x $plate_half] [+ $seam 0.8]
        }
    }

    # GA, or PA in a ladder: the inner end of the row resistor to the top
    # plates of C_C1 and the middle capacitor, all TopMetal1
    set inner [- [- $row_x $row_end]]
    via [+ $inner 0.7] $row_y 5 6 1.46 [- $row_head 0.4]
    lassign [seam_clear [- $row_y [/ $row_head 2.0] 0.2] [+ $row_y [/ $row_head 2.0] 0.2] \
        $cap_bottom $cc_high] low high
    rect m6 [- $inner 0.45] $low [- $cc_x] $high
    set plate_low  [+ $cap_bottom 1.3]
    set plate_high [- [min [+ $middle_y [/ [key ${middle}_l] 2.0]] [+ $cc_y [/ [key cc_l] 2.0]]] 0.7]
    set bridge_left  [- [/ [key cc_w] 2.0] $cc_x 1.0]
    set bridge_right [- 1.0 [/ [key ${middle}_w] 2.0]]
    rect m6 $bridge_left $plate_low $bridge_right $plate_high
    rect m6 [min $bridge_left [- $ga_x 1.57]] [- $ga_y 1.15] \
        [max $bridge_right [+ $ga_x 1.57]] [+ $plate_low 1.0]
    via $ga_x [+ $ga_y 0.5] 4 5 2.3 1.4
    via $ga_x [+ $ga_y 0.5] 5 6 2.3 2.3
    rect m4 $pmos_left [- $ga_y 0.2] $pmos_right [+ $ga_y 0.6]
    via [/ [+ $pmos_left $pmos_right] 2.0] [+ $ga_y 0.2] 3 4 [- $pmos_right $pmos_left 0.2] 0.6

    # GB, or PB in a ladder: the other inner end to the bottom plates, all
    # Metal5
    set inner [- $row_x $row_end]
    rect m5 [- $inner 1.0] [- $row_y [/ $row_head 2.0] 0.05] [+ $cc_x [/ $cc_full 2.0] -0.5] \
        [+ $row_y [/ $row_head 2.0] 0.05]
    rect m5 [- $middle_half 0.5] $cap_bottom [+ $middle_half 1.5] [+ $cap_bottom [* 2 $middle_half_h]]
    rect m5 [- $gb_x 1.0] [- $gb_y 0.8] [+ $gb_x 1.0] [+ $cap_bottom 1.0]
    rect m5 $pmos_left [- $gb_y 0.6] $gb_x [+ $gb_y 0.2]

    # The Metal4 gate line is cut round the TP and TN rails. A narrow pmos
    # row leaves its outer segments short of the Via4 under the drop, or of
    # any via, and the drop then lies over the TP rail. Such a via or
    # segment is left out, and the Metal5 strip meets the gate line through
    # the vias of the segments that remain.
    if {[snap [- $gb_x 1.0]] >= [snap [+ $tp_x 0.95]]} {
        via $gb_x [- $gb_y 0.2] 4 5 2.0 1.2
    }
    foreach {left right} [list $pmos_left [- -$tp_x 0.95] [- 0.95 $tp_x] [- $tp_x 0.95] \
            [+ $tp_x 0.95] $pmos_right] {
        if {$right - $left < 0.6} continue
        rect m4 $left [- $gb_y 0.6] $right [+ $gb_y 0.2]
        via [/ [+ $left $right] 2.0] [- $gb_y 0.2] 3 5 [- $right $left 0.2] 0.6
    }

    # NGA from the bottom plate of C_C1, NGB from the top plate of C_C2.
    # A wide tail puts the landings outside the capacitors, so each takes a
    # strap to its plate: NGA in Metal5 under the heads of R_B1 and R_D,
    # NGB in TopMetal1 above the pin pad of R_B2. The NGA strap and the head
    # stacks above it are both wider than 0.39 um, so the gap between them
    # is the 0.24 um of M5.e, not the 0.21 um of M5.b.
    set plate_x   [- [+ $cc_x [/ [key cc_w] 2.0]] 2.0]
    set nga_top   [- $rb_y [/ $head 2.0] 0.29]
    set nga_low   [- $rb_y [/ $head 2.0] 1.66]
    lassign [seam_clear [+ $rb_y [/ $head 2.0] 0.22 1.64 0.2] [+ $rb_y [/ $head 2.0] 0.22 1.64 0.2 2.0] \
        $cap_bottom $cc_high] ngb_strap ngb_top
    rect m5 [- -$landing_x 1.0] [- $nga_y 0.7] [+ -$landing_x 1.0] $nga_top
    rect m5 [- -$landing_x 1.0] $nga_low -$plate_x $nga_top
    if {$ladder} {
        # NGB in Metal5 above the heads of R_F2 and R_B2
        rect m6 $plate_x $ngb_low [+ $cc_edge 1.0] $ngb_high
        via [+ $cc_edge 1.0] [+ $ngb_low 1.0] 5 6 1.0 1.0
        rect m5 [+ $cc_edge 0.3] $ngb_low [+ $landing_x 1.0] [+ $ngb_low 2.0]
        rect m5 [- $landing_x 1.0] [- $ngb_y 0.7] [+ $landing_x 1.0] [+ $ngb_low 2.0]
    } else {
        set drop [- $cap_bottom 1.5]
        rect m6 [- $landing_x 1.15] [- $drop 1.15] [+ $landing_x 1.15] $ngb_top
        rect m6 $plate_x $ngb_strap [+ $landing_x 1.15] $ngb_top
        via $landing_x $drop 5 6 1.46 1.46
        rect m5 [- $landing_x 1.0] [- $ngb_y 0.7] [+ $landing_x 1.0] $drop
    }
    foreach {x y} [list -$landing_x $nga_y $landing_x $ngb_y] {
        rect m3 [- $x 0.7] [- $y 0.7] [+ $x 0.7] [+ $y 0.7]
        via $x $y 3 5 1.2 1.2
    }

    # bias network
    set vm_y [gate_y XMT1A 1]
    vline m4 $rt_head $rt_y $vm_y 0.5
    via $rt_head $rt_y 2 4
    via $rt_head $vm_y 3 4

    hline m4 -$rt_head $rg_inner $ibias_y 0.5
    vline m4 -$rt_head $ibias_y $rt_y 0.5
    via -$rt_head $rt_y 2 4
    foreach side {-1 1} {
        vline m4 [* $side $rg_inner] $rg_y $ibias_y 0.5
        via [* $side $rg_inner] $rg_y 2 4
        vline m4 [* $side $rg_outer] $rg_y $rt_y 0.5
        via [* $side $rg_outer] $rg_y 2 4
        hline m4 [* $side $rg_outer] [* $side $landing_x] $rt_y 0.5
    }
    vline m4 -$landing_x $rt_y $nga_y 0.5
    vline m4 $landing_x $rt_y $ngb_y 0.5

    # supply feed from both ends of the pmos source lane
    foreach side {-1 1} {
        set x [* $side $nring_x]
        rect m4 [- $x 0.75] [- [lane pmos VDD] 0.4] [+ $x 0.75] [+ $feed_y 0.75]
        via $x $feed_y 4 5 1.4 1.4
    }
    rect m5 [- -$nring_x 0.75] [- $feed_y 0.75] [+ $nring_x 0.75] [+ $feed_y 0.75]
    vline m5 0 $feed_y $vdd_channel 2.0

    # damping resistor between the decoupling plates and the substrate ring
    set rd_head [- [key rd_w] 0.24]
    foreach y [list [- $rd_y $rd_end] [+ $rd_y $rd_end]] {
        foreach layer {m3 m4 m5} {
            rect $layer [- $rd_x [/ $rd_head 2.0] 0.05] [- $y 0.185] [+ $rd_x [/ $rd_head 2.0] 0.05] [+ $y 0.185]
        }
        via $rd_x $y 2 5 $rd_head 0.27
    }
    vline m5 $rd_x [+ $rd_y $rd_end -0.2] [+ $cd_bottom 1.0] 2.0
    if {$rd_x < 1.0 - $cd_edge} {
        # a wide ring puts R_D left of the array
        rect m5 $rd_x $cd_bottom [- 1.0 $cd_edge] [+ $cd_bottom 2.0]
    }
    set tie_y [lane tail VSS]
    vline m5 $rd_x [- $tie_y 0.5] [- $rd_y $rd_end -0.2] 2.0
    hline m5 -$pring_x $rd_x $tie_y 1.0
    via -$pring_x $tie_y 3 5 0.7 0.7
}

# ---------------------------------------------------------------- ladder

# R_F ends and the first section of a ladder. The outer end of R_F and the
# inner end of R_B share a via stack in the junction, and a TopMetal1 riser
# takes the node up to a strap along C_1. GA meets the top plate of C_1
# directly. GB lands on a Metal5 tab of its bottom plate, where TopVia1
# cuts fill the strap's end.
proc lcosc::wire_ladder {} {
    variable at
    dict with at {}
    set row_head   [- [key rf_w] 0.24]
    set joint_y    $rb_y
    set joint_head [- [key rb_w] 0.24]
    if {[key rf_w] < [key rb_w]} {
        set joint_y    $row_y
        set joint_head $row_head
    }
    set reach      [+ [/ $junction 2.0] 0.45]
    set strap_low  [- $c1_row_y $c1_half_h -1.6]
    set strap_high [- [+ $c1_row_y $c1_half_h] 1.6]
    set outer_edge [+ $rb_x $rb_end 0.45]

    foreach side {-1 1} {
        set inner [* $side [- $row_x $row_end]]
        set outer [* $side [+ $row_x $row_end]]
        set joint [* $side [+ $row_x $row_end [/ $junction 2.0]]]
        head_stack $inner $row_y $row_head [* [- $side] 2.0]
        head_stack $outer $row_y $row_head [* $side $junction]
        head_tabs $inner $row_y $row_head [- $side]
        head_tabs $outer $row_y $row_head $side
        via $joint $joint_y 5 6 [+ $junction 0.06] [- $joint_head 0.4]

        # riser, widened once clear of the pads and the NGB TopVia1
        rect m6 [- $joint $reach] [- $joint_y [/ $joint_head 2.0] -0.2 0.42] \
            [+ $joint $reach] $strap_high
        rect m6 [* $side [+ $cc_edge 1.0]] $riser_low [* $side $outer_edge] $strap_high
    }

    # GA strap into the top plate of C_1
    rect m6 -$outer_edge $strap_low [- 1.6 $c1_half_w] $strap_high

    # GB strap, kept 1.64 um from the top plate, and the tab under its end
    set tab_x [+ $c1_half_w 0.84]
    rect m6 $tab_x $strap_low $outer_edge $strap_high
    rect m5 [- $c1_half_w 0.5] [- $c1_row_y $c1_half_h] [+ $tab_x 4.14] [+ $c1_row_y $c1_half_h]
    via [+ $tab_x 1.92] $c1_row_y 5 6 3.0 [- $strap_high $strap_low 0.84]
}

proc lcosc::labels {} {
    variable at
    dict with at {}
    tag TP    m6 [dict get $at pin_x1] $rb_y 1
    tag TN    m6 [dict get $at pin_x-1] $rb_y 2
    tag IBIAS m4 [/ [- $rg_inner $rt_head] 2.0] $ibias_y 3
    tag VDD   m5 0 $feed_y 4
    tag VSS   m3 [- 0.4 $pring_x] [lane tail VSS] 5
    tag SA    m4 -$sa_x [/ [+ $ree_y [lane nmos SA]] 2.0]
    tag SB    m4 $sa_x [/ [+ $ree_y [lane nmos SB]] 2.0]
    if {$ladder} {
        tag PA m6 $ga_x [+ $cap_bottom 0.5]
        tag PB m5 $gb_x [- $cap_bottom 0.5]
        tag GA m6 [- [+ $c1_half_w 3.0]] $c1_row_y
        tag GB m6 [+ $c1_half_w 3.0] $c1_row_y
    } else {
        tag GA m6 $ga_x [+ $cap_bottom 0.5]
        tag GB m5 $gb_x [- $cap_bottom 0.5]
    }
    tag NGA   m5 -$landing_x [+ [gate_y XMN1A -1] 1.5]
    tag NGB   m5 $landing_x [+ [gate_y XMN2A 1] 1.5]
    tag VM    m3 [- [lindex [span XMT1B] 1] 0.5] [gate_y XMT1A 1]
    tag DM    m5 $rd_x [+ $rd_y $rd_end 1.0]
    tag VN    m3 [mos_get XMB1 x] [gate_y XMB1 1]
    tag VP    m3 [/ [+ [lindex [span DBR] 1] [lindex [span XMB5A] 0]] 2.0] $bias_y
    tag SX    m5 [/ [+ [mos_get XMS3 x] $sx_x] 2.0] $pullup_y
    tag RS    m3 [mos_get XMB1 x] [lane bias RS]
}

# ---------------------------------------------------------------- main

proc lcosc::main {} {
    variable size
    variable cells
    variable root
    set build $::env(KILTANK_BUILD)

    # the sizing is read as data, never sourced
    lappend ::auto_path [file join $root kiltank]
    package require kiltank
    set size [kiltank::sizing::read_sizing [file join $build sizing.tcl]]
    if {[sections] ni {1 2}} {
        error "filter_sections is [sections], but the layout draws one or two gate-filter sections"
    }
    if {[units] ni {1 2 3 4}} {
        error "cc_units is [units], but the layout draws one to four units of C_C a side"
    }
    cd $build
    file delete -force lcosc.mag lcosc.gds

    drc off
    devices
    cellname create lcosc
    load lcosc
    floorplan
    guard_rings
    wire_rows
    wire_passives
    if {[sections] == 2} {
        wire_ladder
    }
    wire_bias
    wire_starter
    paint_vias
    labels

    writeall force lcosc {*}[dict keys $cells]
    gds write lcosc.gds
    foreach file {lcosc.mag lcosc.gds} {
        if {![file isfile $file]} {
            error "Magic wrote no $file"
        }
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    puts [format "lcosc: %.2f by %.2f um" [- $x2 $x1] [- $y2 $y1]]
}

proc lcosc::run {} {
    if {[catch {main} message]} {
        puts stderr "lcosc: $message"
        exit 1
    }
    quit -noprompt
}

lcosc::run
