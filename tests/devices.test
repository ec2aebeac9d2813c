# ----------------------------------------------------------------------------
# devices.test  MOSFET table lookup and its generator
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root kiltank]
package require kiltank
namespace import -force kiltank::devices::*

proc near {value expected {tolerance 1e-12}} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

# scratch folders of this file, removed at its end
set scratch_folders {}
proc fresh {} {
    set folder [scratch]
    lappend ::scratch_folders $folder
    return $folder
}

proc near_all {point expected} {
    set result {}
    foreach {key value} $expected {
        lappend result [near [dict get $point $key] $value]
    }
    return $result
}

# a hand-written table, so the figures below do not move with the kit
set tables_folder $kiltank::devices::folder
set kiltank::devices::folder [file join $cases devices]
set kiltank::devices::tables [dict create]

# ---------------------------------------------------------------- interpolation
test at-1 {a table point comes back exactly} -body {
    at nmos tt 27 0.13 0.4 0 vgs 0.5
} -result {vgs 0.5 id_w 1e-6 gm_id 28.0 gds_id 0.5 cgg_w 4e-16 ft_hz 12000000000.0 gamma 0.8}

test at-2 {halfway in VGS every column is the mean} -body {
    near_all [at nmos tt 27 0.13 0.4 0 vgs 0.375] \
        {vgs 0.375 id_w 5.005e-7 gm_id 24 gds_id 0.75 cgg_w 3e-16 ft_hz 1.4e10 gamma 0.75}
} -result {1 1 1 1 1 1 1}

test at-3 {a quarter of the way in id_w} -body {
    near_all [at nmos tt 27 0.13 0.4 0 id_w 1.75e-6] \
        {vgs 0.5625 id_w 1.75e-6 gm_id 24 gds_id 0.4375 cgg_w 5e-16 ft_hz 1.125e10 gamma 0.85}
} -result {1 1 1 1 1 1 1}

test at-4 {the top and bottom of the sweep are inside the range} -body {
    list [dict get [at nmos tt 27 0.13 0.4 0 vgs 1.0] id_w] \
        [dict get [at nmos tt 27 0.13 0.4 0 id_w 1e-12] vgs]
} -result {8e-6 0.0}

test at-5 {grid values are matched as numbers} -body {
    dict get [at nmos tt 27.0 1.0 0.40 0.0 vgs 0.25] gm_id
} -result 20.0

# ---------------------------------------------------------------- gm_id branch
# gm_id = 24 is met twice, at 0.375 V below the peak and at 0.5625 V above it.
test branch-1 {gm_id is looked up above the peak} -body {
    near_all [at nmos tt 27 0.13 0.4 0 gm_id 24] {vgs 0.5625 id_w 1.75e-6 gm_id 24}
} -result {1 1 1}

test branch-2 {a stray value above the peak at VGS = 0 is left out} -body {
    at nmos tt 27 0.13 0.4 0 gm_id 30
} -returnCodes error -result {gm_id 30 is outside the table range 4 to 28}

test branch-3 {a stray value below the peak at VGS = 0 is left out} -body {
    list [dict get [at nmos tt 27 1.0 0.4 0 gm_id 28] vgs] \
        [near [dict get [at nmos tt 27 1.0 0.4 0 gm_id 27] vgs] 0.515625]
} -result {0.5 1}

test branch-4 {the peak itself is the top of the range} -body {
    at nmos tt 27 1.0 0.4 0 gm_id 28.001
} -returnCodes error -result {gm_id 28.001 is outside the table range 4 to 28}

test branch-5 {just below the smallest gm_id} -body {
    at nmos tt 27 0.13 0.4 0 gm_id 3.999
} -returnCodes error -result {gm_id 3.999 is outside the table range 4 to 28}

# ---------------------------------------------------------------- range
test range-1 {just above the top of the VGS sweep} -body {
    at nmos tt 27 0.13 0.4 0 vgs 1.001
} -returnCodes error -result {vgs 1.001 is outside the table range 0 to 1}

test range-2 {just below the bottom of the VGS sweep} -body {
    at nmos tt 27 0.13 0.4 0 vgs -0.001
} -returnCodes error -result {vgs -0.001 is outside the table range 0 to 1}

test range-3 {just above the largest current} -body {
    at nmos tt 27 0.13 0.4 0 id_w 8.001e-6
} -returnCodes error -result {id_w 8.001e-6 is outside the table range 1e-12 to 8e-6}

test range-4 {just below the smallest current} -body {
    at nmos tt 27 0.13 0.4 0 id_w 0.999e-12
} -returnCodes error -result {id_w 0.999e-12 is outside the table range 1e-12 to 8e-6}

test range-5 {a length just off the grid} -body {
    at nmos tt 27 0.131 0.4 0 vgs 0.5
} -returnCodes error -result {L 0.131 is not in the table (0.13 1.0)}

test range-6 {a drain bias off the grid} -body {
    at nmos tt 27 0.13 0.6 0 vgs 0.5
} -returnCodes error -result {VDS 0.6 is not in the table (0.4)}

test range-7 {a bulk bias off the grid} -body {
    at nmos tt 27 0.13 0.4 0.3 vgs 0.5
} -returnCodes error -result {VSB 0.3 is not in the table (0.0)}

# ---------------------------------------------------------------- sizing
test width-1 {width for a current at a gm_id} -body {
    near [width nmos tt 27 0.13 0.4 0 24 3.5e-6] 2.0
} -result 1

test small-1 {small-signal figures of a 2 um device at 3.5 uA} -body {
    near_all [small_signal nmos tt 27 0.13 0.4 0 2 3.5e-6] \
        {gm 8.4e-5 gds 1.53125e-6 cgg 1e-15 vgs 0.5625 gm_id 24}
} -result {1 1 1 1 1}

test small-2 {a round trip through width and small_signal} -body {
    set width [width nmos tt 27 1.0 0.4 0 20 100e-6]
    near [dict get [small_signal nmos tt 27 1.0 0.4 0 $width 100e-6] gm_id] 20 1e-9
} -result 1

# ---------------------------------------------------------------- bad input
test bad-1 {unknown process} -body {
    at nmos typ 27 0.13 0.4 0 vgs 0.5
} -returnCodes error -result {unknown process: typ (tt, ss or ff)}

test bad-2 {unknown type} -body {
    at nfet tt 27 0.13 0.4 0 vgs 0.5
} -returnCodes error -result {unknown type: nfet (nmos or pmos)}

test bad-3 {unknown temperature} -body {
    at nmos tt 85 0.13 0.4 0 vgs 0.5
} -returnCodes error -result {unknown temperature: 85 (-40, 27 or 125)}

test bad-4 {unknown key} -body {
    at nmos tt 27 0.13 0.4 0 gm 1e-3
} -returnCodes error -result {unknown key: gm (vgs, id_w or gm_id)}

test bad-5 {a length that is not a number} -body {
    at nmos tt 27 short 0.4 0 vgs 0.5
} -returnCodes error -result {L is not a number: short}

test bad-6 {a value that is not a number} -body {
    at nmos tt 27 0.13 0.4 0 vgs high
} -returnCodes error -result {vgs is not a number: high}

test bad-7 {a current that is not a number} -body {
    small_signal nmos tt 27 0.13 0.4 0 2 lots
} -returnCodes error -result {current is not a number: lots}

test bad-8 {a width of zero} -body {
    small_signal nmos tt 27 0.13 0.4 0 0 3.5e-6
} -returnCodes error -result {width must be positive: 0}

test bad-9 {a missing table file} -body {
    at pmos tt 27 0.13 0.4 0 vgs 0.5
} -returnCodes error -match glob -result {no table file */sg13_lv_pmos_tt_27.csv}

# Each edit is written to its own scratch copy of the hand-written table.
proc edited {from to} {
    set folder [fresh]
    set text [read_file [file join $::cases devices sg13_lv_nmos_tt_27.csv]]
    write_file [file join $folder sg13_lv_nmos_tt_27.csv] [string map [list $from $to] $text]
    set kiltank::devices::folder $folder
    return $folder
}

test bad-10 {a garbled row} -body {
    edited 0.13,0.4,0,0.5,1e-6,28, 0.13,0.4,0,0.5,1e-6,2x8,
    at nmos tt 27 0.13 0.4 0 vgs 0.5
} -cleanup {
    set kiltank::devices::folder [file join $cases devices]
} -returnCodes error -match glob -result {garbled row at line 5 of */sg13_lv_nmos_tt_27.csv: 0.13,0.4,0,0.5,1e-6,2x8,*}

test bad-11 {a row with a column missing} -body {
    edited 0.13,0.4,0,1,8e-6,4,0.125, 0.13,0.4,0,1,8e-6,4,
    at nmos tt 27 0.13 0.4 0 vgs 0.5
} -cleanup {
    set kiltank::devices::folder [file join $cases devices]
} -returnCodes error -match glob -result {garbled row at line 7 of *}

test bad-12 {a sweep that runs backwards} -body {
    edited 0.13,0.4,0,0.75, 0.13,0.4,0,0.45,
    at nmos tt 27 0.13 0.4 0 vgs 0.5
} -cleanup {
    set kiltank::devices::folder [file join $cases devices]
} -returnCodes error -match glob -result {vgs does not rise at line 6 of *}

test bad-13 {a changed header} -body {
    edited gds_id gds
    at nmos tt 27 0.13 0.4 0 vgs 0.5
} -cleanup {
    set kiltank::devices::folder [file join $cases devices]
} -returnCodes error -match glob -result {* has header l_um,vds,vsb,vgs,id_w,gm_id,gds,cgg_w,ft_hz,gamma, not *}

test cache-1 {a table is read once} -body {
    set folder [edited tests tests]
    at nmos tt 27 0.13 0.4 0 vgs 0.5
    file delete [file join $folder sg13_lv_nmos_tt_27.csv]
    dict get [at nmos tt 27 0.13 0.4 0 vgs 0.5] gm_id
} -cleanup {
    set kiltank::devices::folder [file join $cases devices]
} -result 28.0

# ---------------------------------------------------------------- kit tables
set kiltank::devices::folder $tables_folder
set kiltank::devices::tables [dict create]

test kit-1 {every table holds the whole grid at 31 points} -body {
    set result {}
    foreach type {nmos pmos} {
        foreach process {tt ss ff} {
            foreach temp {-40 27 125} {
                set table [kiltank::devices::load $type $process $temp]
                set counts [lsort -unique [lmap sweep [dict values [dict get $table sweeps]] {llength $sweep}]]
                lappend result [list [dict get $table lengths] [dict get $table drains] \
                    [dict get $table bulks] [dict size [dict get $table sweeps]] $counts]
            }
        }
    }
    lsort -unique $result
} -result {{{0.13 0.5 1.0} {0.2 0.4 0.6} {0.0 0.3} 18 31}}

# One side of the core's NMOS pair is two 20 um units at 185 uA each in the
# schematic operating point, which shows 4.90 mS.
test kit-2 {g_m of the core's NMOS pair at tt, 27 C} -body {
    set gm [dict get [small_signal nmos tt 27 0.13 0.4 0.3 40 369e-6] gm]
    puts [format "    nmos pair: %.3f mS (schematic: 4.90 mS)" [expr {$gm*1e3}]]
    near $gm 4.90e-3 0.15
} -result 1

test kit-3 {pmos figures are magnitudes} -body {
    set point [small_signal pmos tt 27 0.13 0.4 0 40 369e-6]
    lmap key {gm gds cgg vgs gm_id} {expr {[dict get $point $key] > 0}}
} -result {1 1 1 1 1}

# ---------------------------------------------------------------- generator
set generator [file join $root tools tables.tcl]
source $generator

proc sweep_file {lines} {
    set path [file join [fresh] sweep.txt]
    write_file $path [join $lines \n]
    return $path
}

proc sweep_lines {count} {
    set lines {}
    for {set point 0} {$point < $count} {incr point} {
        set vgs [expr {$point*0.04}]
        lappend lines "$vgs [string repeat { 1e-6 1e-5 1e-7 1e-15 1e-15 2e-15 4e-23} 3]"
    }
    return $lines
}

test parse-1 {a whole sweep is read, with the overlaps added to cgg} -body {
    set rows [tables::parse_sweep [sweep_file [sweep_lines 31]]]
    list [llength $rows] [llength [lindex $rows 0]] [lindex $rows 2 30]
} -result {3 31 {1.2 1e-6 1e-5 1e-7 4e-15 4e-23}}

test parse-2 {a sweep one point short fails} -body {
    tables::parse_sweep [sweep_file [sweep_lines 30]]
} -returnCodes error -match glob -result {* has 30 points, not 31}

test parse-3 {a sweep one point long fails} -body {
    tables::parse_sweep [sweep_file [sweep_lines 32]]
} -returnCodes error -match glob -result {* has 32 points, not 31}

test parse-4 {a line that is not a number fails} -body {
    tables::parse_sweep [sweep_file [lreplace [sweep_lines 31] 3 3 "0.12 [string repeat { nan? 1e-5 1e-7 1e-15 1e-15 2e-15 4e-23} 3]"]]
} -returnCodes error -match glob -result {line 4 of * is not numeric: nan?}

test parse-5 {a line with a column missing fails} -body {
    tables::parse_sweep [sweep_file [lreplace [sweep_lines 31] 3 3 "0.12 [string repeat { 1e-6 1e-5 1e-7 1e-15 1e-15 2e-15 4e-23} 2]"]]
} -returnCodes error -match glob -result {line 4 of * has 15 columns, not 22}

test parse-6 {a missing sweep file fails} -body {
    tables::parse_sweep [file join [fresh] sweep_1.txt]
} -returnCodes error -match glob -result {ngspice wrote no *sweep_1.txt}

test figure-1 {five significant digits and a short exponent} -body {
    lmap value {1.417444e-11 676161.2 27.07001 0.2 1.23456e10} {tables::figure $value}
} -result {1.4174e-11 6.7616e5 27.07 0.2 1.2346e10}

# A kit of empty files and an ngspice stand-in, so the runs fail at once.
proc generate {ngspice {kit 1}} {
    global generator
    set fake [fresh]
    if {$kit} {
        file mkdir [file join $fake ihp-sg13g2 libs.tech ngspice models]
        write_file [file join $fake ihp-sg13g2 libs.tech ngspice .spiceinit] {}
        write_file [file join $fake ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] {}
    }
    file mkdir [file join $fake bin]
    write_file [file join $fake bin ngspice] "#!/bin/sh\n$ngspice\n"
    file attributes [file join $fake bin ngspice] -permissions 0755

    set saved [list $::env(PDK_ROOT) $::env(PATH)]
    set ::env(PDK_ROOT) $fake
    set ::env(PATH) [file join $fake bin]:$::env(PATH)
    set code [catch {exec [info nameofexecutable] $generator [file join $fake data] [file join $fake runs] 2>@1} output]
    lassign $saved ::env(PDK_ROOT) ::env(PATH)
    return [list $code [lindex [split $output \n] 0] [glob -nocomplain -directory [file join $fake data] *]]
}

test generator-1 {a failing ngspice stops the generator} -body {
    generate {echo broken; exit 1}
} -match glob -result {1 {tables: ngspice failed in */runs/sg13_lv_nmos_tt_*, see *run.log: *} {}}

test generator-2 {an ngspice that writes nothing stops the generator} -body {
    generate {exit 0}
} -match glob -result {1 {tables: ngspice wrote no */sweep_1.txt} {}}

test generator-3 {an error printed by ngspice stops the generator} -body {
    generate {echo "Error: no such model"; exit 0}
} -match glob -result {1 {tables: ngspice reported an error in *: Error: no such model} {}}

test generator-4 {a missing kit stops the generator} -body {
    generate {exit 0} 0
} -match glob -result {1 {tables: no file */.spiceinit} {}}

test generator-5 {no PDK_ROOT stops the generator} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    list [catch {exec [info nameofexecutable] $generator [fresh] [fresh] 2>@1} output] \
        [lindex [split $output \n] 0]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1 {tables: PDK_ROOT is not set}}

test generator-6 {a deck at ss, -40 C for the pmos} -body {
    set deck [split [tables::deck /kit sg13_lv_pmos ss -40] \n]
    list [lindex $deck 1] [lindex $deck 2] [lindex $deck 7] \
        [lsearch -all -inline -glob $deck {alter *}] [lsearch -inline -glob $deck {dc *}]
} -result {{.lib /kit/models/cornerMOSlv.lib mos_ss} {.temp -40} {xm1  d  g  0  b  sg13_lv_pmos  w=5.0u  l=0.13u  ng=1} {{alter vd dc = -0.2} {alter vb dc = 0} {alter vd dc = -0.2} {alter vb dc = 0.3} {alter vd dc = -0.4} {alter vb dc = 0} {alter vd dc = -0.4} {alter vb dc = 0.3} {alter vd dc = -0.6} {alter vb dc = 0} {alter vd dc = -0.6} {alter vb dc = 0.3}} {dc vg 0 -1.2 -0.04}}

set kiltank::devices::folder $tables_folder
set kiltank::devices::tables [dict create]
file delete -force {*}$scratch_folders
cleanupTests
