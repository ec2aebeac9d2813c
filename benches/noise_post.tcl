#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# noise_post.tcl  noise factor of the noise bench by device group
# ----------------------------------------------------------------------------
# usage: tclsh benches/noise_post.tcl ?-dir RUN_FOLDER?
#
# signoff starts the script in the project's root with SIGNOFF_DIR set to the
# run folder, which holds the deck, the netlist of lcosc that it includes,
# and the deck's noise.dat. Each group's figure is its contribution at the
# tank nodes over that of Rp, so that the groups and 1 add up to NF.

namespace eval noise_post {
    variable tolerance 1e-6
    variable groups {
        nmos pmos tail rb rf ree rg bias caps decoupling dummy wiring bondwire fixture
    }
    variable supplies {vdd vss}
}

proc noise_post::fail {message} {
    puts stderr "noise_post: $message"
    exit 1
}

proc noise_post::slurp {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- netlist
# Lines of text with continuation lines joined and comments left out.
proc noise_post::cards {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $result] > 0} {
            lset result end "[lindex $result end] $rest"
            continue
        }
        if {[regexp {^\s*(\*|$)} $line]} continue
        lappend result [string trim $line]
    }
    return $result
}

# The cards of .subckt lcosc, from the deck or from a file that it includes
# by a relative path.
proc noise_post::core_cards {dir} {
    set deck [file join $dir run.sp]
    set sources [list $deck]
    foreach card [cards [slurp $deck]] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?$} $card -> path]
                && [file pathtype $path] eq "relative"} {
            lappend sources [file join $dir $path]
        }
    }
    foreach source $sources {
        set inside 0
        set result {}
        foreach card [cards [slurp $source]] {
            if {[regexp -nocase {^\.subckt\s+lcosc\s} $card]} {
                set inside 1
                continue
            }
            if {$inside && [regexp -nocase {^\.ends} $card]} {
                return $result
            }
            if {$inside} {
                lappend result $card
            }
        }
    }
    error "no .subckt lcosc in $deck or in the files that it includes"
}

# The net as drawn: the extractor's pieces of a labelled net (ga__label3xt2)
# go back to their label.
proc noise_post::net {name} {
    regsub {__.*$} [string tolower $name] {} base
    return $base
}

proc noise_post::supply {name} {
    variable supplies
    expr {[net $name] in $supplies}
}

proc noise_post::pair {a b first second} {
    set a [net $a]
    set b [net $b]
    expr {($a in $first && $b in $second) || ($a in $second && $b in $first)}
}

# The group of one card of lcosc, from its device and the nets that it
# joins, {} for a noiseless element, or an error for a card that no rule
# places.
proc noise_post::group_of {card} {
    set fields [regexp -all -inline {\S+} $card]
    set name [string tolower [lindex $fields 0]]
    if {[string index $name 0] eq "r"} {
        return wiring
    }
    if {[string index $name 0] in {b c e f g h i l v}} {
        return {}
    }
    if {[string index $name 0] ne "x"} {
        error "no group for the card '$card'"
    }
    set model [lsearch -inline -regexp [lrange $fields 1 end] {^(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)$}]
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            lassign [lrange $fields 1 4] drain gate source
            if {[supply $drain] && [supply $source]} {
                return dummy
            }
            switch -- [net $gate] {
                ga - gb - pa - pb { if {$model eq "sg13_lv_pmos"} { return pmos } }
                nga - ngb { if {$model eq "sg13_lv_nmos"} { return nmos } }
                vm        { if {$model eq "sg13_lv_nmos"} { return tail } }
            }
            return bias
        }
        rppd {
            lassign [lrange $fields 1 2] a b
            if {[pair $a $b {tp tn} {ga gb}]} { return rb }
            if {[pair $a $b {ga gb} {pa pb}]} { return rf }
            if {[pair $a $b {sa} {sb}]} { return ree }
            if {[pair $a $b {ibias} {nga ngb}]} { return rg }
            if {[pair $a $b {dm} {vss}]} { return decoupling }
            return bias
        }
        cap_cmim {
            lassign [lrange $fields 1 2] a b
            if {[pair $a $b {dm} {vdd}]} { return decoupling }
            return caps
        }
    }
    error "no group for the card '$card'"
}

# Instance name, in ngspice's lower case, to group, for every card of lcosc
# that can hold a noise source.
proc noise_post::instances {dir} {
    set result [dict create]
    foreach card [core_cards $dir] {
        if {[string index $card 0] eq "."} continue
        set group [group_of $card]
        if {$group ne {}} {
            dict set result [string tolower [lindex $card 0]] $group
        }
    }
    return $result
}

# ---------------------------------------------------------------- contributions
# The deck's "name = value" lines of the noise plot, as a dict. Some of the
# kit's models name a generator with spaces (nr1_body 1/f noise).
proc noise_post::read_noise {path} {
    set result [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq {}} continue
        if {![regexp {^\s*(\S.*?)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "$path line $number: cannot parse '$line'"
        }
        dict set result $name $value
    }
    foreach name {onoise_spectrum onoise_r.xfix.rtank} {
        if {![dict exists $result $name]} {
            error "$path holds no $name"
        }
    }
    return $result
}

# Each source's own contribution. ngspice adds a vector for every generator
# inside a source (onoise_r.xfix.rtank_thermal beside onoise_r.xfix.rtank),
# which is left out, because the source's vector holds them all.
proc noise_post::sources {noise} {
    set names [lsearch -all -inline -glob [dict keys $noise] onoise_*]
    set names [lsearch -all -inline -not -exact $names onoise_spectrum]
    set result [dict create]
    foreach name $names {
        set part 0
        foreach other $names {
            if {$other ne $name && [string first "${other}_" $name] == 0} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set result [string range $name 7 end] [dict get $noise $name]
        }
    }
    return $result
}

# The group of a source, from its path: xdut.INSTANCE... or xfix.INSTANCE...
proc noise_post::source_group {source instances} {
    if {![regexp {^[a-z]\.(xdut|xfix)\.([^.]+)} $source -> cell instance]} {
        error "the noise source $source lies outside the core and the fixture"
    }
    if {$cell eq "xfix"} {
        switch -glob -- $instance {
            rtank              { return tank }
            rbondp - rbondn    { return bondwire }
            rbondvdd - rbondvss - xpad* - xesd* { return fixture }
        }
        error "the fixture's noise source $source has no group"
    }
    if {![dict exists $instances $instance]} {
        error "the noise source $source is no card of lcosc"
    }
    return [dict get $instances $instance]
}

# Power density of each group and of the tank, and the total.
proc noise_post::shares {noise instances} {
    variable groups
    variable tolerance
    set powers [dict create tank 0.0]
    foreach group $groups {
        dict set powers $group 0.0
    }
    set sum 0.0
    dict for {source density} [sources $noise] {
        set group [source_group $source $instances]
        set power [expr {$density * $density}]
        dict set powers $group [expr {[dict get $powers $group] + $power}]
        set sum [expr {$sum + $power}]
    }
    set total [expr {[dict get $noise onoise_spectrum] ** 2}]
    if {$total <= 0 || abs($sum / $total - 1) > $tolerance} {
        error [format "the sources add up to %.6g V^2/Hz, and onoise_spectrum holds %.6g" $sum $total]
    }
    set tank [dict get $powers tank]
    if {$tank <= 0} {
        error "Rp contributes nothing at the tank nodes"
    }
    set result [dict create]
    foreach group $groups {
        dict set result nf_$group [expr {[dict get $powers $group] / $tank}]
    }
    return $result
}

# ---------------------------------------------------------------- main
proc noise_post::main {arguments} {
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    if {[llength $arguments] % 2 != 0} {
        fail "usage: noise_post.tcl ?-dir RUN_FOLDER?"
    }
    foreach {option value} $arguments {
        switch -- $option {
            -dir    { set dir $value }
            default { fail "usage: noise_post.tcl ?-dir RUN_FOLDER?" }
        }
    }
    if {$dir eq ""} {
        fail "no run folder: SIGNOFF_DIR is not set and -dir is not given"
    }
    if {[catch {
        set noise [read_noise [file join $dir noise.dat]]
        set figures [shares $noise [instances $dir]]
    } message]} {
        fail $message
    }
    dict for {name value} $figures {
        puts [format "%-13s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    noise_post::main $argv
}
