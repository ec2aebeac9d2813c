# ----------------------------------------------------------------------------
# spec.tcl  specification keys, their ranges and the kit's size limits
# ----------------------------------------------------------------------------
# Errors are one line and name the key, the value and the limit, so that
# bin/kiltank can print them as they are.

namespace eval kiltank::spec {
    variable kits  {ihp-sg13g2}
    variable cells {lcosc}

    # Specification keys: unit, lowest and highest accepted value. A bound in
    # parentheses is excluded. Every one of them is required.
    variable keys {
        name        {{}      {}       {}      "cell name, lcosc, the one cell that the template and the generator draw"}
        kit         {{}      {}       {}      "the kit, ihp-sg13g2"}
        f0          {Hz      0.5e9    2e9     "wanted oscillation frequency"}
        offset      {Hz      (0       (f0/10  "offset of the phase-noise figure"}
        pn_dbchz    {dBc/Hz  -200     (0      "phase noise at the offset"}
        ah0_target  {1       1.8      3.0     "AH0 at the centre of the corners"}
        nf          {1       1        20      "noise factor of the active part"}
        tank_lp     {H       0.2e-9   100e-9  "tank inductance"}
        tank_cp     {F       0.2e-12  100e-12 "tank capacitance"}
        tank_rp     {ohm     400      1500    "tank parallel resistance"}
        vdd         {V       1.08     1.32    "supply of the 1.2 V devices, 10% either way"}
        ibias       {A       10e-6    40e-6   "reference current into IBIAS"}
        idd_max     {A       0.2e-3   5e-3    "supply current budget in steady oscillation, reference included"}
    }

    # Keys that a specification may leave out, in the same form, with the
    # value that the tool takes then.
    variable optional {
        filter_sections {1       1        2       "RC sections of the gate filter, R_B and C_1 then R_F and C_F; chosen where none is given"}
        pole_ratio      {1       1.5      4       "gate-node pole, or the ladder's lower pole, over f0; chosen where none is given"}
        pair_gm_id      {1/V     8        20      "g_m/I_D of both pairs at tt; chosen where none is given"}
        cc_units        {1       1        4       "cap_cmim units of cc_w by cc_l that make each C_C; as few as hold it where none is given"}
    }
    variable defaults {
        filter_sections 1
        cc_units        1
    }

    # tank quality factor Rp/(2 pi f0 Lp), and the tank's resonance against f0
    variable q_low     5
    variable q_high    200
    variable tank_miss 0.1

    # Device sizes that a specification may give, in um: the kit's Magic
    # device generator and device parameters set the limits, and the device
    # tables of the sizing tool hold three lengths.
    variable devices {
        mp  sg13_lv_pmos
        mn  sg13_lv_nmos
        mt  sg13_lv_nmos
        mr  sg13_lv_nmos
        ree rppd
        rb  rppd
        rt  rppd
        rg  rppd
        rd  rppd
        c1  cap_cmim
        cc  cap_cmim
        cd  cap_cmim
        rf  rppd
        cf  cap_cmim
    }
    # devices of the second gate-filter section
    variable ladder_devices {rf cf}
    variable limits {
        mos_finger_min 0.15
        mos_finger_max 10
        mos_l_min      0.13
        mos_l_max      10
        mos_ng_max     100
        mos_lengths    {0.13 0.5 1}
        rppd_min       0.5
        rppd_max       1000
        rb_l_min       2.1
        rf_l_min       2.1
        rb_w_max       16
        cmim_min       2
        ladder_c1_min  4
        cmim_max       30
        grid           0.005
    }
}

proc kiltank::spec::limit {name} {
    variable limits
    return [dict get $limits $name]
}

# every key that a specification may hold
proc kiltank::spec::known {} {
    variable keys
    variable optional
    variable devices
    set known [concat [dict keys $keys] [dict keys $optional]]
    foreach prefix [dict keys $devices] {
        set suffixes {w l}
        if {[string match m* $prefix]} { lappend suffixes ng }
        foreach suffix $suffixes { lappend known ${prefix}_$suffix }
    }
    return $known
}

# Device keys, or those of a core of a number of gate-filter sections.
proc kiltank::spec::device_keys {{sections {}}} {
    variable keys
    variable optional
    variable ladder_devices
    set found {}
    foreach key [lrange [known] [expr {[dict size $keys] + [dict size $optional]}] end] {
        if {$sections ne {} && $sections < 2 && [lindex [split $key _] 0] in $ladder_devices} continue
        lappend found $key
    }
    return $found
}

# an optional key's value, or the tool's where the specification has none
proc kiltank::spec::optional_value {spec key} {
    variable defaults
    if {[dict exists $spec $key]} {
        return [dict get $spec $key]
    }
    return [dict get $defaults $key]
}

# ---------------------------------------------------------------- reading
# A file of key and value pairs, one a line, with # comments. Each line is
# split by a command that returns {key value} or fails with the reason.
# Nothing in the file is evaluated.
proc kiltank::spec::pairs {path kind split} {
    if {[file isdirectory $path]} {
        error "$path is a folder, not a $kind file"
    }
    if {![file isfile $path]} {
        error "$path: no such $kind file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {[catch {{*}$split $line} pair]} {
            error "$path: line $number $pair: $line"
        }
        lassign $pair key value
        if {[dict exists $found $key]} {
            error "$path: key $key is given twice"
        }
        dict set found $key $value
    }
    if {[dict size $found] == 0} {
        error "$path: no keys"
    }
    return $found
}

# a specification line: key and value as a Tcl list
proc kiltank::spec::split_line {line} {
    set line [string trim [regsub {#.*$} $line {}]]
    if {[catch {llength $line} count] || $count != 2} {
        error "is not a key and one value"
    }
    return $line
}

proc kiltank::spec::read {path} {
    return [pairs $path specification kiltank::spec::split_line]
}

# ---------------------------------------------------------------- numbers
# A plain decimal number that a double holds: NaN, inf, hexadecimal and
# overflow are refused by key.
proc kiltank::spec::number {key value} {
    if {![regexp {^-?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        error "key $key is not a number: $value"
    }
    set number [expr {double($value)}]
    if {abs($number) > 1e300} {
        error "key $key is out of range: $value"
    }
    return $number
}

# a bound of the key table, with f0 resolved and exclusion marked
proc kiltank::spec::bound {text spec} {
    set open [expr {[string index $text 0] eq "("}]
    set text [string trimleft $text (]
    if {$text eq "f0/10"} {
        set text [expr {[dict get $spec f0]/10.0}]
    }
    return [list $text $open]
}

# a row of the key table as the README gives it
proc kiltank::spec::row {key} {
    variable keys
    variable optional
    lassign [dict get [dict merge $keys $optional] $key] unit low high meaning
    set open_low  [expr {[string index $low 0] eq "("}]
    set open_high [expr {[string index $high 0] eq "("}]
    set low  [string trimleft $low (]
    set high [string trimleft $high (]
    if {$low eq {}} {
        set range "-"
    } elseif {!$open_low && !$open_high} {
        set range "$low to $high"
    } else {
        set range "[expr {$open_low ? "above" : "at least"}] $low and [expr {$open_high ? "below" : "at most"}] $high"
    }
    if {$unit eq {}} { set unit "-" }
    return "| $key | $unit | $range | $meaning |"
}

# ---------------------------------------------------------------- checking
# Keys, numbers and ranges of a specification, in the table's order.
proc kiltank::spec::check {spec} {
    variable keys
    variable kits
    variable q_low
    variable q_high
    variable tank_miss

    set known [known]
    foreach key [dict keys $spec] {
        if {$key ni $known} {
            error "key $key is not a specification key"
        }
    }
    dict for {key row} $keys {
        if {![dict exists $spec $key]} {
            error "key $key is missing"
        }
    }

    # words
    variable cells
    if {[dict get $spec name] ni $cells} {
        error "key name names a cell that the tool can't draw: [dict get $spec name] (known: [join $cells {, }])"
    }
    if {[dict get $spec kit] ni $kits} {
        error "key kit names an unknown kit: [dict get $spec kit] (known: [join $kits {, }])"
    }

    # numbers, then the ranges that depend on them
    dict for {key value} $spec {
        if {$key ni {name kit}} { number $key $value }
    }
    variable optional
    dict for {key row} [dict merge $keys $optional] {
        lassign $row unit low high
        if {$unit eq {} || ![dict exists $spec $key]} continue
        set value [dict get $spec $key]
        set unit_text [expr {$unit eq "1" ? "" : " $unit"}]
        if {$low ne {}} {
            lassign [bound $low $spec] limit open
            if {$value < $limit || ($open && $value == $limit)} {
                error "key $key is [format %g $value]$unit_text, [expr {$open ? "at or below" : "below"}] its limit of [format %g $limit]$unit_text"
            }
        }
        if {$high ne {}} {
            lassign [bound $high $spec] limit open
            if {$value > $limit || ($open && $value == $limit)} {
                error "key $key is [format %g $value]$unit_text, [expr {$open ? "at or above" : "above"}] its limit of [format %g $limit]$unit_text"
            }
        }
    }

    # tank against f0
    set lp [dict get $spec tank_lp]
    set cp [dict get $spec tank_cp]
    set f0 [dict get $spec f0]
    set f_tank [expr {1.0/(2*acos(-1)*sqrt($lp*$cp))}]
    if {abs($f_tank - $f0) > $tank_miss*$f0} {
        error [format "keys tank_lp and tank_cp resonate at %.4g GHz, more than %g%% from f0 %.4g GHz" \
            [expr {$f_tank*1e-9}] [expr {100*$tank_miss}] [expr {$f0*1e-9}]]
    }
    set q [expr {[dict get $spec tank_rp]/(2*acos(-1)*$f0*$lp)}]
    if {$q < $q_low || $q > $q_high} {
        error [format "keys tank_rp and tank_lp give a tank Q of %.3g, outside %g to %g" $q $q_low $q_high]
    }

    # The template and the layout draw one or two gate-filter sections, and
    # a size of the second needs it.
    set sections [optional_value $spec filter_sections]
    if {$sections != round($sections)} {
        error "key filter_sections must be a whole number of sections: [dict get $spec filter_sections]"
    }
    if {[optional_value $spec cc_units] != round([optional_value $spec cc_units])} {
        error "key cc_units must be a whole number of units: [dict get $spec cc_units]"
    }
    variable ladder_devices
    if {$sections < 2} {
        foreach key [device_keys] {
            if {[dict exists $spec $key] && [lindex [split $key _] 0] in $ladder_devices} {
                error "key $key sizes the second gate-filter section, which a core of key filter_sections $sections leaves out"
            }
        }
    }

    check_sizes $spec [device_keys]
    return $spec
}

# ---------------------------------------------------------------- device sizes
# The kit's limits on the sizes in a sizing, given or derived. Sizes not
# there yet are skipped, so that a specification and a finished sizing go
# through the same check.
proc kiltank::spec::check_sizes {sizing given} {
    variable devices
    set ladder [expr {[optional_value $sizing filter_sections] == 2}]
    dict for {prefix device} $devices {
        set sizes [dict create]
        set how [dict create]
        foreach suffix {w l ng} {
            set key ${prefix}_$suffix
            dict set how $suffix [expr {$key in $given ? "key" : "derived size"}]
            if {![dict exists $sizing $key]} continue
            set value [number $key [dict get $sizing $key]]
            if {$value <= 0} {
                error "[dict get $how $suffix] $key must be positive: [dict get $sizing $key]"
            }
            dict set sizes $suffix $value
        }
        switch -- $device {
            sg13_lv_nmos - sg13_lv_pmos { mos_sizes $prefix $device $sizes $how }
            rppd                        { passive_sizes $prefix $device $sizes $how [limit rppd_min] [limit rppd_max] }
            cap_cmim                    { passive_sizes $prefix $device $sizes $how [limit cmim_min] [limit cmim_max] $ladder }
        }
    }
}

proc kiltank::spec::on_grid {value} {
    set steps [expr {$value/[limit grid]}]
    return [expr {abs($steps - round($steps)) < 1e-6*max(1.0, $steps)}]
}

proc kiltank::spec::mos_sizes {prefix device sizes how} {
    if {[dict exists $sizes ng]} {
        set ng [dict get $sizes ng]
        if {$ng != round($ng)} {
            error "[dict get $how ng] ${prefix}_ng must be a whole number of fingers: [format %g $ng]"
        }
        if {$ng > [limit mos_ng_max]} {
            error "[dict get $how ng] ${prefix}_ng is [format %g $ng], above the kit's [limit mos_ng_max] fingers of $device"
        }
    }
    if {[dict exists $sizes l]} {
        set l [dict get $sizes l]
        if {$l < [limit mos_l_min] || $l > [limit mos_l_max]} {
            error "[dict get $how l] ${prefix}_l is [format %g $l] um, outside the kit's [limit mos_l_min] to [limit mos_l_max] um of $device"
        }
        set listed 0
        foreach length [limit mos_lengths] {
            if {abs($l - $length) < 1e-9} { set listed 1 }
        }
        if {!$listed} {
            error "[dict get $how l] ${prefix}_l is [format %g $l] um, not a length of the device tables ([join [limit mos_lengths] {, }] um)"
        }
    }
    if {[dict exists $sizes w] && ![dict exists $sizes ng]} {
        set w [dict get $sizes w]
        set widest [expr {[limit mos_ng_max]*[limit mos_finger_max]}]
        if {$w < [limit mos_finger_min] - 1e-9} {
            error [format "%s %s_w is %g um, below the kit's %g um finger of %s" \
                [dict get $how w] $prefix $w [limit mos_finger_min] $device]
        }
        if {$w > $widest + 1e-9} {
            error [format "%s %s_w is %g um, above the kit's %g fingers of %g um of %s" \
                [dict get $how w] $prefix $w [limit mos_ng_max] [limit mos_finger_max] $device]
        }
    }
    if {[dict exists $sizes w] && [dict exists $sizes ng]} {
        set finger [expr {[dict get $sizes w]/[dict get $sizes ng]}]
        set key [expr {[dict get $how ng] eq "key" ? "${prefix}_ng" : "${prefix}_w"}]
        set what [expr {[dict get $how w] eq "key" || [dict get $how ng] eq "key" ? "key" : "derived size"}]
        if {$finger < [limit mos_finger_min] - 1e-9} {
            error [format "%s %s gives fingers of %g um, below the kit's %g um of %s" \
                $what $key $finger [limit mos_finger_min] $device]
        }
        if {$finger > [limit mos_finger_max] + 1e-9} {
            error [format "%s %s gives fingers of %g um, above the kit's %g um of %s" \
                $what $key $finger [limit mos_finger_max] $device]
        }
        if {![on_grid $finger]} {
            error [format "%s %s gives fingers of %g um, off the kit's %g um grid" \
                $what $key $finger [limit grid]]
        }
    }
}

proc kiltank::spec::passive_sizes {prefix device sizes how low high {ladder 0}} {
    foreach suffix {w l} {
        if {![dict exists $sizes $suffix]} continue
        set value [dict get $sizes $suffix]
        set key ${prefix}_$suffix
        set what [dict get $how $suffix]
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            error [format "%s %s is %g um, outside the kit's %g to %g um of %s" \
                $what $key $value $low $high $device]
        }
        if {![on_grid $value]} {
            error [format "%s %s is %g um, off the kit's %g um grid" $what $key $value [limit grid]]
        }
    }

    # R_B and R_F carry a TopMetal1 pad on each end
    if {$prefix in {rb rf} && [dict exists $sizes l] && [dict get $sizes l] < [limit ${prefix}_l_min] - 1e-9} {
        error [format "%s %s_l is %g um, below the %g um that the TopMetal1 pads on both ends of %s need" \
            [dict get $how l] $prefix [dict get $sizes l] [limit ${prefix}_l_min] [expr {$prefix eq "rf" ? "R_F" : "R_B"}]]
    }

    # the filter row holds bars of up to 16 um width beside C_C
    if {$prefix in {rb rf} && [dict exists $sizes w] && [dict get $sizes w] > [limit rb_w_max] + 1e-9} {
        error [format "%s %s_w is %g um, above the %g um that the filter row of the layout holds" \
            [dict get $how w] $prefix [dict get $sizes w] [limit rb_w_max]]
    }

    # the row of a ladder's C_1 draws no smaller capacitor
    if {$prefix eq "c1" && $ladder} {
        foreach suffix {w l} {
            if {[dict exists $sizes $suffix] && [dict get $sizes $suffix] < [limit ladder_c1_min] - 1e-9} {
                error [format "%s c1_%s is %g um, below the %g um of C_1 that the layout draws in a ladder" \
                    [dict get $how $suffix] $suffix [dict get $sizes $suffix] [limit ladder_c1_min]]
            }
        }
    }

    # the middle of the filter row draws C_F square
    if {$prefix eq "cf" && [dict exists $sizes w] && [dict exists $sizes l]
            && abs([dict get $sizes w] - [dict get $sizes l]) > 1e-9} {
        error [format "cf_w of %g um and cf_l of %g um differ, and the filter row draws C_F square" \
            [dict get $sizes w] [dict get $sizes l]]
    }
}
