# ----------------------------------------------------------------------------
# spec.test  specification keys, ranges and kit limits
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root kiltank]
package require kiltank

set osc1 [kiltank::spec::read [file join $root specs osc1.tcl]]

# table rows with the cells trimmed
proc cells {line} {
    set found {}
    foreach cell [lrange [split $line |] 1 end-1] {
        lappend found [string trim $cell]
    }
    return $found
}

proc check_with {args} {
    global osc1
    if {[catch {kiltank::spec::check [dict replace $osc1 {*}$args]} message]} {
        return $message
    }
    return ok
}

# ---------------------------------------------------------------- README
test readme-1 {the README's key table equals the tool's} -body {
    set rows {}
    foreach line [split [read_file [file join $root README.md]] \n] {
        lappend rows [cells $line]
    }
    set missing {}
    foreach key [dict keys [dict merge $kiltank::spec::keys $kiltank::spec::optional]] {
        if {[cells [kiltank::spec::row $key]] ni $rows} { lappend missing $key }
    }
    set missing
} -result {}

test readme-2 {the README names every device key} -body {
    set text [read_file [file join $root README.md]]
    set missing {}
    foreach key [kiltank::spec::device_keys] {
        if {![regexp "\\m$key\\M" $text]} { lappend missing $key }
    }
    set missing
} -result {}

# ---------------------------------------------------------------- ranges
test range-1 {each bound passes on it and fails just past it} -body {
    list [check_with f0 0.5e9 tank_cp 20.264e-12] [check_with f0 0.4999e9 tank_cp 20.264e-12] \
        [check_with tank_rp 1500] [check_with tank_rp 1500.1] \
        [check_with offset 99.99e6] [check_with offset 100e6]
} -result {ok {key f0 is 4.999e+08 Hz, below its limit of 5e+08 Hz} ok {key tank_rp is 1500.1 ohm, above its limit of 1500 ohm} ok {key offset is 1e+08 Hz, at or above its limit of 1e+08 Hz}}

test range-2 {the tank must resonate within 10% of f0, on either side} -body {
    list [check_with f0 1.12e9] [check_with f0 1.11e9] [check_with f0 0.91e9] [check_with f0 0.92e9]
} -result {{keys tank_lp and tank_cp resonate at 1.007 GHz, more than 10% from f0 1.12 GHz} ok {keys tank_lp and tank_cp resonate at 1.007 GHz, more than 10% from f0 0.91 GHz} ok}

test range-4 {the filter variant keys pass on their bounds and fail just past them} -body {
    list [check_with pole_ratio 1.5] [check_with pole_ratio 1.49] [check_with pole_ratio 4] [check_with pole_ratio 4.01] \
        [check_with pair_gm_id 8] [check_with pair_gm_id 7.9] [check_with pair_gm_id 20] [check_with pair_gm_id 20.1] \
        [check_with cc_units 4] [check_with cc_units 5] [check_with cc_units 1.5] [check_with cc_units x]
} -result {ok {key pole_ratio is 1.49, below its limit of 1.5} ok {key pole_ratio is 4.01, above its limit of 4} ok {key pair_gm_id is 7.9 1/V, below its limit of 8 1/V} ok {key pair_gm_id is 20.1 1/V, above its limit of 20 1/V} ok {key cc_units is 5, above its limit of 4} {key cc_units must be a whole number of units: 1.5} {key cc_units is not a number: x}}

test range-3 {a tank Q above 200 fails} -body {
    check_with tank_lp 0.2e-9 tank_cp 126.65e-12 tank_rp 1500
} -result {key tank_cp is 1.2665e-10 F, above its limit of 1e-10 F}

# ---------------------------------------------------------------- kit limits
test kit-1 {finger width at the kit's limits, from the width and from the fingers} -body {
    list [check_with mn_w 1.5 mn_ng 10] [check_with mn_w 1.49 mn_ng 10] \
        [check_with mn_w 100 mn_ng 10] [check_with mn_w 100.1 mn_ng 10]
} -result {ok {key mn_ng gives fingers of 0.149 um, below the kit's 0.15 um of sg13_lv_nmos} ok {key mn_ng gives fingers of 10.01 um, above the kit's 10 um of sg13_lv_nmos}}

test kit-2 {cap_cmim sides at the kit's limits} -body {
    list [check_with c1_w 2] [check_with c1_w 1.995] [check_with cc_l 30] [check_with cc_l 30.005]
} -result {ok {key c1_w is 1.995 um, outside the kit's 2 to 30 um of cap_cmim} ok {key cc_l is 30.005 um, outside the kit's 2 to 30 um of cap_cmim}}

test kit-3 {rppd at the kit's limits, and R_B at its pads} -body {
    list [check_with rt_w 0.5] [check_with rt_w 0.495] [check_with rb_l 2.1] [check_with rb_l 2.095]
} -result {ok {key rt_w is 0.495 um, outside the kit's 0.5 to 1000 um of rppd} ok {key rb_l is 2.095 um, below the 2.1 um that the TopMetal1 pads on both ends of R_B need}}

test kit-4 {a derived size is named as derived} -body {
    catch {kiltank::spec::check_sizes [dict create mn_w 20 mn_ng 400] {}} message
    set message
} -result {derived size mn_ng is 400, above the kit's 100 fingers of sg13_lv_nmos}

# The bias devices are written by the sizing tool alone: their keys have an
# origin there, and a specification may not give them.
test known-1 {every template placeholder is a known key or a derived one} -body {
    set template [kiltank::netlist::read_template [file join $root templates lcosc.spice]]
    set derived [dict keys $kiltank::sizing::origins]
    set unknown {}
    foreach key [kiltank::netlist::keys $template] {
        if {$key ni [kiltank::spec::known] && $key ni $derived} { lappend unknown $key }
    }
    set unknown
} -result {}

test known-2 {a size of the bias devices is refused from a specification} -body {
    list [check_with mb_w 5] [check_with rs_l 51.17]
} -result {{key mb_w is not a specification key} {key rs_l is not a specification key}}

cleanupTests
