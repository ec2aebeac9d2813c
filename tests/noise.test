# ----------------------------------------------------------------------------
# noise.test  noise bench and its groups on stand-ins and cases
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set post [file join $root benches noise_post.tcl]
source $post

# ---------------------------------------------------------------- stand-in core
# The noise bench and its post script on the stand-in of a noiseless
# negative conductance gn and a resistor rn across the pins, in the kit's
# fixture at tt, as the figures of both.
proc standin {gn rn} {
    global root cases post
    set folder [scratch]
    file mkdir [file join $folder build lcosc]
    write_file [file join $folder build lcosc lcosc.spice] \
        "[read_file [file join $cases noise core_resistor.sp]]\n.param gn=$gn rn=$rn\n"
    file copy [file join $cases osc_post tank.sp] [file join $folder build lcosc tank.sp]
    set status [catch {
        set figures [run_bench $folder noise]
        set output [exec tclsh $post -dir [file join $folder run] 2>@1]
    } message]
    file delete -force $folder
    if {$status} {
        error $message
    }
    return [dict merge $figures [printed $output]]
}

# NF of the stand-in against 1 + 1/(rn g_ext), g_ext the fixture's
# conductance at the pins from the same run
proc expected_nf {figures rn} {
    expr {1.0 + 1.0 / ($rn * 1e-3 * [dict get $figures gext_ms])}
}

test noise-1 {a 2 kohm resistor beside a noiseless core reads 1 + 1/(R g_ext) within 3%} -body {
    set figures [standin 2.5m 2k]
    set ratio [expr {[dict get $figures nf] / [expected_nf $figures 2000]}]
    list [expr {abs($ratio - 1) < 0.03}] [expr {[dict get $figures ah0] > 1.5}]
} -result {1 1}

test noise-2 {a 1 kohm resistor doubles its share and keeps the rule} -body {
    set figures [standin 3m 1k]
    set ratio [expr {[dict get $figures nf] / [expected_nf $figures 1000]}]
    list [expr {abs($ratio - 1) < 0.03}] [expr {[dict get $figures nf] > 1.8}]
} -result {1 1}

test noise-3 {the stand-in's resistor lands in its group and the groups add up to NF} -body {
    set figures [standin 2.5m 2k]
    set sum 1.0
    dict for {name value} $figures {
        if {[string match nf_* $name]} {
            set sum [expr {$sum + $value}]
        }
    }
    list [expr {abs($sum / [dict get $figures nf] - 1) < 1e-5}] \
        [expr {[dict get $figures nf_wiring] > 0.95 * ([dict get $figures nf] - 1) }] \
        [expr {[dict get $figures nf_nmos] == 0}]
} -result {1 1 1}

test noise-4 {the short-circuit bench reads the stand-in's resistor as 1 + 1/(R g_ext) within 1%} -setup {
    set folder [scratch]
    file mkdir [file join $folder build lcosc]
    write_file [file join $folder build lcosc lcosc.spice] \
        "[read_file [file join $cases noise core_resistor.sp]]\n.param gn=2.5m rn=2k\n"
    file copy [file join $cases osc_post tank.sp] [file join $folder build lcosc tank.sp]
} -body {
    set figures [run_bench $folder noise_sc]
    set ratio [expr {[dict get $figures nf_sc] / [expected_nf $figures 2000]}]
    list [expr {abs($ratio - 1) < 0.01}] [format %.4g [expr {[dict get $figures four_kt] / (4*1.380649e-23*300.15)}]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

# ---------------------------------------------------------------- prediction
lappend auto_path [file join $root kiltank]
package require kiltank

# the schematic of osc1 at tt: noise bench with its groups, and the
# short-circuit bench
proc osc1_noise {} {
    global root post
    set folder [scratch]
    set status [catch {
        set sizing [size_core [file join $root specs osc1.tcl] $folder]
        set figures [run_bench $folder noise]
        set figures [dict merge $figures [printed [exec tclsh $post -dir [file join $folder run] 2>@1]]]
        set figures [dict merge $figures [run_bench $folder noise_sc]]
    } message]
    file delete -force $folder
    if {$status} {
        error $message
    }
    return [list $sizing $figures]
}
lassign [osc1_noise] osc1_sizing osc1_noise

proc predicted_near {key figure tolerance} {
    set predicted [dict get $::osc1_sizing $key]
    set measured [dict get $::osc1_noise $figure]
    expr {abs($predicted/$measured - 1) <= $tolerance}
}

test predict-noise-1 {the tool's NF of osc1 at tt lies within 10% of the schematic noise bench} -body {
    list [predicted_near predicted_nf_tt nf 0.10] [predicted_near predicted_nf_pins nf_sc 0.10]
} -result {1 1}

test predict-noise-2 {the tool's largest groups lie within 15% of the schematic noise bench} -body {
    lmap group {pmos nmos rb} {predicted_near predicted_nf_$group nf_$group 0.15}
} -result {1 1 1}

test predict-noise-3 {the tool's Leeson figure follows from its own power, NF and AH0} -body {
    set s $osc1_sizing
    set f0 [expr {1e9*[dict get $s predicted_f0_ghz]}]
    set q [expr {800.0/(2*acos(-1)*$f0*5e-9)}]
    set pn [kiltank::resonator::leeson [expr {1e-6*[dict get $s predicted_pres_uw_tt]}] \
        [expr {2*100e3/$f0}] $q [dict get $s predicted_nf_tt] [dict get $s predicted_ah0_tt] 300.15]
    expr {abs($pn - [dict get $s predicted_pn_dbchz_tt]) < 0.05}
} -result 1

# With C_C very large and the NMOS gate load very small, NGA follows GA and
# the pins' noise has a closed form: gamma g_m/2 for the pmos, degenerated
# for the nmos, R_EE/(R_EE + 2/g_mn)^2, and for R_B
# (R_B/2)(1 + (G X)^2)/(R_B^2 + X^2) with G = g_mp + g_mn/(1 + g_mn R_EE/2)
# and X the reactance of the node. R_G's current comes from IBIAS, not from
# the pin, so it gives (1/R_B + G)^2/(1/R_B^2 + 1/X^2)/(2 R_G).
test predict-noise-4 {the pins' noise factor of a plain half circuit has its closed form} -body {
    set point {gm_n 4e-3 gm_p 5e-3 cgg_n 1e-20 gamma_n 0.8 gamma_p 1.3}
    set sizing [dict create tank_rp 800 tank_lp 5e-9 tank_cp 5e-12]
    set ree 30.0
    set rb 100.0
    set rg 20000.0
    set prediction [dict create f_loop 1e9 filter {{100 6e-13}} g_ext 1e-3 ree $ree rb $rb rg $rg cc 1e-6 \
        core {4e-3 {{100 6e-13}} 20000 5e-4}]
    set result [kiltank::sizing::noise_factor $sizing $point $prediction]
    set x [expr {1.0/(2*acos(-1)*1e9*6e-13)}]
    set g [expr {5e-3 + 4e-3/(1 + 4e-3*$ree/2)}]
    set at_rb [expr {($rb/2)*(1 + ($g*$x)**2)/($rb**2 + $x**2)}]
    set sum [expr {1.3*5e-3/2 + 0.8*4e-3/2/(1 + 4e-3*$ree/2)**2 + $ree/($ree + 2/4e-3)**2 \
        + $at_rb + (1/$rb + $g)**2/(1/$rb**2 + 1/$x**2)/(2*$rg)}]
    format %.4f [expr {[dict get $result nf_pins]/(1 + $sum/1e-3)}]
} -result 1.0000

# A second section of vanishing R_F with its capacitance moved to the last
# node leaves every group of one section, and R_F's own share vanishes. The
# same sizing keeps the fixture's pin wiring equal in both.
test predict-noise-5 {a ladder with a vanishing R_F gives the noise of one section} -body {
    set point {gm_n 4e-3 gm_p 5e-3 cgg_n 1e-13 gamma_n 0.8 gamma_p 1.3}
    set sizing [dict create tank_rp 800 tank_lp 5e-9 tank_cp 5e-12 filter_sections 1]
    set one [dict create f_loop 1e9 filter {{100 6e-13}} g_ext 1e-3 ree 30.0 rb 100.0 rg 20000.0 cc 4e-13 \
        core {4e-3 {{100 6e-13}} 20000 5e-4}]
    set two [dict replace $one filter {{100 1e-18} {1e-6 6e-13}} core {4e-3 {{100 1e-18} {1e-6 6e-13}} 20000 5e-4}]
    set a [kiltank::sizing::noise_factor $sizing $point $one]
    set b [kiltank::sizing::noise_factor $sizing $point $two]
    set result {}
    foreach key {nf_pins nf nf_rb nf_rg nf_pmos nf_nmos} {
        lappend result [expr {abs([dict get $b $key]/[dict get $a $key] - 1) < 1e-5}]
    }
    lappend result [expr {[dict get $b nf_rf] < 1e-6}]
} -result {1 1 1 1 1 1 1}

# ---------------------------------------------------------------- groups
# groups of the hand-set extracted core, by card name
proc case_groups {} {
    global cases
    set folder [scratch]
    file copy [file join $cases access core.spice] [file join $folder cells.spice]
    write_file [file join $folder run.sp] "noise bench\n.include cells.spice\n.end\n"
    set status [catch {noise_post::instances $folder} result]
    file delete -force $folder
    if {$status} {
        error $result
    }
    return $result
}

test groups-1 {every device of the extracted case lands in its group} -body {
    set groups [case_groups]
    set found {}
    foreach name {x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x13 x14 x17 x18 x22 x23 x24 rw0 rfloat0} {
        lappend found [dict get $groups $name]
    }
    list $found [dict exists $groups cw0]
} -result {{rb rb ree rg rg decoupling caps caps caps decoupling pmos pmos nmos nmos tail tail dummy dummy wiring wiring} 0}

test groups-2 {R_B is found with its ends in either order} -body {
    list [noise_post::group_of "X1 TP__a GB__b VSS rppd l=1u w=2u"] \
        [noise_post::group_of "X1 gb__b tp VSS rppd l=1u w=2u"] \
        [noise_post::group_of "X1 ga TN VSS rppd l=1u w=2u"]
} -result {rb rb rb}

test groups-3 {a resistor from a pin to another net is no R_B} -body {
    list [noise_post::group_of "X1 TP nga VSS rppd l=1u w=2u"] \
        [noise_post::group_of "X1 TP tn VSS rppd l=1u w=2u"]
} -result {bias bias}

test groups-4 {a gate on GA makes a pmos a pair device and an nmos a bias device} -body {
    list [noise_post::group_of "X1 TP ga VDD VDD sg13_lv_pmos w=5u l=0.13u"] \
        [noise_post::group_of "X1 TP ga VSS VSS sg13_lv_nmos w=5u l=0.13u"]
} -result {pmos bias}

test groups-5 {a device with one end off the supplies is no dummy} -body {
    list [noise_post::group_of "X1 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u"] \
        [noise_post::group_of "X1 sa VSS VSS VSS sg13_lv_nmos w=5u l=0.13u"]
} -result {dummy bias}

test groups-5b {every unit of a C_C of several units lands in caps, from the schematic or the extraction} -body {
    list [noise_post::group_of "XCC1B GA  NGA cap_cmim w=16u l=16u"] \
        [noise_post::group_of "XCC2D NGB PB  cap_cmim w=16u l=16u"] \
        [noise_post::group_of "X25 nga__cc2 ga__cc2 cap_cmim l=16u w=16u"]
} -result {caps caps caps}

test groups-6 {a device of another model has no group} -body {
    noise_post::group_of "X1 TP TN VSS rhigh l=1u w=2u"
} -returnCodes error -result {no group for the card 'X1 TP TN VSS rhigh l=1u w=2u'}

test groups-7 {a deck without lcosc fails} -setup {
    set folder [scratch]
    write_file [file join $folder run.sp] "noise bench\n.include missing.spice\n.end\n"
    write_file [file join $folder missing.spice] "* nothing\n"
} -body {
    noise_post::instances $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {no .subckt lcosc in *}

# ---------------------------------------------------------------- contributions
# a noise plot of a core with one pmos and one R_B, and the fixture's Rp
proc plot {args} {
    set values [dict merge {
        onoise_spectrum                      3e-9
        onoise_r.xfix.rtank                  1e-9
        onoise_r.xfix.rtank_thermal          1e-9
        onoise_n.xdut.xm1.nsg13_lv_pmos      2e-9
        onoise_n.xdut.xm1.nsg13_lv_pmos_idid 1.9e-9
        onoise_n.xdut.xr1.nr1                2e-9
        {onoise_n.xdut.xr1.nr1_body 1/f noise} 1e-12
        frequency                            1e9
    } $args]
    set lines {}
    dict for {name value} $values {
        lappend lines "$name = $value"
    }
    return [join $lines \n]\n
}

set plot_instances {xm1 pmos xr1 rb}

proc shares_of {text} {
    set folder [scratch]
    write_file [file join $folder noise.dat] $text
    set status [catch {
        noise_post::shares [noise_post::read_noise [file join $folder noise.dat]] $::plot_instances
    } result]
    file delete -force $folder
    if {$status} {
        error $result
    }
    return $result
}

test shares-1 {each group is its power over Rp's, and the generators inside a source are left out} -body {
    set shares [shares_of [plot]]
    list [format %.3f [dict get $shares nf_pmos]] [format %.3f [dict get $shares nf_rb]] \
        [dict get $shares nf_nmos]
} -result {4.000 4.000 0.0}

test shares-2 {sources that do not add up to the total fail} -body {
    shares_of [plot onoise_spectrum 3.01e-9]
} -returnCodes error -match glob -result {the sources add up to *, and onoise_spectrum holds *}

test shares-3 {a plot without Rp fails} -body {
    set text [plot]
    regsub -all -line {^onoise_r\.xfix\.rtank.*$} $text {} text
    shares_of $text
} -returnCodes error -match glob -result {*holds no onoise_r.xfix.rtank}

test shares-4 {a garbled line fails} -body {
    shares_of "[plot]onoise_n.xdut.xm1 = nan_value\n"
} -returnCodes error -match glob -result {*line 9: cannot parse*}

test shares-5 {a source that is no card of lcosc fails} -body {
    shares_of [plot onoise_spectrum [expr {sqrt(9e-18 + 1e-20)}] onoise_r.xdut.rw9 1e-10]
} -returnCodes error -result {the noise source r.xdut.rw9 is no card of lcosc}

test shares-6 {a source outside the core and the fixture fails} -body {
    shares_of [plot onoise_spectrum [expr {sqrt(9e-18 + 1e-20)}] onoise_r9 1e-10]
} -returnCodes error -result {the noise source r9 lies outside the core and the fixture}

test shares-7 {a missing noise file fails the script} -setup {
    set folder [scratch]
} -body {
    exec tclsh $post -dir $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no file*noise.dat*}

test shares-8 {no run folder fails the script} -body {
    exec env -u SIGNOFF_DIR tclsh $post
} -returnCodes error -match glob -result {*no run folder*}

cleanupTests
