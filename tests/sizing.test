# ----------------------------------------------------------------------------
# sizing.test  passive models and the tt prediction of osc1
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root kiltank]
package require kiltank

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

set osc1 [kiltank::sizing::derive [kiltank::sizing::read_spec [file join $root specs osc1.tcl]]]

# ---------------------------------------------------------------- passives
# kit model values at tt: 134.5, 223.7 and 30.9 ohm, 97.3 and 603 fF
test passive-1 {rppd within 1% of the kit model for the short bars} -body {
    list [near [kiltank::sizing::rppd 2 0.77] 134.5 0.01] [near [kiltank::sizing::rppd 2 1.46] 223.7 0.01] \
        [near [kiltank::sizing::rppd 10 0.92] 30.9 0.01]
} -result {1 1 1}

test passive-2 {cap_cmim within 1% of the kit model} -body {
    list [near [kiltank::sizing::cmim 8 8] 97.3e-15 0.01] [near [kiltank::sizing::cmim 20 20] 603e-15 0.01]
} -result {1 1}

# ---------------------------------------------------------------- prediction
# The loop bench on the schematic of osc1 at tt reads 0.739 mA in the tail,
# 297 mV at the tail and AH0 = 2.348.
test predict-1 {tail current and bias of osc1 at tt} -body {
    set prediction [kiltank::sizing::predict $osc1 tt 27]
    list [near [dict get $prediction itail] 0.739e-3 0.03] \
        [near [dict get $prediction v_tail] 0.297 0.05]
} -result {1 1}

test predict-2 {AH0 of osc1 at tt within 10% of the loop bench} -body {
    near [dict get [kiltank::sizing::predict $osc1 tt 27] ah0] 2.348 0.10
} -result 1

test derive-1 {osc1 is sized inside the window with its margins} -body {
    lassign [kiltank::sizing::ah0_spread $osc1] low where high
    list [expr {$low >= 1.8*1.02}] [expr {$high <= 3.0/1.02}] $where
} -result {1 1 {ss 125}}

test derive-2 {C_1 holds three times half the device load at the gate node} -body {
    set c1 [kiltank::sizing::cmim [dict get $osc1 c1_w] [dict get $osc1 c1_l]]
    set point [kiltank::sizing::bias $osc1 tt 27]
    set cc [kiltank::sizing::cmim [dict get $osc1 cc_w] [dict get $osc1 cc_l]]
    set load [expr {[dict get $point cgg_p] + [kiltank::sizing::series_c $cc [dict get $point cgg_n]]}]
    expr {$c1 >= 1.5*$load}
} -result 1

test derive-3 {a dead core predicts AH0 of 0, not an error} -body {
    dict get [kiltank::sizing::predict [dict replace $osc1 rg_w 10 rg_l 0.5] tt 27] ah0
} -result 0.0

test predict-3 {AH0 falls at ss and 125 C against tt} -body {
    expr {[dict get [kiltank::sizing::predict $osc1 ss 125] ah0] < [dict get [kiltank::sizing::predict $osc1 tt 27] ah0]}
} -result 1

test predict-4 {a larger C_1 lowers the filter pole} -body {
    set larger [dict replace $osc1 c1_w 16 c1_l 16]
    expr {[dict get [kiltank::sizing::predict $larger tt 27] fp] < [dict get [kiltank::sizing::predict $osc1 tt 27] fp]}
} -result 1

test predict-5 {a reference current beyond the tables fails} -body {
    kiltank::sizing::predict [dict replace $osc1 ibias 5e-3] tt 27
} -returnCodes error -match glob -result {*outside the table range*}

cleanupTests
