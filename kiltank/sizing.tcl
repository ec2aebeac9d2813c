# ----------------------------------------------------------------------------
# sizing.tcl  specification reader and core sizing
# ----------------------------------------------------------------------------
namespace eval kiltank::sizing {
    variable kits {ihp-sg13g2}
    variable words {name kit}
    variable required {
        name kit f0 offset pn_dbchz tank_lp tank_cp tank_rp vdd
        ah0_target nf ibias
    }
}

# ---------------------------------------------------------------- reading
# A specification is one "key value" pair a line, with # comments. Errors are
# one line and name the file and the key or line, so the caller can print them.
proc kiltank::sizing::read_spec {path} {
    if {![file isfile $path]} {
        error "$path: no such specification file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set spec [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq {}} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "$path: line $number is not a key and one value: $line"
        }
        lassign $line key value
        if {[dict exists $spec $key]} {
            error "$path: key $key is given twice"
        }
        dict set spec $key $value
    }
    return $spec
}

# ---------------------------------------------------------------- checking
proc kiltank::sizing::check {spec path wanted} {
    variable kits
    variable words

    foreach key [lsort -unique [concat $kiltank::sizing::required $wanted]] {
        if {![dict exists $spec $key]} {
            error "$path: key $key is missing"
        }
        set value [dict get $spec $key]
        if {$key ni $words && ![string is double -strict $value]} {
            error "$path: key $key is not a number: $value"
        }
    }
    if {[dict get $spec kit] ni $kits} {
        error "$path: key kit names an unknown kit: [dict get $spec kit]"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $spec name]]} {
        error "$path: key name is not a cell name: [dict get $spec name]"
    }
    foreach key $wanted {
        if {[dict get $spec $key] <= 0} {
            error "$path: key $key must be positive: [dict get $spec $key]"
        }
    }
    return $spec
}

# ---------------------------------------------------------------- writing
proc kiltank::sizing::dump {spec} {
    set lines [list "# sizing of [dict get $spec name], written by kiltank size" {}]
    foreach key [lsort [dict keys $spec]] {
        lappend lines [format {dict set sizing %-12s %s} $key [list [dict get $spec $key]]]
    }
    return [join $lines \n]\n
}

# ---------------------------------------------------------------- passive devices
namespace eval kiltank::sizing {
    # rppd body and contact heads, cap_cmim area and edge, from the kit
    # models at tt
    variable rppd_sheet   260.0
    variable rppd_head    70.0
    variable cmim_area    1.5e-15
    variable cmim_edge    0.04e-15

    # reference fixture
    variable bond_l       4e-9
    variable bond_r       1.0
    variable pad_c        96e-15
}

proc kiltank::sizing::rppd {w l} {
    variable rppd_sheet
    variable rppd_head
    return [expr {$rppd_sheet*$l/$w + $rppd_head/$w}]
}

proc kiltank::sizing::cmim {w l} {
    variable cmim_area
    variable cmim_edge
    return [expr {$cmim_area*$w*$l + $cmim_edge*2*($w + $l)}]
}

proc kiltank::sizing::series_c {first second} {
    return [expr {$first*$second/($first + $second)}]
}

# ---------------------------------------------------------------- operating point
# Device figures with VDS between two table points, interpolated linearly.
proc kiltank::sizing::device_at {type process temp l vds vsb key value} {
    set grid {0.2 0.4 0.6}
    set vds [expr {min(max($vds, 0.2), 0.6)}]
    set lower [expr {$vds < 0.4 ? 0.2 : 0.4}]
    set upper [expr {$lower + 0.2}]
    set share [expr {($vds - $lower)/0.2}]
    set low [kiltank::devices::at $type $process $temp $l $lower $vsb $key $value]
    set high [kiltank::devices::at $type $process $temp $l $upper $vsb $key $value]
    set result [dict create]
    dict for {name figure} $low {
        dict set result $name [expr {$figure + $share*([dict get $high $name] - $figure)}]
    }
    return $result
}

# Bias of the core at one corner, from the mirror through the replica to the
# pair, iterated on the tail voltage.
proc kiltank::sizing::bias {sizing process temp} {
    set ibias [dict get $sizing ibias]
    set vdd   [dict get $sizing vdd]
    set rt    [rppd [dict get $sizing rt_w] [dict get $sizing rt_l]]

    set mirror [device_at nmos $process $temp [dict get $sizing mr_l] 0.45 0 \
        id_w [expr {$ibias/[dict get $sizing mr_w]}]]
    set vgs_mirror [dict get $mirror vgs]
    set mirror [device_at nmos $process $temp [dict get $sizing mr_l] $vgs_mirror 0 \
        id_w [expr {$ibias/[dict get $sizing mr_w]}]]
    set vgs_mirror [dict get $mirror vgs]
    set v_bias [expr {$vgs_mirror + $ibias*$rt}]

    set tail_w [expr {2.0*[dict get $sizing mt_w]}]
    set pair_n_w [expr {2.0*[dict get $sizing mn_w]}]
    set pair_p_w [expr {2.0*[dict get $sizing mp_w]}]
    set v_tail 0.3
    for {set pass 0} {$pass < 6} {incr pass} {
        set tail [device_at nmos $process $temp [dict get $sizing mt_l] $v_tail 0 vgs $vgs_mirror]
        set side [expr {[dict get $tail id_w]*$tail_w}]
        set pmos [device_at pmos $process $temp [dict get $sizing mp_l] 0.5 0 \
            id_w [expr {$side/$pair_p_w}]]
        set v_pins [expr {$vdd - [dict get $pmos vgs]}]
        set nmos [device_at nmos $process $temp [dict get $sizing mn_l] \
            [expr {$v_pins - $v_tail}] 0.3 id_w [expr {$side/$pair_n_w}]]
        set v_tail [expr {$v_bias - [dict get $nmos vgs]}]
    }
    set pmos [device_at pmos $process $temp [dict get $sizing mp_l] [expr {$vdd - $v_pins}] 0 \
        id_w [expr {$side/$pair_p_w}]]

    return [dict create itail [expr {2*$side}] v_tail $v_tail v_pins $v_pins v_bias $v_bias \
        gm_n [expr {[dict get $nmos gm_id]*$side}] gds_n [expr {[dict get $nmos gds_id]*$side}] \
        cgg_n [expr {[dict get $nmos cgg_w]*$pair_n_w}] \
        gm_p [expr {[dict get $pmos gm_id]*$side}] gds_p [expr {[dict get $pmos gds_id]*$side}] \
        cgg_p [expr {[dict get $pmos cgg_w]*$pair_p_w}]]
}

# ---------------------------------------------------------------- loop gain and swing
# AH0 = R_p (Re H_LP G_m - G_load), with R_p free of core loading and G_load
# the filter, bias resistors and output conductances, all differential.
proc kiltank::sizing::predict {sizing {process tt} {temp 27}} {
    set point [bias $sizing $process $temp]
    dict with point {}

    set rp   [dict get $sizing tank_rp]
    set f0   [kiltank::resonator::f0 [dict get $sizing tank_lp] [dict get $sizing tank_cp]]
    set ree  [rppd [dict get $sizing ree_w] [dict get $sizing ree_l]]
    set rb   [rppd [dict get $sizing rb_w] [dict get $sizing rb_l]]
    set rg   [rppd [dict get $sizing rg_w] [dict get $sizing rg_l]]
    set c1   [cmim [dict get $sizing c1_w] [dict get $sizing c1_l]]
    set cc   [cmim [dict get $sizing cc_w] [dict get $sizing cc_l]]

    set c_node [expr {2*$c1 + $cgg_p + [series_c $cc $cgg_n]}]
    set fp [expr {1.0/(2*acos(-1)*$rb*$c_node)}]
    set x [expr {$f0/$fp}]
    set re_h [expr {1.0/(1 + $x*$x)}]
    set divider [expr {$cc/($cc + $cgg_n)}]

    set g_m [expr {$gm_p/2.0 + $divider*$gm_n/(2.0 + $gm_n*$ree)}]
    set g_filter [expr {$x*$x/(1 + $x*$x)/$rb}]
    set g_bias [expr {$re_h/$rg}]
    set g_out [expr {$gds_p + $gds_n/(1 + $gm_n*$ree/2.0)}]
    set g_load [expr {($g_filter + $g_bias + $g_out)/2.0}]
    set ah0 [expr {$rp*($re_h*$g_m - $g_load)}]

    set rp_loaded [expr {1.0/(1.0/$rp + $g_load)}]
    set headroom [expr {2*min([dict get $sizing vdd] - $v_pins, $v_pins - $v_tail)}]
    set swing [expr {min(4/acos(-1)*$itail*$rp_loaded, $headroom)}]

    return [dict create ah0 $ah0 itail $itail swing $swing fp $fp re_h $re_h c_node $c_node \
        g_m $g_m g_load $g_load v_tail $v_tail v_pins $v_pins headroom $headroom]
}
