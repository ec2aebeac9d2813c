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
}

# ---------------------------------------------------------------- drawing

proc lcosc::key {name} {
    variable size
    return [dict get $size $name]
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
# later across a contact can take the contact apart.
proc lcosc::via {x y low high {width 0.4} {height 0.4}} {
    variable vias
    lappend vias [list $x $y $low $high $width $height]
}

proc lcosc::paint_vias {} {
    variable vias
    foreach entry $vias {
        lassign $entry x y low high width height
        if {$high == 6} {
            rect m6 [- $x 0.92] [- $y 0.92] [+ $x 0.92] [+ $y 0.92]
        }
        for {set level $low} {$level < $high} {incr level} {
            set half_w [expr {$level == 5 ? 0.5 : $width / 2.0}]
            set half_h [expr {$level == 5 ? 0.5 : $height / 2.0}]
            rect via$level [- $x $half_w] [- $y $half_h] [+ $x $half_w] [+ $y $half_h]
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
# schematic gives the total width of all fingers.
proc lcosc::devices {} {
    variable cells
    foreach {kind model} {mp sg13_lv_pmos mn sg13_lv_nmos mt sg13_lv_nmos mr sg13_lv_nmos} {
        set width  [finger_width [key ${kind}_w] [key ${kind}_ng]]
        set length [key ${kind}_l]
        set common [list guard 0 doports 0 w $width l $length]

        # The generator's metal2 gate strip lands 0.15 um from the columns
        # once l reaches 0.42 um (M2.b), so long devices keep one gate pad
        # a finger and the metal3 gate line joins them.
        set joined [expr {$length < 0.42}]
        make_cell lcosc_$kind $model [dict merge $common \
            [list nf [key ${kind}_ng] conn_gates $joined]]
        dict set cells lcosc_$kind mos [list [key ${kind}_ng] $width $length]
        if {$kind ne "mr"} {
            make_cell lcosc_${kind}_dummy $model [dict merge $common {nf 1}]
            dict set cells lcosc_${kind}_dummy mos [list 1 $width $length]
        }
    }

    foreach name {ree rt rg rb rd} {
        make_cell lcosc_$name rppd [list w [key ${name}_w] l [key ${name}_l] \
            guard 0 bar 0 snake 0 doports 0]
    }

    foreach name {c1 cc cd} {
        make_cell lcosc_$name cap_cmim [list w [key ${name}_w] l [key ${name}_l] doports 0]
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

# Place a row of transistors centred on x = 0 with equal gaps between their
# diffusions, give it metal3 lanes for the nets listed, and return its half
# width.
proc lcosc::row {row y entries nets} {
    variable cells
    variable mos
    variable lanes
    set gap 0.8

    set total [* $gap [- [/ [llength $entries] 2] 1]]
    foreach {cell name} $entries {
        lassign [dict get $cells $cell mos] count width length
        set half($name) [+ [* $count [+ $length 0.38] 0.5] 0.15]
        set total [+ $total [* 2 $half($name)]]
    }
    set x [- [/ $total 2.0]]
    foreach {cell name} $entries {
        lassign [dict get $cells $cell mos] count width length
        set x [snap [+ $x $half($name)]]
        place $cell $name $x $y
        dict set mos $name [dict create x $x y $y nf $count \
            pitch [+ $length 0.38] w $width l $length]
        set x [+ $x $half($name) $gap]
    }

    lassign [lane_offsets $width [llength $nets]] lane offsets
    dict set lanes $row width $lane
    foreach net $nets offset $offsets {
        dict set lanes $row $net [snap [+ $y $offset]]
    }
    return [snap [/ $total 2.0]]
}

proc lcosc::lane_vias {row net names kind} {
    set height [min 0.4 [lane_width $row]]
    foreach name $names {
        foreach x [columns $name $kind] {
            via $x [lane $row $net] 2 3 0.2 $height
        }
    }
}

# Metal3 gate line over the top or bottom gate contacts of some devices.
proc lcosc::gate_line {names side x1 x2} {
    set y [gate_y [lindex $names 0] $side]
    hline m3 $x1 $x2 $y 0.4
    foreach name $names {
        foreach x [fingers $name] {
            via $x $y 2 3 0.3 0.2
        }
    }
    return $y
}

# Separate gate pads are too small for M2.d, so each one is lengthened away
# from the channel.
proc lcosc::gate_pads {name} {
    set length [mos_get $name l]
    if {$length < 0.42 && [mos_get $name nf] > 1} {
        return
    }
    set half [max 0.1 [/ [- $length [expr {$length >= 0.42 ? 0.22 : 0.14}]] 2.0]]
    set height [max 0.52 [/ 0.15 [* 2 $half]]]
    foreach side {-1 1} {
        set y [- [gate_y $name $side] [* $side 0.145]]
        foreach x [fingers $name] {
            rect m2 [- $x $half] $y [+ $x $half] [+ $y [* $side $height]]
        }
    }
}

# Short every terminal of a dummy in metal2 and run a metal1 tie from its
# outer column to the guard ring.
proc lcosc::dummy {name ring y} {
    lassign [span $name] x1 x2
    rect m2 $x1 [- [gate_y $name -1] 0.145] $x2 [+ [gate_y $name 1] 0.145]
    if {[mos_get $name x] < 0} {
        hline m1 -$ring [lindex [columns $name drain] 0] $y 0.3
    } else {
        hline m1 [lindex [columns $name source] end] $ring $y 0.3
    }
}

# ---------------------------------------------------------------- guard rings

# Closed substrate ring around the nmos rows and an n-well ring around the
# pmos row, each tied to its supply lane.
proc lcosc::guard_rings {} {
    variable at
    dict with at {
        box values -${pring_x}um ${pring_bottom}um ${pring_x}um ${pring_top}um
        sg13g2::subconn_guard_draw
        box values -${nring_x}um ${nring_bottom}um ${nring_x}um ${nring_top}um
        sg13g2::nwell_draw
    }
    foreach side {-1 1} {
        via [* $side [dict get $at pring_x]] [lane tail VSS] 1 3
        via [* $side [dict get $at nring_x]] [lane pmos VDD] 1 3
    }
}

# ---------------------------------------------------------------- decoupling array

# Eight units in two rows of four. The bottom plates (DM) are strapped in
# metal5 and the top plates (VDD) meet a metal5 channel between the rows.
# The VDD feed leaves through the gap in the middle of the lower row, so
# that gap carries no strap. Returns the bottom of the channel.
proc lcosc::decoupling {bottom} {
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

# ---------------------------------------------------------------- floorplan

# Transistor rows stacked on the y axis (tail, nmos pair, pmos pair), the
# coupling capacitors at either side, the bias resistors below and the
# decoupling array on top.
proc lcosc::floorplan {} {
    variable at
    set mt_gate  [+ [/ [finger_width [key mt_w] [key mt_ng]] 2.0] 0.22]
    set mn_gate  [+ [/ [finger_width [key mn_w] [key mn_ng]] 2.0] 0.22]
    set mp_gate  [+ [/ [finger_width [key mp_w] [key mp_ng]] 2.0] 0.22]
    set ree_half [+ [/ [key ree_w] 2.0] 0.18]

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

    set pring_x      [snap [+ [max $tail_half $nmos_half] 0.95]]
    set pring_bottom [snap [- $tail_y $mt_gate 1.1]]
    set pring_top    [snap [+ $nmos_y $mn_gate 0.9]]
    set nring_bottom [snap [+ $pring_top 0.15 0.6 0.39]]
    set pmos_y       [snap [+ $nring_bottom 0.6 $mp_gate 0.2]]

    set pmos_half [row pmos $pmos_y {
        lcosc_mp_dummy DPL  lcosc_mp XMP1A  lcosc_mp XMP2A
        lcosc_mp XMP2B  lcosc_mp XMP1B  lcosc_mp_dummy DPR} {VDD TP TN}]
    set nring_x   [snap [+ $pmos_half 0.95]]
    set nring_top [snap [+ $pmos_y $mp_gate 0.65]]
    set nwell_top [+ $nring_top 0.39]

    # resistors and capacitors
    set rb_x      [snap [/ [+ $pmos_half $nring_x] 2.0]]
    set rb_head   [+ [/ [key rb_l] 2.0] 0.28]
    set rd_x      [snap [- [+ $nring_x 1.29 [/ [key rd_w] 2.0] 0.18]]]
    set rd_y      [snap [+ $pring_top 1.26 [/ [key rd_l] 2.0]]]
    set rd_head   [+ [/ [key rd_l] 2.0] 0.28]
    set c1_width  [+ [key c1_w] 1.2]
    set c1_height [+ [key c1_l] 1.2]
    set c1_left   [snap [+ $nring_x 1.09]]
    set c1_bottom [snap [+ $pring_top 0.5]]
    set cd_bottom [snap [max [+ $nwell_top 1.0] [+ $c1_bottom $c1_height 1.0]]]
    set cc_width  [+ [key cc_w] 1.2]
    set cc_height [+ [key cc_l] 1.2]
    set cc_inner  [snap [max [+ $pring_x 4.05] [+ $c1_left $c1_width 4.6]]]
    set cc_y      [snap [- $cd_bottom 1.0 [/ $cc_height 2.0]]]
    set landing_x [snap [- $cc_inner 2.1]]
    set rt_half   [+ [/ [key rt_w] 2.0] 0.18]
    set rg_half   [+ [/ [key rg_w] 2.0] 0.18]
    set rt_y      [snap [- $pring_bottom 0.75 $rt_half]]
    set ibias_y   [snap [- $rt_y $rt_half 0.85]]
    set rg_y      [snap [- $ibias_y 0.85 $rg_half]]
    set rt_head   [snap [+ [/ [key rt_l] 2.0] 0.28]]
    set rg_x      [snap [+ 1.43 [/ [key rg_l] 2.0]]]
    set rg_inner  [snap [- $rg_x [/ [key rg_l] 2.0] 0.28]]
    set rg_outer  [snap [+ $rg_x [/ [key rg_l] 2.0] 0.28]]

    place lcosc_ree XREE 0 $ree_y 90
    place lcosc_rb  XRB1 -$rb_x [+ [lane nmos TN] $rb_head]
    place lcosc_rb  XRB2 $rb_x [- [lane nmos TP] $rb_head]
    place lcosc_rd  XRD  $rd_x $rd_y
    place lcosc_rt  XRT  0 $rt_y 90
    place lcosc_rg  XRG1 -$rg_x $rg_y 90
    place lcosc_rg  XRG2 $rg_x $rg_y 90
    place lcosc_c1  XC1  [+ $c1_left [/ $c1_width 2.0]] [+ $c1_bottom [/ $c1_height 2.0]]
    place lcosc_cc  XCC1 [- [+ $cc_inner [/ $cc_width 2.0]]] $cc_y
    place lcosc_cc  XCC2 [+ $cc_inner [/ $cc_width 2.0]] $cc_y
    set channel [decoupling $cd_bottom]

    foreach name {
        tail_y ree_y nmos_y pmos_y pring_x pring_bottom pring_top
        nring_x nring_bottom nring_top nwell_top rb_x rb_head rd_x rd_y
        rd_head c1_left c1_width c1_height c1_bottom cd_bottom cc_inner landing_x
        rt_y ibias_y rg_y rt_head rg_inner rg_outer channel
    } {
        dict set at $name [set $name]
    }
}

# ---------------------------------------------------------------- wiring

proc lcosc::wire_rows {} {
    variable at
    dict with at {}
    set rail 3.0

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

    # diode connection of the mirror reference
    set gate_top [+ $vm_y 0.145]
    foreach x [columns XMR drain] {
        rect m2 [- $x 0.1] [- [+ $tail_y [column_half XMR]] 0.05] [+ $x 0.1] $gate_top
        if {[mos_get XMR nf] == 1} {
            rect m2 [- $x 0.1] [- $vm_y 0.145] [mos_get XMR x] $gate_top
        }
    }

    # nmos pair
    lassign [span XMN1A] nmos_left
    lassign [span XMN1B] - nmos_right
    hline m3 $nmos_left $rb_x [lane nmos TP] [lane_width nmos]
    hline m3 -$rb_x $nmos_right [lane nmos TN] [lane_width nmos]
    foreach net {SA SB} {
        hline m3 $nmos_left $nmos_right [lane nmos $net] [lane_width nmos]
    }
    lane_vias nmos TP {XMN1A XMN1B} drain
    lane_vias nmos TN {XMN2A XMN2B} drain
    lane_vias nmos SA {XMN1A XMN1B} source
    lane_vias nmos SB {XMN2A XMN2B} source
    lassign [span XMN2A] ngb_left
    gate_line {XMN1A XMN1B} -1 [- -$landing_x 0.2] $nmos_right
    gate_line {XMN2A XMN2B} 1 $ngb_left [+ $landing_x 0.2]

    # pmos pair
    lassign [span XMP1A] pmos_left
    lassign [span XMP1B] - pmos_right
    foreach net {TP TN} {
        hline m3 $pmos_left $pmos_right [lane pmos $net] [lane_width pmos]
    }
    hline m3 -$nring_x $nring_x [lane pmos VDD] [lane_width pmos]
    lane_vias pmos TP {XMP1A XMP1B} drain
    lane_vias pmos TN {XMP2A XMP2B} drain
    lane_vias pmos VDD {XMP1A XMP2A XMP2B XMP1B} source
    lassign [span XMP2A] gb_left
    gate_line {XMP1A XMP1B} 1 [- -$landing_x 0.2] [- $c1_left 1.4]
    gate_line {XMP2A XMP2B} -1 $gb_left [+ $c1_left 2.2]

    # dummies
    foreach {name ring y} [list DTL $pring_x $tail_y DTR $pring_x $tail_y \
            DNL $pring_x [- $nmos_y 1.8] DNR $pring_x [- $nmos_y 1.8] \
            DPL $nring_x $pmos_y DPR $nring_x $pmos_y] {
        dummy $name $ring $y
    }

    # drain and source rails between rows
    set height [min 0.4 [lane_width tail] [lane_width nmos] [lane_width pmos]]
    foreach {x upper lower} [list \
            -$rail [lane pmos TN] [lane nmos TN] \
            $rail  [lane pmos TP] [lane nmos TP] \
            -$rail [lane nmos SA] [lane tail SA] \
            $rail  [lane nmos SB] [lane tail SB]] {
        vline m4 $x [- $lower 0.25] [+ $upper 0.25] 0.5
        via $x $upper 3 4 0.4 $height
        via $x $lower 3 4 0.4 $height
    }

    # degeneration
    set ree_head [+ [/ [key ree_l] 2.0] 0.28]
    foreach side {-1 1} {
        hline m4 [* $side $rail] [* $side $ree_head] $ree_y 0.5
        via [* $side $ree_head] $ree_y 2 4
    }
}

proc lcosc::wire_passives {} {
    variable at
    dict with at {}
    set nga_y [gate_y XMN1A -1]
    set ngb_y [gate_y XMN2A 1]
    set ga_y  [gate_y XMP1A 1]
    set gb_y  [gate_y XMP2A -1]

    # bond-wire filter
    set rb1_top [+ [lane nmos TN] [* 2 $rb_head]]
    via -$rb_x [lane nmos TN] 2 3
    via -$rb_x $rb1_top 2 4
    vline m4 -$rb_x [- $rb1_top 0.25] [+ $ga_y 0.25] 0.5
    via -$rb_x $ga_y 3 4

    set rb2_bottom [- [lane nmos TP] [* 2 $rb_head]]
    via $rb_x [lane nmos TP] 2 3
    via $rb_x $rb2_bottom 2 4
    vline m4 $rb_x [- $rb2_bottom 0.25] [+ $gb_y 0.25] 0.5
    via $rb_x $gb_y 3 4

    # coupling capacitors
    foreach {x y} [list -$landing_x $nga_y $landing_x $ngb_y] {
        set side [expr {$x < 0 ? -1 : 1}]
        hline m6 [* $side [+ $cc_inner 1.0]] $x $y 2.0
        via $x $y 3 6
    }
    rect m5 [- -$cc_inner 0.5] [- $ga_y 0.5] [+ -$landing_x 0.5] [+ $ga_y 0.5]
    via -$landing_x $ga_y 3 5

    set ga_landing [snap [- $c1_left 1.6]]
    hline m6 [+ $c1_left 1.0] $ga_landing $ga_y 2.0
    via $ga_landing $ga_y 3 6
    via [+ $c1_left 2.0] $gb_y 3 5
    set tab_y [snap [+ $c1_bottom [* 0.6 $c1_height]]]
    rect m5 [+ $c1_left $c1_width -0.5] [- $tab_y 1.0] [+ $cc_inner 0.5] [+ $tab_y 1.0]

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

    # supply decoupling
    rect m1 [- $rd_x 2.0] $pring_top [+ $rd_x 2.0] [- $rd_y $rd_head]
    via $rd_x [+ $rd_y $rd_head] 2 5
    vline m5 $rd_x [+ $rd_y $rd_head] $cd_bottom 1.0

    set feed_y [snap [/ [+ $nwell_top $cd_bottom] 2.0]]
    vline m5 0 $feed_y $channel 2.0
    via 0 $feed_y 4 5 0.6 0.6
    vline m4 0 [- [lane pmos VDD] 0.2] $feed_y 0.8
    via 0 [lane pmos VDD] 3 4 0.4 [min 0.4 [lane_width pmos]]
    dict set at feed_y $feed_y
}

proc lcosc::labels {} {
    variable at
    dict with at {}
    set rail    3.0
    set middle  [/ [+ [lane pmos TP] [lane nmos TP]] 2.0]
    set right   [+ [lindex [span XMP1B] 1] 0.5]
    tag TP    m4 $rail $middle 1
    tag TN    m4 -$rail $middle 2
    tag IBIAS m4 [/ [- $rg_inner $rt_head] 2.0] $ibias_y 3
    tag VDD   m5 0 [+ $feed_y 0.8] 4
    tag VSS   m3 [- 0.4 $pring_x] [lane tail VSS] 5
    tag SA    m4 -$rail [/ [+ $ree_y [lane nmos SA]] 2.0]
    tag SB    m4 $rail [/ [+ $ree_y [lane nmos SB]] 2.0]
    tag GA    m3 $right [gate_y XMP1A 1]
    tag GB    m3 $right [gate_y XMP2A -1]
    tag NGA   m3 [- [lindex [span XMN1A] 0] 0.5] [gate_y XMN1A -1]
    tag NGB   m3 [+ [lindex [span XMN1B] 1] 0.5] [gate_y XMN2A 1]
    tag VM    m3 [- [lindex [span XMT1B] 1] 0.5] [gate_y XMT1A 1]
    tag DM    m5 $rd_x [- $cd_bottom 0.5]
}

# ---------------------------------------------------------------- main

proc lcosc::main {} {
    variable size
    variable cells
    set build $::env(KILTANK_BUILD)
    set sizing [dict create]
    source [file join $build sizing.tcl]
    set size $sizing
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
