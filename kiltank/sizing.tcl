# ----------------------------------------------------------------------------
# sizing.tcl  core sizing from a specification
# ----------------------------------------------------------------------------
namespace eval kiltank::sizing {}

# ---------------------------------------------------------------- writing
# Each line names where its value came from. Keys and values have passed
# check, and the file is read back as data by read_sizing, never sourced.
proc kiltank::sizing::dump {spec {given {}}} {
    variable origins
    variable ladder_origins
    set lines [list "# sizing of [dict get $spec name], written by kiltank size" {}]
    foreach key [lsort [dict keys $spec]] {
        set value [dict get $spec $key]
        if {![regexp {^[a-z][a-z0-9_]*$} $key] || ![regexp {^[A-Za-z0-9_.+-]+$} $value]} {
            error "key [list $key] with value [list $value] can't be written to the sizing file"
        }
        set line [format {dict set sizing %-28s %-10s} $key $value]
        set origin {}
        if {[dict exists $origins $key]} {
            set origin [dict get $origins $key]
        }
        if {[sections $spec] == 2 && [dict exists $ladder_origins $key]} {
            set origin [dict get $ladder_origins $key]
        }
        if {[regexp {^(margin|limit)_s([0-9])_p([0-9]+)_g([0-9]+(?:p[0-9]+)?)$} $key -> kind sections ratio gm_id]} {
            set variant [list $sections [string index $ratio 0].[string range $ratio 1 end] [string map {p .} $gm_id]]
            set origin [expr {$kind eq "margin"
                ? "worst of AH0 against 1.8 and 3.0 and ah_bw against 0.7, [variant_text $variant]"
                : "figure that sets the margin of [variant_text $variant]"}]
        }
        if {$key in $given || $origin eq {}} {
            append line " ;# specification"
        } else {
            append line " ;# $origin"
        }
        lappend lines [string trimright $line]
    }
    return [join $lines \n]\n
}

# A sizing file as data: each line "dict set sizing KEY VALUE", with an
# optional ";# origin", or a comment. Anything else fails, and nothing in
# the file is evaluated.
proc kiltank::sizing::read_sizing {path} {
    return [kiltank::spec::pairs $path sizing kiltank::sizing::split_line]
}

proc kiltank::sizing::split_line {line} {
    if {![regexp {^dict set sizing ([a-z][a-z0-9_]*) +([A-Za-z0-9_.+-]+)( +;#.*)?$} $line -> key value]} {
        error "is not a sizing line"
    }
    return [list $key $value]
}

namespace eval kiltank::sizing {
    variable origins {
        mp_w    "step 4, pair_gm_id at tt from data/sg13_lv_pmos_tt_27.csv"
        mp_ng   "step 4, 5 um fingers, two units a side"
        mp_l    "step 4, rule"
        mn_w    "step 4, pair_gm_id at tt from data/sg13_lv_nmos_tt_27.csv"
        mn_ng   "step 4, 5 um fingers, two units a side"
        mn_l    "step 4, rule"
        mt_w    "step 2, tail fingers a side, most AH0 margin over the corners"
        mt_ng   "step 2, 8 um fingers, two units a side"
        mt_l    "step 2, rule, 1 um for tail matching"
        mr_w    "step 8, 8 um fingers, at least two (16 um2 of gate), 15 uA or less each"
        mr_l    "rule"
        mr_ng   "step 8, the summed reference over 15 uA, at least two"
        mb_w    "step 8, 5 um fingers, one for a branch of 3.34 uA or less, more in proportion"
        mb_l    "step 8, rule"
        mb_ng   "step 8, rule, in proportion to a branch above 3.34 uA"
        mk_w    "step 8, K = 8 in two halves around the diode, 5 um fingers"
        mk_l    "step 8, rule"
        mk_ng   "step 8, rule, in proportion to a branch above 3.34 uA"
        slope_share "step 8, the share of the rule with the most AH0 margin, least supply among equals"
        rs_w    "step 8, rule"
        rs_l    "step 8, R_S = n (kT/q) ln(K)/I_branch for the slope share at tt"
        mq_w    "step 8, pmos mirror unit, 8 um fingers, one for a branch of 3.34 uA or less, two copies into IBIAS"
        mq_l    "step 8, rule"
        mq_ng   "step 8, rule, in proportion to a branch above 3.34 uA"
        mu_w    "step 8, rule, start-up pull-up, below 0.5 uA"
        mu_l    "step 8, rule"
        mu_ng   "step 8, rule"
        mv_w    "step 8, rule, start-up sense, holds SX below VN"
        mv_l    "step 8, rule"
        mv_ng   "step 8, rule"
        mx_w    "step 8, rule, start-up device"
        mx_l    "step 8, rule"
        mx_ng   "step 8, rule"
        ree_w   "step 6, narrowest for the shortest rppd bar"
        ree_l   "step 6, R_EE centres AH0 over the corners, less the access allowance"
        rb_w    "step 5, narrowest whose contact heads take half the 5% access budget or less"
        rb_l    "step 5, R_B sets the gate-node pole at pole_ratio f0, less the access allowance"
        c1_w    "step 5, C_1 at least 3 times half the device load at the gate node"
        c1_l    "step 5, square, or the other side of a given c1_w"
        filter_sections "filter variant with the most margin, margin_* below"
        pole_ratio      "filter variant with the most margin, margin_* below"
        pair_gm_id      "filter variant with the most margin, margin_* below"
        cc_w    "step 4, C_C to NMOS gate divider of 0.92, over its units"
        cc_units "step 4, the fewest 30 um cap_cmim units that hold C_C"
        cc_l    "step 4, square, or the other side of a given cc_w"
        rt_w    "rule"
        rt_l    "step 4, R_T puts the tail at 0.22 V at ss and -40 C with the summed reference"
        rg_w    "rule"
        rg_l    "rule, R_G = 25 R_p"
        rd_w    "rule"
        rd_l    "step 7, R_D = sqrt(2 L_bond/C_D)"
        cd_w    "step 7, eight units"
        cd_l    "step 7, eight units"
        predicted_pmin_uw        "step 1, equation 1.20 at 125 C"
        predicted_itail_ma       "mirror, replica and pairs from the tables, tt"
        predicted_iref_ua        "IBIAS plus the slope copy into the mirror, tt"
        predicted_slope_ua       "slope copy n (kT/q) ln(K)/R_S times two, tt"
        predicted_fp_ghz         "lowest pole of the gate filter, 1/(2 pi R_B C_node) for one section, tt"
        predicted_fp2_ghz        "second pole of the ladder, tt"
        predicted_nf_rf          "R_F's share of NF at the tank nodes, through the ladder and both pairs, tt"
        predicted_rf_ohm         "R_F bar, tt"
        predicted_rf_path_ohm    "C_1 through R_F to C_F less the bar: both heads and the wiring allowance"
        predicted_filter_wiring_ff "layout wiring on each first ladder node, allowance"
        predicted_f0_ghz         "zero-phase crossing of the loop gain, tt"
        predicted_nf_pins        "1 plus the core's short-circuit noise at the pins over 4kT g_ext, tt"
        predicted_nf_pmos        "pmos pair's share of NF at the tank nodes, gamma g_mp/2 at the pins, tt"
        predicted_nf_nmos        "nmos pair's share of NF at the tank nodes, degenerated by R_EE/2, tt"
        predicted_nf_rb          "R_B's share of NF at the tank nodes, through the filter and both pairs, tt"
        predicted_nf_rg          "R_G's share of NF at the tank nodes, through C_C and both pairs, tt"
        predicted_nf_ree         "R_EE's share of NF at the tank nodes, R_EE/(R_EE + 2/g_mn)^2 at the pins, tt"
        predicted_rb_ohm         "R_B bar, tt"
        predicted_ree_ohm        "R_EE bar, tt"
        predicted_rb_path_ohm    "pin through R_B to C_1 less the bar: both heads and the wiring allowance"
        predicted_ree_path_ohm   "pair sources to R_EE on both sides: both heads and the wiring allowance"
        predicted_pin_wiring_ff  "layout wiring on each pin, allowance"
        predicted_gate_wiring_ff "layout wiring on each gate node, allowance, with half of GB's extra for C_C units"
    }
}

# the filter's sizes where the core has two sections
namespace eval kiltank::sizing {
    variable ladder_origins {
        rb_w    "step 5, widest bar, for the least access share"
        rb_l    "step 5, shortest bar whose heads and wiring keep within 5%, longer where that puts the lower pole at pole_ratio f0"
        rf_w    "step 5, widest bar, for the least access share"
        rf_l    "step 5, shortest bar whose heads and wiring keep within 5%"
        c1_w    "step 5, largest C_1 that keeps the ladder's lower pole at pole_ratio f0 or above, the smallest where none does"
        c1_l    "step 5, square, or the other side of a given c1_w"
        cf_w    "step 5, C_F at least 3 times half the device load at the pair gates"
        cf_l    "step 5, square, as the filter row draws it"
    }
}

namespace eval kiltank::sizing {
    foreach corner {tt ss_hot ss_cold ff_cold ff_hot} {
        dict set origins predicted_ah0_$corner       "resonance factor times -Re Y_core/Re Y_ext where the susceptances cancel, $corner"
        dict set origins predicted_idd_op_ma_$corner "tail, summed reference and slope branches at the operating point, $corner"
        dict set origins predicted_idd_ma_$corner    "the operating point's supply current times the rise of 1.07 in oscillation, $corner"
        dict set origins predicted_swing_mv_$corner  "(4/pi) I_tail in the fixture at the pins, blended with the pins' headroom, $corner"
        dict set origins predicted_ah_bw_$corner     "loop factor times the largest T at a crossing outside 0.8 to 1.25 f_loop, $corner"
        dict set origins predicted_nf_$corner        "1 plus the pairs, R_B, R_G and R_EE over Rp at the tank nodes, f_loop, $corner"
        dict set origins predicted_pres_uw_$corner   "predicted swing carried to the tank, V^2/(2 R_p), $corner"
        dict set origins predicted_pn_dbchz_$corner  "equation 1.22 at the offset, predicted power, NF and AH0, $corner"
    }
    unset corner
}

# ---------------------------------------------------------------- passive devices
namespace eval kiltank::sizing {
    # rppd body, contact heads and the width that a drawn bar gains at tt,
    # cap_cmim area and edge, from the kit models; rppd at the other corners
    # comes from data/rppd_corners.csv
    variable rppd_sheet   260.0
    variable rppd_head    70.0
    variable rppd_dw      0.0117
    variable rppd_corners {}
    variable cmim_area    1.5e-15
    variable cmim_edge    0.04e-15

    # reference fixture, and the layout's wiring by gate-filter sections on
    # each pin, each node with the pair gates and each first ladder node,
    # from the RC extraction (tools/access.tcl)
    variable bond_l        4e-9
    variable bond_r        1.0
    variable pin_c         149e-15
    variable wiring_c {
        1 {pin 62e-15 gate 36e-15}
        2 {pin 68e-15 gate 43e-15 filter 24e-15}
    }
    # GB's extra wiring of C_C units: per um2 beyond one 22 um unit, per unit
    variable coupling_wiring {0.015e-15 2.8e-15 484}

    # cap_cmim at the ss (wcs) and ff (bcs) corners against tt
    variable passive_corner {
        tt {cmim 1.0}
        ss {cmim 1.10}
        ff {cmim 0.90}
    }
}

# sheet and head of rppd by "process temp", from the corner table
proc kiltank::sizing::rppd_corners {} {
    variable rppd_corners
    if {[dict size $rppd_corners] > 0} {
        return $rppd_corners
    }
    set path [file join $kiltank::devices::folder rppd_corners.csv]
    if {![file isfile $path]} {
        error "no rppd corner table $path (make tables)"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set table [dict create]
    foreach line [lrange $lines 2 end] {
        lassign [split $line ,] process temp res sheet head dw
        if {![string is double -strict $sheet] || ![string is double -strict $head] || ![string is double -strict $dw]} {
            error "$path: garbled line: $line"
        }
        dict set table "$process $temp" [list $sheet $head $dw]
    }
    set rppd_corners $table
    return $table
}

proc kiltank::sizing::rppd {w l {process tt} {temp 27}} {
    variable rppd_sheet
    variable rppd_head
    variable rppd_dw
    if {$process eq "tt" && $temp == 27} {
        return [expr {($rppd_sheet*$l + $rppd_head)/($w + $rppd_dw)}]
    }
    set table [rppd_corners]
    if {![dict exists $table "$process $temp"]} {
        error "no rppd figures at $process, $temp C"
    }
    lassign [dict get $table "$process $temp"] sheet head dw
    return [expr {($sheet*$l + $head)/($w + $dw)}]
}

# ---------------------------------------------------------------- access resistance
# The RC extraction puts the contact heads of an rppd bar and the wiring to
# it in series with the bar. A head is one row of poly contacts (0.16 um at
# 0.34 um pitch, 15 ohm each) and one row of Via1 cuts and one of Via2 cuts
# (0.19 um at 0.41 um pitch, 9 ohm each) across the bar. The postsim model
# takes 4.5 ohm um/w off each head in exchange. The wiring allowances are
# the rest of the extracted path: pin to C_1 through R_B, and pair sources
# to R_EE on both sides (tools/access.tcl).
namespace eval kiltank::sizing {
    variable contact_r    15.0
    variable via_r        9.0
    variable postsim_head 4.5
    variable wiring {
        rb   {1 1.4 2 2.5}
        rf   {2 1.25}
        ree  {1 6.2 2 6.2}
    }
}

# gate-filter sections of a sizing
proc kiltank::sizing::sections {sizing} {
    return [kiltank::spec::optional_value $sizing filter_sections]
}

# wiring capacitance allowance of a kind of net: pin, gate or filter
proc kiltank::sizing::wiring_c {sizing kind} {
    variable wiring_c
    set wiring [dict get $wiring_c [sections $sizing] $kind]
    if {$kind eq "gate"} {
        set wiring [expr {$wiring + [coupling_wiring $sizing]/2.0}]
    }
    return $wiring
}

# The bottom plates of C_C2's units load GB, where one unit's are in the
# allowance. The extra from the extracted cores of two to four units (42.6
# to 95 fF against 39.4 fF for one 22 um unit) goes half to each gate node
# of the half circuit, since C_C1's bottom plates sit on NGA instead.
proc kiltank::sizing::coupling_wiring {sizing} {
    variable coupling_wiring
    set units [kiltank::spec::optional_value $sizing cc_units]
    if {$units < 2} {
        return 0.0
    }
    lassign $coupling_wiring per_area per_unit reference_area
    set area [expr {$units*[dict get $sizing cc_w]*[dict get $sizing cc_l]}]
    return [expr {$per_area*max(0.0, $area - $reference_area) + $per_unit*($units - 1)}]
}

proc kiltank::sizing::head_resistance {w} {
    variable contact_r
    variable via_r
    set contacts [expr {int(($w + 0.04)/0.34)}]
    set via1 [expr {int(($w + 0.07)/0.41)}]
    set via2 [expr {int(($w - 0.03)/0.41)}]
    return [expr {$contact_r/$contacts + $via_r/$via1 + $via_r/$via2}]
}

# extracted series resistance of an rppd bar's heads and wiring, as
# tools/access.tcl measures it
proc kiltank::sizing::path_resistance {name w {sections 1}} {
    variable wiring
    return [expr {2*[head_resistance $w] + [dict get $wiring $name $sections]}]
}

# the same, less the share that the postsim model drops
proc kiltank::sizing::access {name w {sections 1}} {
    variable postsim_head
    return [expr {[path_resistance $name $w $sections] - 2*$postsim_head/$w}]
}

# R_B or R_EE as the extracted core sees it at a corner
proc kiltank::sizing::effective {sizing name process temp} {
    set w [dict get $sizing ${name}_w]
    return [expr {[rppd $w [dict get $sizing ${name}_l] $process $temp] + [access $name $w [sections $sizing]]}]
}

# Narrowest rppd bar, no shorter than the rule allows, whose two heads
# stay below a share of the resistance that it gives with its access
# resistance at tt; the widest where none does.
proc kiltank::sizing::access_bar {resistance name {share 1.0} {shortest {}} {widths {2 4 6 8 10}} {sections 1}} {
    variable rppd_sheet
    variable rppd_head
    variable rppd_dw
    set chosen {}
    foreach w $widths {
        set l [expr {(($resistance - [access $name $w $sections])*($w + $rppd_dw) - $rppd_head)/$rppd_sheet}]
        if {$l < max([kiltank::spec::limit rppd_min], $shortest eq {} ? 0 : $shortest)} {
            continue
        }
        set chosen [list $w [grid $l]]
        if {2*[head_resistance $w] <= $share*$resistance} {
            break
        }
    }
    if {$chosen eq {}} {
        error [format "R = %.1f ohm is below the shortest rppd bar with its access resistance" $resistance]
    }
    return $chosen
}

proc kiltank::sizing::cmim {w l} {
    variable cmim_area
    variable cmim_edge
    return [expr {$cmim_area*$w*$l + $cmim_edge*2*($w + $l)}]
}

# C_C of one side: its units of cc_w by cc_l in parallel
proc kiltank::sizing::coupling {sizing} {
    return [expr {[kiltank::spec::optional_value $sizing cc_units]*[cmim [dict get $sizing cc_w] [dict get $sizing cc_l]]}]
}

proc kiltank::sizing::series_c {first second} {
    return [expr {$first*$second/($first + $second)}]
}

# ---------------------------------------------------------------- operating point
# Device figures with VDS between two table points, interpolated linearly.
proc kiltank::sizing::device_at {type process temp l vds vsb key value} {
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

# a device of the core at its operating point, or an error that names it
proc kiltank::sizing::device_of {prefix args} {
    if {[catch {device_at {*}$args} result]} {
        error "the sizes of ${prefix}_w, ${prefix}_l and ${prefix}_ng leave the device tables: $result"
    }
    return $result
}

# ---------------------------------------------------------------- temperature slope
# kT/q at a temperature in C
proc kiltank::sizing::thermal_voltage {temp} {
    return [expr {1.380649e-23*($temp + 273.15)/1.602176634e-19}]
}

# The beta multiplier's branch carries n (kT/q) ln(K)/R_S, and its copies
# join IBIAS, so the mirror sees the sum.
proc kiltank::sizing::slope {sizing process temp} {
    set rs [rppd [dict get $sizing rs_w] [dict get $sizing rs_l] $process $temp]
    set branch [expr {[rule slope_n]*[thermal_voltage $temp]*log([rule slope_k])/$rs}]
    return [dict create branch $branch copy [expr {[rule slope_copies]*$branch}]]
}

# summed reference into the mirror at a corner
proc kiltank::sizing::reference {sizing process temp} {
    return [expr {[dict get $sizing ibias] + [dict get [slope $sizing $process $temp] copy]}]
}

# Bias of the core at one corner, from the mirror through the replica to the
# pair, iterated on the tail voltage.
proc kiltank::sizing::bias {sizing process temp} {
    variable bias_memo
    set key [list $process $temp]
    foreach name {ibias vdd rs_w rs_l rt_w rt_l mr_w mr_l mt_w mt_l mn_w mn_l mp_w mp_l} {
        lappend key [dict get $sizing $name]
    }
    if {![dict exists $bias_memo $key]} {
        dict set bias_memo $key [operating_point $sizing $process $temp]
    }
    return [dict get $bias_memo $key]
}

# The bias at one corner from the sizes that set it; bias keeps each
# point that it has found, because every filter variant and every R_EE of
# a tail meets the same points.
namespace eval kiltank::sizing {
    variable bias_memo [dict create]
    variable ree_memo  [dict create]
}

proc kiltank::sizing::operating_point {sizing process temp} {
    set iref  [reference $sizing $process $temp]
    set vdd   [dict get $sizing vdd]
    set rt    [rppd [dict get $sizing rt_w] [dict get $sizing rt_l] $process $temp]

    set mirror [device_of mr nmos $process $temp [dict get $sizing mr_l] 0.45 0 \
        id_w [expr {$iref/[dict get $sizing mr_w]}]]
    set vgs_mirror [dict get $mirror vgs]
    set mirror [device_of mr nmos $process $temp [dict get $sizing mr_l] $vgs_mirror 0 \
        id_w [expr {$iref/[dict get $sizing mr_w]}]]
    set vgs_mirror [dict get $mirror vgs]
    set v_bias [expr {$vgs_mirror + $iref*$rt}]
    set overhead [expr {$iref + [dict get [slope $sizing $process $temp] branch]*2}]

    set tail_w [expr {2.0*[dict get $sizing mt_w]}]
    set pair_n_w [expr {2.0*[dict get $sizing mn_w]}]
    set pair_p_w [expr {2.0*[dict get $sizing mp_w]}]
    set v_tail 0.3
    for {set pass 0} {$pass < 6} {incr pass} {
        set tail [device_of mt nmos $process $temp [dict get $sizing mt_l] $v_tail 0 vgs $vgs_mirror]
        set side [expr {[dict get $tail id_w]*$tail_w}]
        set pmos [device_of mp pmos $process $temp [dict get $sizing mp_l] 0.5 0 \
            id_w [expr {$side/$pair_p_w}]]
        set v_pins [expr {$vdd - [dict get $pmos vgs]}]
        set nmos [device_of mn nmos $process $temp [dict get $sizing mn_l] \
            [expr {$v_pins - $v_tail}] 0.3 id_w [expr {$side/$pair_n_w}]]
        set v_tail [expr {$v_bias - [dict get $nmos vgs]}]
    }
    set pmos [device_of mp pmos $process $temp [dict get $sizing mp_l] [expr {$vdd - $v_pins}] 0 \
        id_w [expr {$side/$pair_p_w}]]

    return [dict create itail [expr {2*$side}] iref $iref overhead $overhead \
        idd [expr {2*$side + $overhead}] v_tail $v_tail v_pins $v_pins v_bias $v_bias \
        gm_n [expr {[dict get $nmos gm_id]*$side}] gds_n [expr {[dict get $nmos gds_id]*$side}] \
        cgg_n [expr {[dict get $nmos cgg_w]*$pair_n_w}] \
        gm_p [expr {[dict get $pmos gm_id]*$side}] gds_p [expr {[dict get $pmos gds_id]*$side}] \
        cgg_p [expr {[dict get $pmos cgg_w]*$pair_p_w}] \
        gamma_n [dict get $nmos gamma] gamma_p [dict get $pmos gamma]]
}

# ---------------------------------------------------------------- loop gain and swing
# AH0 is R_p/R_N, the core's negative conductance over the fixture's at the
# loaded resonance, where their susceptances cancel. The core is -G_m H_LP
# plus the filter, bias and output loads, all differential. f_loop is the
# zero-phase crossing of T = -Y_core/Y_ext, which the swing, the noise and
# the bond-wire window take.
proc kiltank::sizing::predict {sizing {process tt} {temp 27} {point {}}} {
    if {$point eq {}} {
        set point [bias $sizing $process $temp]
    }
    dict with point {}

    set rp   [dict get $sizing tank_rp]
    set f0   [kiltank::resonator::f0 [dict get $sizing tank_lp] [dict get $sizing tank_cp]]
    set c_scale [dict get $kiltank::sizing::passive_corner $process cmim]
    set ree  [effective $sizing ree $process $temp]
    set rb   [effective $sizing rb $process $temp]
    set rg   [rppd [dict get $sizing rg_w] [dict get $sizing rg_l] $process $temp]
    set c1   [expr {$c_scale*[cmim [dict get $sizing c1_w] [dict get $sizing c1_l]]}]
    set cc   [expr {$c_scale*[coupling $sizing]}]

    # the pair gates, their coupling and wiring sit on the last filter node
    set gate_load [expr {$cgg_p + [series_c $cc $cgg_n] + [wiring_c $sizing gate]}]
    if {[sections $sizing] == 1} {
        set filter [list [list $rb [expr {2*$c1 + $gate_load}]]]
    } else {
        set rf [effective $sizing rf $process $temp]
        set cf [expr {$c_scale*[cmim [dict get $sizing cf_w] [dict get $sizing cf_l]]}]
        set filter [list [list $rb [expr {2*$c1 + [wiring_c $sizing filter]}]] \
            [list $rf [expr {2*$cf + $gate_load}]]]
    }
    set c_node [lindex $filter end 1]
    set fp [lindex [kiltank::filter::poles $filter] 0]
    set divider [expr {$cc/($cc + $cgg_n)}]

    set g_m [expr {$gm_p/2.0 + $divider*$gm_n/(2.0 + $gm_n*$ree)}]
    set g_out [expr {$gds_p + $gds_n/(1 + $gm_n*$ree/2.0)}]

    # zero-phase crossing of T = -Y_core/Y_ext near the tank resonance, the
    # first on a grid of 0.002 f0 with a positive real part
    set core [list $g_m $filter $rg $g_out]
    set crossing {}
    foreach {previous sample} [crossings $sizing $core \
            [lmap step [range -75 150] {expr {$f0*(0.85 + 0.002*$step)}}] 1 25] {
        set share [expr {[dict get $previous imaginary]/([dict get $previous imaginary] - [dict get $sample imaginary])}]
        set crossing [dict create]
        foreach key {f real g_ext g_load} {
            dict set crossing $key [expr {[dict get $previous $key] + $share*([dict get $sample $key] - [dict get $previous $key])}]
        }
    }
    # a core that cannot start has no crossing with a positive real part
    if {$crossing eq {}} {
        set sample [loop_gain $sizing [expr {$f0*(0.85 + 0.002*150)}] {*}$core]
        set crossing [dict create f $f0 real 0.0 \
            g_ext [dict get $sample g_ext] g_load [dict get $sample g_load]]
    }
    set f_loop [dict get $crossing f]
    set ah0_t [expr {[rule loop_factor]*[dict get $crossing real]}]
    if {[dict get $crossing real] > 0} {
        set loaded [resonance $sizing $core $f_loop]
        set ah0 [expr {[rule resonance_factor]*[dict get $loaded ratio]}]
        set f_res [dict get $loaded f]
    } else {
        set ah0 0.0
        set f_res $f0
    }
    set g_load [dict get $crossing g_load]

    # The steady swing sits between the current limit, the tail's
    # fundamental (4/pi) I_tail in the fixture's resistance at the pins, and
    # the headroom of the pins, blended as 1/V^2 = 1/V_I^2 + 1/V_H^2. The
    # filter's small-signal loss is left out of the current limit: with it,
    # the reference core's extracted swing was 20% above the model at tt.
    set headroom [expr {2*min([dict get $sizing vdd] - $v_pins, $v_pins - $v_tail)}]
    set v_current [expr {4/acos(-1)*$itail/[dict get $crossing g_ext]}]
    set swing [expr {($v_current**-2 + $headroom**-2)**-0.5}]

    set prediction [dict create ah0 $ah0 ah0_t $ah0_t itail $itail swing $swing v_current $v_current fp $fp c_node $c_node \
        g_m $g_m g_load $g_load g_ext [dict get $crossing g_ext] f_loop $f_loop f_res $f_res \
        v_tail $v_tail v_pins $v_pins headroom $headroom filter $filter \
        ree $ree rb $rb rg $rg cc $cc core [list $g_m $filter $rg $g_out]]
    return $prediction
}

# ---------------------------------------------------------------- noise
# Noise factor at the wanted crossing, as the noise bench defines it. Each
# group's noise is first taken as a current across the pins with the pins
# shorted: every source of one side counts with half its power in the
# differential half circuit, where C_1 is 2 C_1 to ground, and a current at
# GA or NGA reaches the pin through R_B and turns into drain current through
# the PMOS and, degenerated by R_EE/2, the NMOS. The pairs' drain noise is
# gamma g_m from the tables. 1 plus these over 4kT g_ext is the noise factor
# at the pins (nf_pins). The bench reads its ratio at the tank nodes of the
# closed small-signal loop, where Rp's noise arrives both through the loop
# and straight across the tank, so the pins' sum is carried to the tank
# through the fixture and the core's admittance at the crossing.
proc kiltank::sizing::noise_factor {sizing point prediction} {
    variable pin_c
    set pin_wiring_c [wiring_c $sizing pin]
    foreach name {ree rb rg cc} {
        set $name [dict get $prediction $name]
    }
    set f [dict get $prediction f_loop]
    set omega [expr {2*acos(-1)*$f}]
    set gm_n [dict get $point gm_n]
    set gm_p [dict get $point gm_p]
    set cgg_n [dict get $point cgg_n]
    set degenerated [expr {$gm_n/(1 + $gm_n*$ree/2.0)}]
    set g_ext [dict get $prediction g_ext]

    # Pin current of a unit noise current: R_B's from the pin into the
    # first node, R_F's from the first node into the second, R_G's into
    # the NMOS gate node.
    set filter [dict get $prediction filter]
    set count [llength $filter]
    set matrix [kiltank::filter::nodal $filter $omega $cc $cgg_n]
    set sources [list rb [list 1.0 0 1.0]]
    if {$count == 2} {
        lappend sources rf [list 0.0 1 1.0 0 -1.0]
    }
    lappend sources rg [list 0.0 $count 1.0]
    set transfer [dict create]
    foreach {name injection} $sources {
        set rhs [lrepeat [expr {$count + 1}] {0.0 0.0}]
        set injection [lassign $injection direct]
        foreach {node current} $injection {
            lset rhs $node [list $current 0.0]
        }
        set voltages [kiltank::filter::solve $matrix $rhs]
        set pin [list $direct 0.0]
        set pin [kiltank::filter::add $pin [kiltank::filter::mul [list [expr {-1.0/$rb}] 0] [lindex $voltages 0]]]
        set pin [kiltank::filter::add $pin [kiltank::filter::mul [list [expr {-$gm_p}] 0] [lindex $voltages [expr {$count - 1}]]]]
        set pin [kiltank::filter::add $pin [kiltank::filter::mul [list [expr {-$degenerated}] 0] [lindex $voltages $count]]]
        dict set transfer $name [kiltank::filter::abs2 $pin]
    }

    # each group as a conductance across the pins, 4kT left out
    set groups [dict create \
        pmos [expr {[dict get $point gamma_p]*$gm_p/2.0}] \
        nmos [expr {[dict get $point gamma_n]*$gm_n/2.0/(1 + $gm_n*$ree/2.0)**2}] \
        rb   [expr {[dict get $transfer rb]/$rb/2.0}] \
        rg   [expr {[dict get $transfer rg]/$rg/2.0}] \
        ree  [expr {$ree/($ree + 2.0/$gm_n)**2}]]
    if {$count == 2} {
        set rf [lindex $filter 1 0]
        dict set groups rf [expr {[dict get $transfer rf]/$rf/2.0}]
    }
    set core 0.0
    dict for {group conductance} $groups {
        set core [expr {$core + $conductance}]
    }

    # closed loop: a unit current across the pins and across the tank, and
    # the tank voltage of each
    set rp [dict get $sizing tank_rp]
    lassign [fixture_parts $sizing $omega] y_tank z_wires
    set y_wires [kiltank::filter::div {1 0} $z_wires]
    set sample [loop_gain $sizing $f {*}[dict get $prediction core]]
    set y_core [list [dict get $sample core_re] \
        [expr {[dict get $sample core_im] + $omega*($pin_c + $pin_wiring_c)/2.0}]]
    set a11 [kiltank::filter::add $y_core $y_wires]
    set a22 [kiltank::filter::add $y_tank $y_wires]
    set minus [kiltank::filter::mul {-1 0} $y_wires]
    set det [kiltank::filter::add [kiltank::filter::mul $a11 $a22] [kiltank::filter::mul {-1 0} [kiltank::filter::mul $minus $minus]]]
    set from_pins [kiltank::filter::abs2 [kiltank::filter::div [kiltank::filter::mul {-1 0} $minus] $det]]
    set from_tank [kiltank::filter::abs2 [kiltank::filter::div $a11 $det]]

    set result [dict create nf_pins [expr {1.0 + $core/$g_ext}]]
    set scale [expr {$from_pins/($from_tank/$rp)}]
    dict for {group conductance} $groups {
        dict set result nf_$group [expr {$conductance*$scale}]
    }
    dict set result nf [expr {1.0 + $core*$scale}]
    return $result
}

# The tank's admittance and both bond wires' impedance at omega.
proc kiltank::sizing::fixture_parts {sizing omega} {
    variable bond_l
    variable bond_r
    set y_tank [list [expr {1.0/[dict get $sizing tank_rp]}] \
        [expr {$omega*[dict get $sizing tank_cp] - 1.0/($omega*[dict get $sizing tank_lp])}]]
    return [list $y_tank [list [expr {2*$bond_r}] [expr {2*$omega*$bond_l}]]]
}

# Equation 1.22 at the specified offset, with the resonator power of the
# predicted swing carried from the pins to the tank through the bond wires.
proc kiltank::sizing::phase_noise {sizing prediction nf temp} {
    set f [dict get $prediction f_loop]
    set omega [expr {2*acos(-1)*$f}]
    set rp [dict get $sizing tank_rp]
    set lp [dict get $sizing tank_lp]
    lassign [fixture_parts $sizing $omega] y_tank wires
    set tank [kiltank::filter::div {1 0} $y_tank]
    set ratio [expr {sqrt([kiltank::filter::abs2 $tank]/[kiltank::filter::abs2 [kiltank::filter::add $tank $wires]])}]
    set v_tank [expr {$ratio*[dict get $prediction swing]}]
    set power [expr {$v_tank*$v_tank/(2.0*$rp)}]
    set q [expr {$rp/($omega*$lp)}]
    set nu [kiltank::resonator::detuning_offset [dict get $sizing offset] $f]
    set pn [kiltank::resonator::leeson $power $nu $q $nf [dict get $prediction ah0] [expr {$temp + 273.15}]]
    return [dict create v_tank $v_tank pres $power pn $pn]
}

# Bond-wire gain as the loop bench defines it: the largest loop gain at a
# zero-phase crossing with positive real part from 0.1 to 30 GHz outside
# 0.8 to 1.25 times the wanted crossing, 0 where there is none. Returns the
# gain and its frequency.
proc kiltank::sizing::bondwire {sizing prediction} {
    set f_loop [dict get $prediction f_loop]
    set steps 3000
    set highest {0.0 0.0}
    foreach {previous sample} [crossings $sizing [dict get $prediction core] \
            [lmap step [range 0 $steps] {expr {1e8*pow(300.0, double($step)/$steps)}}] 0 20] {
        set f [dict get $sample f]
        if {$f >= 0.8*$f_loop && $f <= 1.25*$f_loop} continue
        set gain [expr {[rule loop_factor]*[dict get $sample real]}]
        if {$gain > [lindex $highest 0]} {
            set highest [list $gain $f]
        }
    }
    return $highest
}

# Loaded resonance next to the zero-phase crossing f_loop: the rising zero
# of Im(Y_core + Y_ext) nearest it, stepped by 2% of f_loop, down where the
# sum is positive at f_loop (AH0 above 1) and up where it is negative, then
# closed by false position to 1e-5 of f_loop. Returns the frequency and
# -Re Y_core/Re Y_ext there.
proc kiltank::sizing::resonance {sizing core f_loop} {
    set near $f_loop
    set near_sum [susceptance $sizing $core $near]
    set direction [expr {$near_sum >= 0 ? -1 : 1}]
    for {set step 1} {$step <= 20} {incr step} {
        set far [expr {$f_loop*(1 + 0.02*$direction*$step)}]
        set far_sum [susceptance $sizing $core $far]
        if {($far_sum >= 0) != ($near_sum >= 0)} break
        set near $far
        set near_sum $far_sum
    }
    if {$step > 20} {
        error [format "no loaded resonance within 40%% of the zero-phase crossing at %.4g GHz" [expr {1e-9*$f_loop}]]
    }

    # false position, the end kept twice halved (Illinois)
    lassign [list $near $near_sum $far $far_sum 0] low low_sum high high_sum kept
    set f $low
    for {set pass 0} {$pass < 30} {incr pass} {
        set previous $f
        set f [expr {$low - $low_sum*($high - $low)/($high_sum - $low_sum)}]
        set sum [susceptance $sizing $core $f]
        if {($sum >= 0) == ($low_sum >= 0)} {
            lassign [list $f $sum] low low_sum
            if {$kept == 1} { set high_sum [expr {$high_sum/2.0}] }
            set kept 1
        } else {
            lassign [list $f $sum] high high_sum
            if {$kept == -1} { set low_sum [expr {$low_sum/2.0}] }
            set kept -1
        }
        if {abs($f - $previous) < 1e-5*$f_loop} break
    }
    set sample [loop_gain $sizing $f {*}$core]
    return [dict create f $f ratio [expr {-[dict get $sample core_re]/[dict get $sample g_ext]}]]
}

# Im(Y_core + Y_ext) at frequency f
proc kiltank::sizing::susceptance {sizing core f} {
    set sample [loop_gain $sizing $f {*}$core]
    return [expr {[dict get $sample core_im] + [dict get $sample ext_im]}]
}

# integers from first to last
proc kiltank::sizing::range {first last} {
    set values {}
    for {set value $first} {$value <= $last} {incr value} {
        lappend values $value
    }
    return $values
}

# Zero-phase crossings of the loop gain on a grid of frequencies, as pairs
# of samples {before after} where the imaginary part changes sign and the
# real part after is positive; with first, only the lowest. Every stride-th
# point is taken first, and between two whose imaginary parts differ in
# sign the change is halved down to neighbouring points. That finds each
# crossing of the full grid unless two fall within one stride.
proc kiltank::sizing::crossings {sizing core grid first {stride 10}} {
    set found {}
    set last [expr {[llength $grid] - 1}]
    set coarse {}
    for {set index 0} {$index <= $last} {incr index $stride} {
        lappend coarse $index
    }
    if {[lindex $coarse end] != $last} {
        lappend coarse $last
    }
    set previous {}
    foreach index $coarse {
        set sample [loop_gain $sizing [lindex $grid $index] {*}$core]
        if {$previous ne {} && [dict get $previous imaginary]*[dict get $sample imaginary] <= 0} {
            set low $previous_index
            set high $index
            set before $previous
            set after $sample
            while {$high - $low > 1} {
                set middle [expr {($low + $high)/2}]
                set probe [loop_gain $sizing [lindex $grid $middle] {*}$core]
                if {[dict get $before imaginary]*[dict get $probe imaginary] <= 0} {
                    set high $middle
                    set after $probe
                } else {
                    set low $middle
                    set before $probe
                }
            }
            if {[dict get $after real] > 0} {
                lappend found $before $after
                if {$first} {
                    return $found
                }
            }
        }
        set previous $sample
        set previous_index $index
    }
    return $found
}

# the highest bond-wire gain over the corners: {gain frequency corner},
# with the operating points of the corners where they are known
proc kiltank::sizing::bondwire_spread {sizing {points {}}} {
    variable corners
    set worst {0.0 0.0 {}}
    foreach {process temp} $corners {
        set point {}
        if {[dict exists $points "$process $temp"]} {
            set point [dict get $points "$process $temp"]
        }
        lassign [bondwire $sizing [predict $sizing $process $temp $point]] gain f
        if {$gain > [lindex $worst 0]} {
            set worst [list $gain $f "$process $temp"]
        }
    }
    return $worst
}

# Differential admittances at frequency f: the fixture seen at the pins, and
# the core as -G_m H_LP plus its loads. Returns T = -Y_core/Y_ext and the real
# parts that set the swing.
proc kiltank::sizing::loop_gain {sizing f g_m filter rg g_out} {
    variable bond_l
    variable bond_r
    variable pin_c
    set pin_wiring_c [wiring_c $sizing pin]
    set omega [expr {2*acos(-1)*$f}]
    set rp [dict get $sizing tank_rp]
    set lp [dict get $sizing tank_lp]
    set cp [dict get $sizing tank_cp]

    # tank through both bond wires, pads and ESD at the pins
    set tank_re [expr {1.0/$rp}]
    set tank_im [expr {$omega*$cp - 1.0/($omega*$lp)}]
    set magnitude [expr {$tank_re**2 + $tank_im**2}]
    set z_re [expr {$tank_re/$magnitude + 2*$bond_r}]
    set z_im [expr {-$tank_im/$magnitude + 2*$omega*$bond_l}]
    set magnitude [expr {$z_re**2 + $z_im**2}]
    set ext_re [expr {$z_re/$magnitude}]
    set ext_im [expr {-$z_im/$magnitude + $omega*($pin_c + $pin_wiring_c)/2.0}]

    # core: filter transfer, filter input, bias and output loads
    set response [kiltank::filter::response $filter $omega]
    lassign [dict get $response h] h_re h_im
    lassign [dict get $response y_in] filter_re filter_im
    set load_re [expr {($filter_re + $h_re/$rg + $g_out)/2.0}]
    set load_im [expr {$filter_im/2.0}]
    set core_re [expr {-$g_m*$h_re + $load_re}]
    set core_im [expr {-$g_m*$h_im + $load_im}]

    # T = -Y_core/Y_ext
    set magnitude [expr {$ext_re**2 + $ext_im**2}]
    set t_re [expr {-($core_re*$ext_re + $core_im*$ext_im)/$magnitude}]
    set t_im [expr {-($core_im*$ext_re - $core_re*$ext_im)/$magnitude}]
    return [dict create f $f real $t_re imaginary $t_im g_ext $ext_re ext_im $ext_im g_load $load_re \
        core_re $core_re core_im $core_im]
}

# ---------------------------------------------------------------- predictions
# Figures that kiltank size writes into sizing.tcl: AH0, supply current and
# swing at every corner of the specification, the rest at tt.
proc kiltank::sizing::predictions {sizing} {
    variable corner_names
    set figures [dict create]
    foreach {process temp} $kiltank::sizing::corners name $corner_names {
        set point [bias $sizing $process $temp]
        set prediction [predict $sizing $process $temp $point]
        set prediction [dict merge $prediction [noise_factor $sizing $point $prediction]]
        set prediction [dict merge $prediction \
            [phase_noise $sizing $prediction [dict get $prediction nf] $temp]]
        dict set figures predicted_ah0_$name       [format %.4g [dict get $prediction ah0]]
        dict set figures predicted_idd_op_ma_$name [format %.4g [expr {1e3*[dict get $point idd]}]]
        dict set figures predicted_idd_ma_$name    [format %.4g [expr {1e3*[rule supply_rise]*[dict get $point idd]}]]
        dict set figures predicted_swing_mv_$name  [format %.4g [expr {1e3*[dict get $prediction swing]}]]
        dict set figures predicted_ah_bw_$name     [format %.4g [lindex [bondwire $sizing $prediction] 0]]
        dict set figures predicted_nf_$name        [format %.4g [dict get $prediction nf]]
        dict set figures predicted_pres_uw_$name   [format %.4g [expr {1e6*[dict get $prediction pres]}]]
        dict set figures predicted_pn_dbchz_$name  [format %.4g [dict get $prediction pn]]
        if {$name eq "tt"} {
            lassign [list $point $prediction] typical_point typical
        }
    }

    set prediction $typical
    set point $typical_point
    dict set figures predicted_itail_ma [format %.4g [expr {1e3*[dict get $prediction itail]}]]
    dict set figures predicted_iref_ua  [format %.4g [expr {1e6*[dict get $point iref]}]]
    dict set figures predicted_slope_ua [format %.4g [expr {1e6*[dict get [slope $sizing tt 27] copy]}]]
    dict set figures predicted_fp_ghz   [format %.4g [expr {1e-9*[dict get $prediction fp]}]]
    dict set figures predicted_f0_ghz   [format %.4g [expr {1e-9*[dict get $prediction f_loop]}]]
    set resistors {rb ree}
    set groups {pins pmos nmos rb rg ree}
    if {[sections $sizing] == 2} {
        lappend resistors rf
        lappend groups rf
        dict set figures predicted_fp2_ghz [format %.4g [expr {1e-9*[lindex [kiltank::filter::poles [dict get $prediction filter]] 1]}]]
        dict set figures predicted_filter_wiring_ff [format %.4g [expr {1e15*[wiring_c $sizing filter]}]]
    }
    foreach group $groups {
        dict set figures predicted_nf_${group} [format %.4g [dict get $prediction nf_$group]]
    }
    foreach resistor $resistors {
        set w [dict get $sizing ${resistor}_w]
        dict set figures predicted_${resistor}_ohm [format %.4g [rppd $w [dict get $sizing ${resistor}_l]]]
        dict set figures predicted_${resistor}_path_ohm [format %.4g [path_resistance $resistor $w [sections $sizing]]]
    }
    dict set figures predicted_pin_wiring_ff  [format %.4g [expr {1e15*[wiring_c $sizing pin]}]]
    dict set figures predicted_gate_wiring_ff [format %.4g [expr {1e15*[wiring_c $sizing gate]}]]
    return $figures
}

# ---------------------------------------------------------------- sizing rules
# The slope rules set the temperature-tracking bias of step 8: the share of
# the summed reference that the slope copy carries at 27 C, the beta
# multiplier's device ratio K, its slope factor n (3.20 uA of branch current
# in 27.1 kohm at tt on the schematic) and the copies into IBIAS.
# slope_shares are the shares that step 8 tries, up to the 0.25 at which the
# spur at ff_hot keeps its margin (sizing notes 16.2), and slope_branch the
# branch current for which the devices of bias_devices were drawn.
# supply_margin is the share of key idd_max that osc.idd_ma may reach in
# steady oscillation, ibias_room how far below VDD the IBIAS node must stay.
# mirror_finger_current is the most current that one mirror finger carries.
# rb_wide are the bar widths that R_B takes where the narrow bars would be
# shorter than their TopMetal1 pads allow. bondwire_high is the
# bondwire_gain row, held with the margin of ah0_margin.
# resonance_factor scales the model's R_p/R_N at the loaded resonance to the
# extracted loop bench's AH0, which read 0.944 to 0.980 of it on osc1's
# earlier core (pole at 2.6 f0) and 0.963 to 0.970 on the present one
# (3.0 f0), at tt, ss_hot and ff_cold. loop_factor does the same for Re T
# at a zero-phase crossing, which ah_bw and ah0_t take: 0.941 to 0.949 on
# two earlier cores. head_budget is the share of R_B that both of its
# contact heads may take, half of the 5% that the pin to C_1 path may take.
# ah0_honour is how far the centre of AH0 over the corners may sit from the
# target.
# section_counts, pole_ratios and pair_gm_ids span the filter variants that
# the tool sizes for a specification that gives none of them.
# bondwire_scale is the highest ratio of the extracted loop bench's ah_bw to
# the model's at ff_cold by section count: 1.088 on the 400 ohm core of two
# C_C units at 0.5 GHz, 1.058 to 1.078 on five other cores of one section,
# and 1.127 to 1.198 on the three extracted ladders.
namespace eval kiltank::sizing {
    variable rules {
        pair_l          0.13
        pair_finger     5
        tail_l          1.0
        tail_finger     8
        mirror_ng       2
        rb_wide         {12 14 16}
        mirror_max      25
        ah0_low         1.8
        ah0_high        3.0
        bondwire_high   0.7
        ah0_margin      1.02
        supply_margin   0.97
        supply_rise     1.07
        section_counts  {1 2}
        bondwire_scale  {1 1.088 2 1.198}
        pole_ratios     {2.6 2.3 2.0 3.0}
        pair_gm_ids     {13 16}
        loop_factor     0.945
        resonance_factor 0.96
        c1_rule         3.0
        cc_divider      0.92
        rg_ratio        25
        tail_headroom   0.22
        ibias_room      0.30
        ah0_honour      0.03
        head_budget     0.025
        access_limit    0.05
        cd_side         25
        cd_units        8
        slope_shares    {0.10 0.15 0.20 0.25}
        slope_branch    3.34e-6
        mirror_finger_current 15e-6
        margin_step     0.005
        slope_k         8
        slope_n         1.62
        slope_copies    2
    }
    # bias devices of step 8: width, length and fingers
    variable bias_devices {
        mb {5   1   1}
        mk {20  1   4}
        mq {8   1   1}
        mu {0.15 10 1}
        mv {2   0.5 1}
        mx {1   1   1}
    }
    variable corners {tt 27 ss 125 ss -40 ff -40 ff 125}
    variable corner_names {tt ss_hot ss_cold ff_cold ff_hot}
}

proc kiltank::sizing::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc kiltank::sizing::grid {value {step 0.01}} {
    return [format %.2f [expr {round($value/$step)*$step}]]
}

# square cap_cmim side in um for at least a capacitance
proc kiltank::sizing::cmim_side {capacitance {name C}} {
    set side [kiltank::spec::limit cmim_min]
    while {[cmim $side $side] < $capacitance} {
        incr side
        if {$side > [kiltank::spec::limit cmim_max]} {
            error [format "%s of %.0f fF needs a cap_cmim side above the kit's %g um" \
                $name [expr {$capacitance*1e15}] [kiltank::spec::limit cmim_max]]
        }
    }
    return $side
}

# AH0 over the corners of the specification: {lowest corner highest corner}
proc kiltank::sizing::ah0_spread {sizing {points {}}} {
    variable corners
    set low {}
    set high {}
    foreach {process temp} $corners {
        set point {}
        if {[dict exists $points "$process $temp"]} {
            set point [dict get $points "$process $temp"]
        }
        set ah0 [dict get [predict $sizing $process $temp $point] ah0]
        if {$low eq {} || $ah0 < [lindex $low 0]} { set low [list $ah0 "$process $temp"] }
        if {$high eq {} || $ah0 > [lindex $high 0]} { set high [list $ah0 "$process $temp"] }
    }
    return [concat $low $high]
}

# ---------------------------------------------------------------- sizing steps
# Every device of the core from the specification. A size that the
# specification gives is kept, and its partner (fingers for a width, the
# other side of a capacitor, the length of a resistor of given width) is
# derived around it.
proc kiltank::sizing::derive {spec} {
    variable bond_l
    set sizing $spec
    set ibias [dict get $spec ibias]
    set rp    [dict get $spec tank_rp]
    set f0    [dict get $spec f0]
    set given [given_keys $spec]
    set q_tank [kiltank::resonator::q_parallel [dict get $spec tank_lp] [dict get $spec tank_cp] $rp]

    # the sizing tool picks the width of R_B and R_EE before the length
    foreach name {rb ree} {
        if {"${name}_l" in $given && "${name}_w" ni $given} {
            error "key ${name}_l is given without ${name}_w, and the width is chosen first: give both or ${name}_w alone"
        }
    }

    # step 1, minimum resonator power and its swing at the hot corner
    set nu [kiltank::resonator::detuning_offset [dict get $spec offset] $f0]
    set power [kiltank::resonator::minimum_power [dict get $spec pn_dbchz] $nu $q_tank \
        [dict get $spec nf] [dict get $spec ah0_target] 398.15]
    set swing_min [expr {sqrt(2*$power*$rp)}]
    dict set sizing predicted_pmin_uw [format %.4g [expr {$power*1e6}]]

    # fixed devices
    set fixed [dict create mr_l [rule tail_l] rg_w 0.5 rt_w 0.5 rd_w 10 \
        cd_w [rule cd_side] cd_l [rule cd_side]]
    dict for {key value} $fixed {
        if {$key ni $given} { dict set sizing $key $value }
    }
    if {"rg_l" ni $given} {
        set rg [expr {[rule rg_ratio]*$rp}]
        dict set sizing rg_l [bar_length rg $rg [dict get $sizing rg_w]]
    }
    if {"rd_l" ni $given} {
        set cd [expr {[rule cd_units]*[cmim [dict get $sizing cd_w] [dict get $sizing cd_l]]}]
        dict set sizing rd_l [bar_length rd [expr {sqrt(2*$bond_l/$cd)}] [dict get $sizing rd_w]]
    }

    # A specification with every size is only checked, with the slope share
    # that gives its corners the most margin of those whose bond-wire mode
    # stays below the row less its margin.
    if {[llength $given] == [llength [kiltank::spec::device_keys [sections $spec]]]} {
        dict set sizing filter_sections [sections $spec]
        set best {}
        set best_margin -1
        set bondwire_hit {}
        foreach share [rule slope_shares] {
            set trial [slope_bias $sizing $share]
            set worst [bondwire_spread $trial]
            if {[lindex $worst 0] > [bondwire_bound $trial]} {
                if {$bondwire_hit eq {} || [lindex $worst 0] < [lindex $bondwire_hit 0]} {
                    set bondwire_hit [linsert $worst end $trial]
                }
                continue
            }
            set spread [ah0_spread $trial]
            set margin [margin_of $spread]
            if {$margin > $best_margin*(1 + [rule margin_step])} {
                set best [list $trial $spread]
                set best_margin $margin
            }
        }
        if {$best eq {}} {
            error [bondwire_refusal $bondwire_hit]
        }
        lassign $best sizing spread
        honour $sizing $spread
        return $sizing
    }

    # no complementary core swings more than the supply across its pins
    set vdd [dict get $spec vdd]
    if {$swing_min > $vdd} {
        error [format "key pn_dbchz %g needs a swing of %.0f mV, above the headroom of %.0f mV" \
            [dict get $spec pn_dbchz] [expr {$swing_min*1e3}] [expr {$vdd*1e3}]]
    }
    return [choose $sizing $spec $given $swing_min]
}

# ---------------------------------------------------------------- filter variants
# The variants of the gate filter and the pairs that a specification leaves
# open, as {sections pole_ratio pair_gm_id}: a key that it gives is the
# only value of its axis.
proc kiltank::sizing::variants {spec} {
    set axes {}
    foreach {key rule} {filter_sections section_counts pole_ratio pole_ratios pair_gm_id pair_gm_ids} {
        if {[dict exists $spec $key]} {
            lappend axes [list [dict get $spec $key]]
        } else {
            lappend axes [rule $rule]
        }
    }

    # A given size of R_B or C_1 means the one section's, as it did before
    # the tool chose the count, unless the count is given too.
    if {![dict exists $spec filter_sections]} {
        foreach key {rb_w rb_l c1_w c1_l} {
            if {[dict exists $spec $key]} {
                lset axes 0 [list 1]
            }
        }
    }
    set variants {}
    foreach sections [lindex $axes 0] {
        foreach ratio [lindex $axes 1] {
            foreach gm_id [lindex $axes 2] {
                lappend variants [list $sections $ratio $gm_id]
            }
        }
    }
    return $variants
}

# the name of a variant in the sizing file, margin_s1_p26_g13
proc kiltank::sizing::variant_key {variant} {
    lassign $variant sections ratio gm_id
    return [format "s%d_p%s_g%s" $sections [string map {. {}} [format %g $ratio]] [string map {. p} [format %g $gm_id]]]
}

# a variant in words
proc kiltank::sizing::variant_text {variant} {
    lassign $variant sections ratio gm_id
    set words [expr {$sections == 1 ? "one section with its pole" : "two sections with the lower pole"}]
    return [format "%s at %g f0 and pair g_m/I_D %g" $words $ratio $gm_id]
}

# Every variant is sized on its own: slope share and tail as step 8 and
# step 2 give them, then the filter for its section count and pole, and
# the pairs at its g_m/I_D. The variant with the most margin is kept, where
# margin is the worst of AH0 against both ends of the window and the
# bond-wire gain against its row, and a feasible variant keeps 2% on each.
# Of the variants within half a percent of the most margin, the one that
# draws the least supply current is taken. With none feasible, the one
# with the most margin names the refusal. The margin of every variant goes
# into the sizing file.
proc kiltank::sizing::choose {sizing spec given swing_min} {
    set outcomes {}
    foreach variant [variants $spec] {
        lassign $variant sections ratio gm_id
        set trial [dict replace $sizing filter_sections $sections pole_ratio $ratio pair_gm_id $gm_id]
        if {[catch {size_variant $trial $spec $given $swing_min} result options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "KILTANK"} {
                lassign $code - margin limit
            } elseif {$code eq "NONE"} {
                lassign {-1 refused} margin limit
            } else {
                return -options $options $result
            }
            lappend outcomes [dict create variant $variant feasible 0 margin $margin \
                limit $limit message $result]
        } else {
            lappend outcomes [dict merge [dict create variant $variant feasible 1] $result]
        }
    }

    lassign [pick $outcomes] chosen nearest
    if {$chosen eq {}} {
        set message [dict get $nearest message]
        if {[llength $outcomes] > 1} {
            set others [lmap outcome $outcomes {
                if {$outcome eq $nearest} continue
                format "%s %s (%s)" [variant_key [dict get $outcome variant]] \
                    [margin_text [dict get $outcome margin]] [dict get $outcome limit]
            }]
            set message [format "%s; of %d filter variants none keeps %g of margin, and the nearest is %s, margin %s (others: %s)" \
                $message [llength $outcomes] [rule ah0_margin] [variant_text [dict get $nearest variant]] \
                [margin_text [dict get $nearest margin]] [join $others {, }]]
        }
        error $message
    }

    set sizing [dict get $chosen sizing]
    foreach outcome $outcomes {
        set key [variant_key [dict get $outcome variant]]
        dict set sizing margin_$key [margin_text [dict get $outcome margin]]
        dict set sizing limit_$key [dict get $outcome limit]
    }
    return $sizing
}

# The outcome kept of a list of variants' outcomes, each a dict with
# feasible, margin and, where feasible, supply: the least supply of the
# feasible ones within half a percent of the most margin, the first of
# equals. With none feasible, the one with the most margin is returned as
# the nearest instead: {chosen nearest}.
proc kiltank::sizing::pick {outcomes} {
    set most -1
    foreach outcome $outcomes {
        if {[dict get $outcome feasible]} {
            set most [expr {max($most, [dict get $outcome margin])}]
        }
    }
    set chosen {}
    foreach outcome $outcomes {
        if {![dict get $outcome feasible] || [dict get $outcome margin]*(1 + [rule margin_step]) < $most} continue
        if {$chosen eq {} || [dict get $outcome supply] < [dict get $chosen supply]} {
            set chosen $outcome
        }
    }
    if {$chosen ne {}} {
        return [list $chosen {}]
    }
    set nearest [lindex $outcomes 0]
    foreach outcome $outcomes {
        if {[dict get $outcome margin] > [dict get $nearest margin]} {
            set nearest $outcome
        }
    }
    return [list {} $nearest]
}

proc kiltank::sizing::margin_text {margin} {
    if {$margin < 0} {
        return none
    }
    return [format %.4f $margin]
}

# A refusal of one variant: its message, with the variant's margin and the
# figure that limits it as the error code.
proc kiltank::sizing::refusal {message margin limit} {
    return -code error -errorcode [list KILTANK $margin $limit] $message
}

# One variant of the filter and pairs, sized as steps 8, 2 and 5 to 7 give
# it: {sizing margin limit supply}, or a refusal.
proc kiltank::sizing::size_variant {sizing spec given swing_min} {
    set vdd [dict get $spec vdd]

    # steps 8 and 2, slope share and tail: each share of the rule sets the
    # slope branch and the mirror, and gets its tail with the most margin.
    # Of the shares within half a percent of the most margin, the one that
    # draws the least supply current at its highest corner is taken.
    set outcomes {}
    foreach share [rule slope_shares] {
        set trial [mirror [slope_bias $sizing $share] $given]
        set outcome [tail_search $trial $spec $given $swing_min]
        dict set outcome share $share
        set best [dict get $outcome best]
        dict set outcome feasible [expr {$best ne {} && [dict get $best feasible]}]
        dict set outcome supply [expr {$best eq {} ? {} : [lindex [dict get $best supply] 0]}]
        lappend outcomes $outcome
    }
    set chosen [lindex [pick $outcomes] 0]
    if {$chosen eq {}} {
        # The share that came nearest names the refusal: the most margin,
        # or where no share found a tail, the least supply current.
        set nearest [lindex $outcomes end]
        foreach outcome $outcomes {
            set margin [dict get $outcome margin]
            set nearest_margin [dict get $nearest margin]
            if {$margin > $nearest_margin} {
                set nearest $outcome
            } elseif {$margin == $nearest_margin && [dict get $outcome supply_hit] ne {}
                    && ([dict get $nearest supply_hit] eq {}
                        || [lindex [dict get $outcome supply_hit] 0] < [lindex [dict get $nearest supply_hit] 0])} {
                set nearest $outcome
            }
        }
        set best [dict get $nearest best]
        if {$best ne {} && [lindex [dict get $best bondwire] 0] > [bondwire_bound [dict get $best sizing]]
                && [margin_of [dict get $best spread]] >= [rule ah0_margin]} {
            refusal [bondwire_refusal [linsert [dict get $best bondwire] end [dict get $best sizing]]][budget_note $spec $outcomes] \
                [dict get $nearest margin] [dict get $best limit]
        }
        if {[catch {refuse $spec $nearest $swing_min} message options]} {
            if {[string first "key idd_max" $message] < 0} {
                append message [budget_note $spec $outcomes]
            }
            return -options $options $message
        }
    }
    set best [dict get $chosen best]
    set sizing [dict get $best sizing]
    if {[catch {honour $sizing [dict get $best spread]} message]} {
        refusal $message[supply_clause $spec $chosen] [dict get $chosen margin] ah0_target
    }

    # IBIAS compliance: the node stays far enough below VDD at every corner
    foreach {process temp} $kiltank::sizing::corners {
        set v_bias [dict get [bias $sizing $process $temp] v_bias]
        if {$v_bias > $vdd - [rule ibias_room]} {
            refusal [format "the IBIAS node reaches %.3f V at %s %g C, less than %.2f V below VDD" \
                $v_bias $process $temp [rule ibias_room]] [dict get $chosen margin] ibias
        }
    }

    # step 3, swing against the headroom
    set prediction [predict $sizing tt 27]
    if {$swing_min > [dict get $prediction headroom]} {
        refusal [format "key pn_dbchz %g needs a swing of %.0f mV, above the headroom of %.0f mV" \
            [dict get $spec pn_dbchz] [expr {$swing_min*1e3}] [expr {[dict get $prediction headroom]*1e3}]] \
            [dict get $chosen margin] swing
    }
    return [dict create sizing $sizing margin [dict get $chosen margin] limit [dict get $best limit] \
        supply [lindex [dict get $best supply] 0]]
}

# the refusal of a core whose bond-wire gain {gain frequency corner sizing}
# is above the row less its margin
proc kiltank::sizing::bondwire_refusal {worst} {
    lassign $worst gain f where sizing
    set ratio [expr {[dict get [predict $sizing tt 27] fp]/[dict get $sizing f0]}]
    set filter [format "the gate-node pole at %.2f f0" $ratio]
    if {[sections $sizing] == 2} {
        set filter [format "the ladder's lower pole at %.2f f0" $ratio]
    }
    set scale [bondwire_scale $sizing]
    set bound_text [format "the %g of the bondwire_gain row less the %g margin" [rule bondwire_high] [rule ah0_margin]]
    if {$scale > 1} {
        append bound_text [format " and over the %g by which the extracted loop bench exceeds the model" $scale]
    }
    return [format "the bond-wire mode at %.2f GHz reaches a loop gain of %.2f at %s, above %.2f, %s, with %s" \
        [expr {1e-9*$f}] $gain $where [bondwire_bound $sizing] $bound_text $filter]
}

# The ratio of the extracted loop bench's bond-wire gain to the model's for
# a core's section count, where it exceeds 1, and the highest gain of the
# model that the tool accepts: the row less its margin, over that ratio.
proc kiltank::sizing::bondwire_scale {sizing} {
    return [expr {max(1.0, [dict get [rule bondwire_scale] [sections $sizing]])}]
}

proc kiltank::sizing::bondwire_bound {sizing} {
    return [expr {[rule bondwire_high]/[rule ah0_margin]/[bondwire_scale $sizing]}]
}

# supply target in steady oscillation: the budget less its margin
proc kiltank::sizing::supply_target {spec} {
    return [expr {[rule supply_margin]*[dict get $spec idd_max]}]
}

# margin of an AH0 spread at its worse end against the window, and of a
# bond-wire gain {gain frequency corner} against its row where one is given
proc kiltank::sizing::margin_of {spread {bondwire {}} {scale 1.0}} {
    lassign $spread low - high
    set margin [expr {min($low/[rule ah0_low], [rule ah0_high]/$high)}]
    if {$bondwire ne {} && [lindex $bondwire 0] > 0} {
        set margin [expr {min($margin, [rule bondwire_high]/([lindex $bondwire 0]*$scale))}]
    }
    return $margin
}

# the figure that sets the margin, as ah0_ss_hot or ah_bw_ff_cold
proc kiltank::sizing::limit_of {spread bondwire {scale 1.0}} {
    variable corners
    variable corner_names
    lassign $spread low low_where high high_where
    set names [dict create]
    foreach {process temp} $corners name $corner_names {
        dict set names "$process $temp" $name
    }
    set limit [list [expr {$low/[rule ah0_low]}] ah0_[dict get $names $low_where]]
    if {[rule ah0_high]/$high < [lindex $limit 0]} {
        set limit [list [expr {[rule ah0_high]/$high}] ah0_[dict get $names $high_where]]
    }
    lassign $bondwire gain - where
    if {$gain > 0 && [rule bondwire_high]/($gain*$scale) < [lindex $limit 0]} {
        set limit [list [expr {[rule bondwire_high]/($gain*$scale)}] ah_bw_[dict get $names $where]]
    }
    return [lindex $limit 1]
}

# Step 8, temperature slope: R_S gives the slope copy a share of the summed
# reference at 27 C. The branch and copy devices keep the current density
# for which they were drawn, so a larger branch gets more fingers.
proc kiltank::sizing::slope_bias {sizing share} {
    variable bias_devices
    set copy [expr {$share/(1.0 - $share)*[dict get $sizing ibias]}]
    set branch [expr {$copy/[rule slope_copies]}]
    # the diode's finger count sets both halves of K, so the ratio stays whole
    set scale [expr {int(ceil(max(1.0, $branch/[rule slope_branch]) - 1e-6))}]
    dict for {prefix size} $bias_devices {
        lassign $size w l ng
        if {$prefix in {mb mk mq}} {
            set finger [expr {double($w)/$ng}]
            set ng [expr {$ng*$scale}]
            set w [format %.6g [expr {$finger*$ng}]]
        }
        dict set sizing ${prefix}_w $w
        dict set sizing ${prefix}_l $l
        dict set sizing ${prefix}_ng $ng
    }
    dict set sizing slope_share $share
    dict set sizing rs_w 0.5
    set rs [expr {[rule slope_n]*[thermal_voltage 27]*log([rule slope_k])/$branch}]
    dict set sizing rs_l [bar_length rs $rs [dict get $sizing rs_w]]
    return $sizing
}

# Mirror diode: whole tail fingers, enough that none carries more than the
# rule's current at tt, and no fewer than the rule's count for matching.
proc kiltank::sizing::mirror {sizing given} {
    set iref [reference $sizing tt 27]
    set count [expr {max([rule mirror_ng], int(ceil($iref/[rule mirror_finger_current] - 1e-9)))}]
    return [fingers $sizing $given mr [expr {$count*[rule tail_finger]}] [rule tail_finger]]
}

# current of one tail finger: the reference over the mirror's width
proc kiltank::sizing::finger_current {sizing} {
    return [expr {[reference $sizing tt 27]*[rule tail_finger]/[dict get $sizing mr_w]}]
}

# Step 2, tail current: fingers per side from the swing up to the supply
# target and the largest mirror ratio. Of the tails that keep AH0 inside the
# window with its margin, the one with the most margin at its worse end is
# taken. More fingers must add half a percent of margin, because the extra
# current raises the supply and the third harmonic at ff_hot. A given tail
# is the only one.
proc kiltank::sizing::tail_search {sizing spec given swing_min} {
    set rp [dict get $spec tank_rp]
    set iref [reference $sizing tt 27]
    set unit [finger_current $sizing]
    set target [supply_target $spec]
    set side_max [expr {min(($target/[rule supply_rise] - $iref)/2.0, [rule mirror_max]*$iref)}]
    set fingers [expr {max(2, 2*int(ceil($swing_min*acos(-1)/4/$rp/(2*$unit)/2.0)))}]
    set tail_given [expr {"mt_w" in $given || "mt_ng" in $given}]
    if {$tail_given} {
        set tail [fingers $sizing $given mt [rule tail_finger] [rule tail_finger]]
        set fingers [expr {max(1, round(2.0*[dict get $tail mt_w]/[rule tail_finger]))}]
        set side_max [expr {$fingers*$unit}]
    }
    set best {}
    set best_margin -1
    set best_fingers 0
    set supply_hit {}
    set bondwire_hit {}
    set failure {}
    while {$fingers*$unit <= $side_max} {
        # a larger tail only shortens R_B and enlarges C_C, so the first size
        # that fails ends the search
        if {[catch {size_for $sizing $spec $fingers} candidate]} {
            set failure $candidate
            break
        }
        # the supply target holds at the hottest, fastest corner
        lassign [dict get $candidate supply] idd idd_where
        if {$idd*[rule supply_rise] > $target && !$tail_given} {
            set supply_hit [list $idd $idd_where $fingers {*}[lrange [dict get $candidate spread] 0 2]]
            break
        }
        # the bond-wire gain only lowers the margin, so it is found only
        # for a tail whose AH0 alone would be kept
        set margin [margin_of [dict get $candidate spread]]
        if {$margin > $best_margin*(1 + [rule margin_step])} {
            set bondwire [bondwire_spread [dict get $candidate sizing] [dict get $candidate points]]
            set scale [bondwire_scale $sizing]
            set margin [margin_of [dict get $candidate spread] $bondwire $scale]
            dict set candidate bondwire $bondwire
            dict set candidate limit [limit_of [dict get $candidate spread] $bondwire $scale]
            if {[lindex $bondwire 0] > [bondwire_bound $sizing]} {
                dict set candidate feasible 0
                if {$bondwire_hit eq {}} {
                    set bondwire_hit [list $fingers {*}[lrange [dict get $candidate spread] 0 1] {*}$bondwire]
                }
            }
        }
        if {$margin > $best_margin*(1 + [rule margin_step])} {
            set best $candidate
            set best_margin $margin
            set best_fingers $fingers
        }
        incr fingers 2
    }
    # a search that ran out of fingers stopped at the mirror's ratio where
    # that sits below the budget
    set mirror_hit {}
    if {$supply_hit eq {} && $failure eq {} && !$tail_given
            && [rule mirror_max]*$iref < ($target/[rule supply_rise] - $iref)/2.0} {
        set mirror_hit [list [expr {$fingers - 2}] $iref]
    }
    return [dict create best $best margin $best_margin fingers $best_fingers \
        unit $unit supply_hit $supply_hit failure $failure mirror_hit $mirror_hit \
        bondwire_hit $bondwire_hit]
}

# A budget clause for a refusal whose low corner more tail would lift
# without pushing the high corner out of the window.
proc kiltank::sizing::supply_clause {spec outcome} {
    set supply_hit [dict get $outcome supply_hit]
    set best [dict get $outcome best]
    if {$supply_hit eq {} || $best eq {}} {
        return {}
    }
    lassign [dict get $best spread] low where
    lassign $supply_hit idd idd_where count next_low - next_high
    if {$next_low <= $low || $next_high > [rule ah0_high]/[rule ah0_margin]} {
        return {}
    }
    return [format ", and %d tail fingers a side, which would lift %s to %.2f, would draw %.3f mA with the rise at %s, above the %.3f mA target of key idd_max %g mA" \
        $count $where $next_low [expr {1e3*$idd*[rule supply_rise]}] $idd_where \
        [expr {1e3*[supply_target $spec]}] [expr {1e3*[dict get $spec idd_max]}]]
}

# A clause naming the budget where it stopped the tail search of a slope
# share, the share of most margin among those: a larger idd_max lets that
# share try more tail.
proc kiltank::sizing::budget_note {spec outcomes} {
    set stopped {}
    foreach outcome $outcomes {
        if {[dict get $outcome supply_hit] eq {}} continue
        if {$stopped eq {} || [dict get $outcome margin] > [dict get $stopped margin]} {
            set stopped $outcome
        }
    }
    if {$stopped eq {}} {
        return {}
    }
    lassign [dict get $stopped supply_hit] idd where count
    set share [dict get $stopped share]
    return [format ", and with slope share %s the tail search stops at %d fingers a side, which draw %.3f mA with the rise at %s, above the %.3f mA target of key idd_max %g mA" \
        $share $count [expr {1e3*$idd*[rule supply_rise]}] $where \
        [expr {1e3*[supply_target $spec]}] [expr {1e3*[dict get $spec idd_max]}]]
}

# the refusal of a specification whose best share found no tail
proc kiltank::sizing::refuse {spec outcome swing_min} {
    set best [dict get $outcome best]
    set supply_hit [dict get $outcome supply_hit]
    set budget [format "key idd_max %g mA (%.3f mA with the %g margin)" \
        [expr {1e3*[dict get $spec idd_max]}] [expr {1e3*[supply_target $spec]}] [rule supply_margin]]
    if {$best eq {} && [dict get $outcome failure] ne {}} {
        refusal [dict get $outcome failure] -1 refused
    }
    if {$best eq {} && $supply_hit ne {}} {
        lassign $supply_hit idd where count
        refusal [format "%s is exceeded at %s: %d tail fingers a side, the fewest that the swing of %.0f mV needs, draw %.3f mA at the operating point, %.3f mA with the %g rise in oscillation" \
            $budget $where $count [expr {1e3*$swing_min}] [expr {1e3*$idd}] [expr {1e3*$idd*[rule supply_rise]}] [rule supply_rise]] \
            -1 idd_max
    }
    if {$best eq {}} {
        refusal [format "key pn_dbchz %g needs a swing of %.0f mV, which needs more tail current than %s allows" \
            [dict get $spec pn_dbchz] [expr {$swing_min*1e3}] $budget] -1 swing
    }
    set stop [supply_clause $spec $outcome]
    set limit [expr {$stop eq {} ? [dict get $best limit] : "idd_max"}]
    if {[dict get $outcome failure] ne {}} {
        append stop ", and a larger tail fails because [dict get $outcome failure]"
    }
    set bondwire_hit [dict get $outcome bondwire_hit]
    if {$bondwire_hit ne {}} {
        lassign $bondwire_hit count - - gain f bondwire_where
        append stop [format ", and from %d tail fingers a side the bond-wire mode at %.2f GHz reaches a loop gain of %.2f at %s, above %.2f" \
            $count [expr {1e-9*$f}] $gain $bondwire_where [bondwire_bound [dict get $best sizing]]]
    }
    if {[dict get $outcome mirror_hit] ne {}} {
        lassign [dict get $outcome mirror_hit] count iref
        append stop [format ", and the tail stops at %d fingers a side, %g times the summed reference of %.1f uA (rule mirror_max), below the budget; a larger key ibias would allow more" \
            $count [rule mirror_max] [expr {1e6*$iref}]]
    }
    lassign [dict get $best spread] low where high highest
    refusal [format "key ah0_target %g is unreachable: AH0 runs from %.2f at %s to %.2f at %s with %.2f mA of tail current, outside %.2f to %.2f%s" \
        [dict get $spec ah0_target] $low $where $high $highest \
        [expr {2e3*[dict get $outcome fingers]*[dict get $outcome unit]}] \
        [expr {[rule ah0_low]*[rule ah0_margin]}] [expr {[rule ah0_high]/[rule ah0_margin]}] $stop] \
        [dict get $outcome margin] $limit
}

# The AH0 target is met when the corners centre on it: a target that R_EE
# can't reach, or that the lowest corner overrides, is refused.
proc kiltank::sizing::honour {sizing spread} {
    lassign $spread low where high highest
    set target [dict get $sizing ah0_target]
    set centre [expr {sqrt($low*$high)}]
    if {abs($centre/$target - 1) > [rule ah0_honour]} {
        error [format "key ah0_target %g can't be honoured: AH0 runs from %.2f at %s to %.2f at %s and centres on %.2f, more than %g%% away" \
            $target $low $where $high $highest $centre [expr {100*[rule ah0_honour]}]]
    }
}

# Width and fingers of one MOSFET unit from a wanted unit width: both kept
# when given, the fingers of a given width at the wanted finger, the width
# of given fingers at the wanted finger.
proc kiltank::sizing::fingers {sizing given prefix width finger} {
    set has_w  [expr {"${prefix}_w" in $given}]
    set has_ng [expr {"${prefix}_ng" in $given}]
    if {$has_w && !$has_ng} {
        set w [dict get $sizing ${prefix}_w]
        set count [expr {max(1, round($w/$finger))}]
        set count [expr {min($count, int(floor($w/[kiltank::spec::limit mos_finger_min] + 1e-9)))}]
        set count [expr {max($count, int(ceil($w/[kiltank::spec::limit mos_finger_max] - 1e-9)))}]
        dict set sizing ${prefix}_ng $count
    } elseif {$has_ng && !$has_w} {
        dict set sizing ${prefix}_w [expr {[dict get $sizing ${prefix}_ng]*$finger}]
    } elseif {!$has_w && !$has_ng} {
        set count [expr {max(1, round($width/$finger))}]
        dict set sizing ${prefix}_ng $count
        dict set sizing ${prefix}_w [expr {$count*$finger}]
    }
    return $sizing
}

# cap_cmim of at least a capacitance: square, or the other side of a given
# side in whole um
proc kiltank::sizing::cap_sides {sizing given prefix capacitance} {
    set has_w [expr {"${prefix}_w" in $given}]
    set has_l [expr {"${prefix}_l" in $given}]
    if {$has_w && $has_l} {
        return $sizing
    }
    if {!$has_w && !$has_l} {
        set side [cmim_side $capacitance "${prefix}_w and ${prefix}_l"]
        return [dict replace $sizing ${prefix}_w $side ${prefix}_l $side]
    }
    set known [expr {$has_w ? "w" : "l"}]
    set other [expr {$has_w ? "l" : "w"}]
    set fixed [dict get $sizing ${prefix}_$known]
    set side [kiltank::spec::limit cmim_min]
    while {[cmim $fixed $side] < $capacitance} {
        incr side
        if {$side > [kiltank::spec::limit cmim_max]} {
            error [format "key %s_%s of %g um needs %s_%s above the kit's %g um for %.0f fF" \
                $prefix $known $fixed $prefix $other [kiltank::spec::limit cmim_max] [expr {$capacitance*1e15}]]
        }
    }
    return [dict replace $sizing ${prefix}_$other $side]
}

# C_C as the fewest equal square units that hold it, each no larger than
# the kit's side; given units or sides are kept.
proc kiltank::sizing::coupling_units {sizing spec given capacitance} {
    if {[dict exists $spec cc_units]} {
        set units [dict get $spec cc_units]
    } elseif {"cc_w" in $given || "cc_l" in $given} {
        set units 1
    } else {
        set largest [kiltank::spec::limit cmim_max]
        set units [expr {int(ceil($capacitance/[cmim $largest $largest] - 1e-9))}]
        set units [expr {max(1, $units)}]
        if {$units > [lindex [dict get $kiltank::spec::optional cc_units] 2]} {
            error [format "C_C of %.0f fF needs more than %d cap_cmim units of %g um" \
                [expr {$capacitance*1e15}] [lindex [dict get $kiltank::spec::optional cc_units] 2] $largest]
        }
    }
    dict set sizing cc_units $units
    return [cap_sides $sizing $given cc [expr {$capacitance/$units}]]
}

# length of an rppd bar of a given width for a resistance
proc kiltank::sizing::bar_length {name resistance w} {
    variable rppd_sheet
    variable rppd_head
    variable rppd_dw
    set l [expr {($resistance*($w + $rppd_dw) - $rppd_head)/$rppd_sheet}]
    if {$l < [kiltank::spec::limit rppd_min]} {
        error [format "%s_w of %g um gives %.1f ohm in a bar of %.2f um, below the kit's %g um" \
            $name $w $resistance $l [kiltank::spec::limit rppd_min]]
    }
    return [grid $l]
}

# Pair, filter, bias and degeneration for a tail of a number of fingers a side.
proc kiltank::sizing::size_for {sizing spec fingers} {
    set rp    [dict get $spec tank_rp]
    set f0    [dict get $spec f0]
    set side  [expr {$fingers*[finger_current $sizing]}]
    set given [given_keys $spec]

    # step 4, pairs at the chosen gm/id, two units a side
    foreach {key value} [list mt_l [rule tail_l] mn_l [rule pair_l] mp_l [rule pair_l]] {
        if {$key ni $given} { dict set sizing $key $value }
    }
    set sizing [fingers $sizing $given mt [expr {$fingers/2.0*[rule tail_finger]}] [rule tail_finger]]
    foreach {prefix type vsb} {mn nmos 0.3 mp pmos 0} {
        set width [kiltank::devices::width $type tt 27 [dict get $sizing ${prefix}_l] 0.4 $vsb \
            [dict get $sizing pair_gm_id] $side]
        set sizing [fingers $sizing $given $prefix [expr {$width/2.0}] [rule pair_finger]]
    }

    # gate loads at tt
    set nmos [kiltank::devices::small_signal nmos tt 27 [dict get $sizing mn_l] 0.4 0.3 \
        [expr {2.0*[dict get $sizing mn_w]}] $side]
    set pmos [kiltank::devices::small_signal pmos tt 27 [dict get $sizing mp_l] 0.4 0 \
        [expr {2.0*[dict get $sizing mp_w]}] $side]
    set cgg_n [dict get $nmos cgg]
    set cgg_p [dict get $pmos cgg]
    set divider [rule cc_divider]
    set sizing [coupling_units $sizing $spec $given [expr {$cgg_n*$divider/(1 - $divider)}]]
    set load [expr {$cgg_p + [series_c [coupling $sizing] $cgg_n]}]

    # step 5, filter: the capacitor on the pair gates over the device load,
    # the resistors for the poles
    if {[sections $sizing] == 1} {
        set sizing [cap_sides $sizing $given c1 [expr {[rule c1_rule]*$load/2.0}]]
        set c_node [expr {2*[cmim [dict get $sizing c1_w] [dict get $sizing c1_l]] + $load}]
        set rb [expr {1.0/(2*acos(-1)*[dict get $sizing pole_ratio]*$f0*$c_node)}]
        set sizing [filter_bar $sizing $given rb $rb \
            [format "key f0 %g needs R_B of %%.1f ohm for the gate-node pole at %g f0" $f0 [dict get $sizing pole_ratio]]]
    } else {
        # C_F on the pair gates follows the device load. R_F and R_B are
        # the shortest widest bars whose heads and wiring keep within the
        # access limit. C_1 is the largest that keeps the lower pole at
        # 2.6 f0 or above, and R_B then grows until the pole sits there.
        # Where the smallest C_1 leaves the pole lower, it stays lower.
        set sizing [cap_sides $sizing $given cf [expr {[rule c1_rule]*$load/2.0}]]
        set c_last [expr {2*[cmim [dict get $sizing cf_w] [dict get $sizing cf_l]] + $load}]
        foreach name {rf rb} {
            if {"${name}_w" ni $given} {
                lassign [access_floor $name [lindex [rule rb_wide] end]] w l
                set sizing [dict replace $sizing ${name}_w $w ${name}_l $l]
            } elseif {"${name}_l" ni $given} {
                dict set sizing ${name}_l [lindex [access_floor $name [dict get $sizing ${name}_w]] 1]
            }
        }
        set rf [effective $sizing rf tt 27]
        set target [expr {[dict get $sizing pole_ratio]*$f0}]
        if {"c1_w" ni $given && "c1_l" ni $given} {
            set side [kiltank::spec::limit ladder_c1_min]
            set last [kiltank::spec::limit cmim_max]
            set rb [effective $sizing rb tt 27]
            while {$side < $last && [ladder_pole $rb [cmim [expr {$side + 1}] [expr {$side + 1}]] $rf $c_last] >= $target} {
                incr side
            }
            set sizing [dict replace $sizing c1_w $side c1_l $side]
        } else {
            set known [dict get $sizing [expr {"c1_w" in $given ? "c1_w" : "c1_l"}]]
            set sizing [cap_sides $sizing $given c1 [cmim $known $known]]
        }
        set c1 [cmim [dict get $sizing c1_w] [dict get $sizing c1_l]]
        if {"rb_l" ni $given && [ladder_pole [effective $sizing rb tt 27] $c1 $rf $c_last] > $target} {
            set lower [effective $sizing rb tt 27]
            set upper [expr {10*$lower}]
            for {set pass 0} {$pass < 40} {incr pass} {
                set middle [expr {0.5*($lower + $upper)}]
                if {[ladder_pole $middle $c1 $rf $c_last] > $target} { set lower $middle } else { set upper $middle }
            }
            set l [lindex [access_bar $upper rb 1.0 0 [list [dict get $sizing rb_w]] 2] 1]
            dict set sizing rb_l [expr {max($l, [dict get $sizing rb_l])}]
        }
    }

    # tail headroom at ss and -40 C through R_T
    if {"rt_l" ni $given} {
        set rt_w [dict get $sizing rt_w]
        dict set sizing rt_l 40
        for {set pass 0} {$pass < 4} {incr pass} {
            set point [bias $sizing ss -40]
            set rt [expr {[rppd $rt_w [dict get $sizing rt_l]] + \
                ([rule tail_headroom] - [dict get $point v_tail])/[dict get $point iref]}]
            dict set sizing rt_l [bar_length rt $rt $rt_w]
        }
    }

    # bias does not depend on R_EE, so it is found once a corner
    set points [dict create]
    set supply {0 {}}
    foreach {process temp} $kiltank::sizing::corners {
        set point [bias $sizing $process $temp]
        dict set points "$process $temp" $point
        if {[dict get $point idd] > [lindex $supply 0]} {
            set supply [list [dict get $point idd] "$process $temp"]
        }
    }

    # step 6, R_EE centres AH0 on the target over the corners. Ladders
    # whose bars hold the pole below several targets come out alike, and
    # their R_EE is found once.
    variable ree_memo
    set memo_key [list [dict remove $sizing pole_ratio] [dict get $spec ah0_target] $given]
    if {[dict exists $ree_memo $memo_key]} {
        set result [dict get $ree_memo $memo_key]
        dict set result sizing pole_ratio [dict get $sizing pole_ratio]
        return $result
    }
    set low_bound [expr {[rule ah0_low]*[rule ah0_margin]}]
    set high_bound [expr {[rule ah0_high]/[rule ah0_margin]}]
    set target [dict get $spec ah0_target]
    set widths {2 4 6 8 10}
    if {"ree_w" in $given} {
        set widths [list [dict get $sizing ree_w]]
    }
    if {"ree_l" in $given} {
        set spread [ah0_spread $sizing $points]
    } else {
        set w_short [lindex $widths end]
        set shortest [expr {[rppd $w_short [kiltank::spec::limit rppd_min]] + [access ree $w_short] + 0.5}]
        set lower $shortest
        set upper 2000.0
        for {set pass 0} {$pass < 16} {incr pass} {
            set ree [expr {sqrt($lower*$upper)}]
            set sizing [with_ree $sizing $ree $widths]
            lassign [ah0_spread $sizing $points] low where high
            if {sqrt($low*$high) > $target} { set lower $ree } else { set upper $ree }
        }
        set spread [ah0_spread $sizing $points]
        # the lowest corner takes precedence over centring
        if {[lindex $spread 0] < $low_bound} {
            set upper [expr {max($ree, $shortest)}]
            set lower $shortest
            set sizing [with_ree $sizing $lower $widths]
            if {[lindex [ah0_spread $sizing $points] 0] >= $low_bound} {
                for {set pass 0} {$pass < 16} {incr pass} {
                    set ree [expr {sqrt($lower*$upper)}]
                    set sizing [with_ree $sizing $ree $widths]
                    if {[lindex [ah0_spread $sizing $points] 0] >= $low_bound} { set lower $ree } else { set upper $ree }
                }
                set sizing [with_ree $sizing $lower $widths]
            }
            set spread [ah0_spread $sizing $points]
        }
    }
    set feasible [expr {[lindex $spread 0] >= $low_bound && [lindex $spread 2] <= $high_bound}]
    set result [dict create feasible $feasible sizing $sizing spread $spread supply $supply points $points]
    dict set ree_memo $memo_key $result
    return $result
}

# An R_B or R_F bar for a resistance with its access: the narrowest whose
# heads keep to the budget, a wider one where the pads make the narrow ones
# too long, or the length of a given width. what opens the refusal and
# holds the resistance's %.1f.
proc kiltank::sizing::filter_bar {sizing given name resistance what} {
    set shortest [kiltank::spec::limit ${name}_l_min]
    set label [dict get {rb R_B rf R_F} $name]
    if {"${name}_w" ni $given} {
        if {[catch {access_bar $resistance $name [rule head_budget] $shortest} bar]
                && [catch {access_bar $resistance $name 1.0 $shortest [rule rb_wide]} bar]} {
            error [format "$what, below the shortest $label bar of %g um width that its TopMetal1 pads allow" \
                $resistance [lindex [rule rb_wide] end]]
        }
        lassign $bar w l
        return [dict replace $sizing ${name}_w $w ${name}_l $l]
    }
    if {"${name}_l" ni $given} {
        set w [dict get $sizing ${name}_w]
        set l [lindex [access_bar $resistance $name 1.0 0 [list $w]] 1]
        if {$l < $shortest} {
            error [format "key %s_w of %g um puts %s of %.1f ohm in a bar of %.2f um, below the %g um that its TopMetal1 pads need" \
                $name $w $label $resistance $l $shortest]
        }
        dict set sizing ${name}_l $l
    }
    return $sizing
}

# The shortest bar of a width whose heads and wiring stay within the
# access limit of the bar itself, {w l}.
proc kiltank::sizing::access_floor {name w} {
    variable rppd_sheet
    variable rppd_head
    variable rppd_dw
    set bar [expr {[path_resistance $name $w 2]/[rule access_limit]}]
    set l [expr {($bar*($w + $rppd_dw) - $rppd_head)/$rppd_sheet}]
    set l [expr {max($l, [kiltank::spec::limit ${name}_l_min])}]
    return [list $w [format %.2f [expr {ceil($l/0.01 - 1e-9)*0.01}]]]
}

# lower pole in Hz of a ladder of R_B into 2 C_1 and R_F into the node
# capacitance of the pair gates
proc kiltank::sizing::ladder_pole {rb c1 rf c_last} {
    lindex [kiltank::filter::poles [list [list $rb [expr {2*$c1}]] [list $rf $c_last]]] 0
}

# R_EE as the narrowest rppd bar of the widths that reaches it
proc kiltank::sizing::with_ree {sizing resistance {widths {2 4 6 8 10}}} {
    lassign [access_bar $resistance ree 1.0 {} $widths] width length
    return [dict replace $sizing ree_w $width ree_l $length]
}

proc kiltank::sizing::given_keys {spec} {
    set given {}
    foreach key [kiltank::spec::device_keys] {
        if {[dict exists $spec $key]} { lappend given $key }
    }
    return $given
}
