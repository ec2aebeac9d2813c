# ----------------------------------------------------------------------------
# layout.test  Magic generator and EXTBlock marking
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set extblock [file join $root tools add_extblock.py]
set wide_spacing [file join $root tools wide_spacing.py]

# runs a klayout.db script and returns what it prints
proc klayout_db {script} {
    global python
    exec $python -c "import klayout.db as db\n$script"
}

# a GDS with one rppd-like body: poly, PolyRes, pSD and SalBlock, 2 um x 10 um
proc resistor_gds {path {salblock 1}} {
    set blocking [expr {$salblock ? "top.shapes(layout.layer(28, 0)).insert(body)" : "pass"}]
    klayout_db "
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell('r')
body = db.Box(0, 0, 2000, 10000)
for pair in ((5, 0), (128, 0), (14, 0)):
    top.shapes(layout.layer(*pair)).insert(body)
$blocking
layout.write('$path')"
}

# EXTBlock shapes of a GDS as count and bounding box
proc extblocks {path} {
    klayout_db "
layout = db.Layout()
layout.read('$path')
top = layout.top_cells()\[0\]
index = layout.find_layer(111, 0)
region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
box = region.bbox()
print(region.count(), box.left, box.bottom, box.right, box.top)"
}

# ---------------------------------------------------------------- EXTBlock
test extblock-1 {an rppd body gets EXTBlock 0.18 um around it} -body {
    set folder [scratch]
    set gds [file join $folder r.gds]
    resistor_gds $gds
    exec $python $extblock $gds
    set result [extblocks $gds]
    file delete -force $folder
    set result
} -result {1 -180 -180 2180 10180}

test extblock-2 {a second run adds nothing} -body {
    set folder [scratch]
    set gds [file join $folder r.gds]
    resistor_gds $gds
    exec $python $extblock $gds
    set output [exec $python $extblock $gds]
    file delete -force $folder
    set output
} -match glob -result {add_extblock: 0 EXTBlock shapes added*}

test extblock-3 {silicided poly is no rppd body} -body {
    set folder [scratch]
    set gds [file join $folder r.gds]
    resistor_gds $gds 0
    exec $python $extblock $gds
    set result [extblocks $gds]
    file delete -force $folder
    lindex $result 0
} -result 0

test extblock-4 {a missing GDS fails} -body {
    set folder [scratch]
    file delete -force $folder
    exec $python $extblock [file join $folder none.gds]
} -returnCodes error -match glob -result {*}

# ---------------------------------------------------------------- generator
# Every drawn layout is held to the wide-line spacing rules, which the kit's
# deck as the sign-off runs it does not find. A space below them fails the
# test with the checker's lines.
proc kiltank_layout {folder} {
    global root python wide_spacing
    lappend ::auto_path [file join $root kiltank]
    package require kiltank
    kiltank::layout::generate $folder $root
    exec $python $wide_spacing [file join $folder lcosc.gds]
}

test generator-1 {osc1 gives a GDS with every net labelled, eight EXTBlocks, R_S's among them, and no space below the wide-line rules} -body {
    set build [scratch]
    exec tclsh [file join $root bin kiltank] size [file join $root specs osc1.tcl] --build $build
    set gds [file join $build lcosc lcosc.gds]
    set labels [klayout_db "
layout = db.Layout()
layout.read('$gds')
top = layout.top_cells()\[0\]
names = set()
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text():
            names.add(shape.text.string)
print(top.name, ' '.join(sorted(names)))"]
    set blocks [lindex [extblocks $gds] 0]
    set spacing [exec $python $wide_spacing $gds]
    file delete -force $build
    list $labels $blocks $spacing
} -result {{lcosc DM GA GB IBIAS NGA NGB RS SA SB SX TN TP VDD VM VN VP VSS} 8 {wide_spacing: 0 spaces below the wide-line rules in lcosc}}

test generator-2 {Magic without a sizing file fails} -body {
    set build [scratch]
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(KILTANK_BUILD) $build
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root magic lcosc.tcl] < /dev/null 2>@1}]
    unset env(KILTANK_BUILD)
    set written [glob -nocomplain -directory $build *.gds]
    file delete -force $build
    list $status $written
} -result {1 {}}

test generator-3 {an R_B too short for its TopMetal1 pads fails before anything is written} -body {
    set build [scratch]
    exec tclsh [file join $root bin kiltank] size [file join $root specs osc1.tcl] --no-layout --build $build
    set folder [file join $build lcosc]
    set sizing [file join $folder sizing.tcl]
    write_file $sizing [regsub -line {^dict set sizing rb_l +\S+} [read_file $sizing] {dict set sizing rb_l 2.0}]
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(KILTANK_BUILD) $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root magic lcosc.tcl] < /dev/null 2>@1} output]
    unset env(KILTANK_BUILD)
    set written [glob -nocomplain -directory $folder *.gds *.mag]
    file delete -force $build
    list $status [string match {*R_B of 2.0 um is too short for the TopMetal1 pads*} $output] $written
} -result {1 1 {}}

test generator-3b {an R_B too wide for the filter row fails before anything is written} -body {
    set build [scratch]
    exec tclsh [file join $root bin kiltank] size [file join $root specs osc1.tcl] --no-layout --build $build
    set folder [file join $build lcosc]
    set sizing [file join $folder sizing.tcl]
    write_file $sizing [regsub -line {^dict set sizing rb_w +\S+} [read_file $sizing] {dict set sizing rb_w 17}]
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(KILTANK_BUILD) $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root magic lcosc.tcl] < /dev/null 2>@1} output]
    unset env(KILTANK_BUILD)
    set written [glob -nocomplain -directory $folder *.gds *.mag]
    file delete -force $build
    list $status [string match {*R_B of 17 um is too wide for the filter row*} $output] $written
} -result {1 1 {}}

test generator-4 {the generator reads the sizing as data: a command in it never runs and its message is printed} -body {
    set build [scratch]
    exec tclsh [file join $root bin kiltank] size [file join $root specs osc1.tcl] --no-layout --build $build
    set folder [file join $build lcosc]
    set sizing [file join $folder sizing.tcl]
    set target [file join $build FILE]
    write_file $sizing "[read_file $sizing]dict set sizing \[exec touch $target\] \[exec touch $target\]\n"
    set status [catch {kiltank_layout $folder} message]
    set written [glob -nocomplain -directory $folder *.gds *.mag]
    set planted [file exists $target]
    file delete -force $build
    list $status [string match {magic failed: lcosc: *sizing.tcl: line * is not a sizing line: dict set sizing*} $message] $written $planted
} -result {1 1 {} 0}

# Nets of the flat Magic extraction of folder/lcosc.mag. A short leaves a
# label out, and a wire that misses its tap adds a net without one.
proc extracted_nets {folder} {
    global env
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set script [file join $folder extract.tcl]
    write_file $script [join [list "drc off" "cd $folder" "load lcosc" \
        "extract do aliases" "extract all" "ext2spice lvs" "ext2spice hierarchy off" \
        "ext2spice -o flat.spice" "quit -noprompt"] \n]
    exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null
    set nets {}
    foreach line [split [read_file [file join $folder flat.spice]] \n] {
        if {![string match X* $line]} continue
        foreach field [lrange $line 1 end] {
            if {![string match *=* $field] && ![regexp {^(sg13_|rppd$|cap_cmim$)} $field]} {
                lappend nets $field
            }
        }
    }
    return [lsort -unique $nets]
}

test generator-5 {narrow and wide tails keep every labelled net apart and leave none unlabelled} -body {
    set result {}
    foreach fingers {6 26} {
        set build [scratch]
        exec tclsh [file join $root bin kiltank] size [file join $root specs osc1.tcl] --no-layout --build $build
        set folder [file join $build lcosc]
        set sizing [file join $folder sizing.tcl]
        set text [regsub -line {^dict set sizing mt_ng +\S+} [read_file $sizing] "dict set sizing mt_ng $fingers"]
        set text [regsub -line {^dict set sizing mt_w +\S+} $text "dict set sizing mt_w [expr {$fingers * 8}]"]
        write_file $sizing $text
        kiltank_layout $folder
        lappend result $fingers [extracted_nets $folder]
        file delete -force $build
    }
    set result
} -result {6 {DM GA GB IBIAS NGA NGB RS SA SB SX TN TP VDD VM VN VP VSS} 26 {DM GA GB IBIAS NGA NGB RS SA SB SX TN TP VDD VM VN VP VSS}}

# A 40 uA reference doubles the branch devices and the mirror, and a 1.7 GHz
# tank of 700 ohm and Q 15 gets a 12 um R_B. Faster tanks of this Q, which
# would take a wider R_B, are refused by kiltank size for the spread of AH0.
test generator-6 {a larger bias and a wide R_B keep every labelled net apart and leave none unlabelled} -body {
    set result {}
    foreach {name edits} {
        bias {ibias 40e-6}
        wide {f0 1.7e9 tank_rp 700 tank_lp 4.369e-9 tank_cp 2.006e-12}
    } {
        set build [scratch]
        set text [read_file [file join $root specs osc1.tcl]]
        foreach {key value} $edits {
            set text [regsub -line "^$key +\\S+" $text "$key $value"]
        }
        set spec [file join $build $name.tcl]
        write_file $spec $text
        exec tclsh [file join $root bin kiltank] size $spec --no-layout --build $build
        set folder [file join $build lcosc]
        set sizing [kiltank::sizing::read_sizing [file join $folder sizing.tcl]]
        kiltank_layout $folder
        lappend result $name [dict get $sizing mr_ng] [dict get $sizing mb_ng] [dict get $sizing rb_w] [extracted_nets $folder]
        file delete -force $build
    }
    set result
} -result {bias 4 2 10 {DM GA GB IBIAS NGA NGB RS SA SB SX TN TP VDD VM VN VP VSS} wide 2 1 12 {DM GA GB IBIAS NGA NGB RS SA SB SX TN TP VDD VM VN VP VSS}}

# ---------------------------------------------------------------- ladder
# Copies the sizing of osc1 into build and sets the given sizing keys, each
# on its own line or on a new one. Returns the core's folder. osc1 is sized
# once for the file, because a sizing takes most of a minute.
set osc1_sized {}
proc edited_sizing {build edits} {
    global root osc1_sized
    if {$osc1_sized eq {}} {
        set osc1_sized [scratch]
        exec tclsh [file join $root bin kiltank] size [file join $root specs osc1.tcl] --no-layout --build $osc1_sized
    }
    set folder [file join $build lcosc]
    file mkdir $folder
    set sizing [file join $folder sizing.tcl]
    file copy -force [file join $osc1_sized lcosc sizing.tcl] $sizing
    set text [read_file $sizing]
    dict for {key value} $edits {
        if {[regexp -line "^dict set sizing $key " $text]} {
            set text [regsub -line "^dict set sizing $key +\\S+" $text "dict set sizing $key $value"]
        } else {
            append text "dict set sizing $key $value\n"
        }
    }
    write_file $sizing $text
    return $folder
}

# osc1 as a core of two gate-filter sections, its netlist filled again
proc ladder_core {build rf_w rf_l c1 cf} {
    global root
    set folder [edited_sizing $build [list filter_sections 2 rf_w $rf_w rf_l $rf_l \
        cf_w $cf cf_l $cf c1_w $c1 c1_l $c1]]
    lappend ::auto_path [file join $root kiltank]
    package require kiltank
    set sizing [kiltank::sizing::read_sizing [file join $folder sizing.tcl]]
    set template [kiltank::netlist::read_template [file join $root templates lcosc.spice]]
    write_file [file join $folder lcosc.spice] [kiltank::netlist::fill $template $sizing]
    return $folder
}

# Magic with the generator on folder, as {status output}
proc run_generator {folder} {
    global root env
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(KILTANK_BUILD) $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root magic lcosc.tcl] < /dev/null 2>@1} output]
    unset env(KILTANK_BUILD)
    return [list $status $output]
}

test generator-7 {a two-section core keeps every labelled net apart, PA and PB among them, and leaves none unlabelled} -body {
    set build [scratch]
    set folder [ladder_core $build 10 2.5 10 13]
    kiltank_layout $folder
    set nets [extracted_nets $folder]
    file delete -force $build
    set nets
} -result {DM GA GB IBIAS NGA NGB PA PB RS SA SB SX TN TP VDD VM VN VP VSS}

# A narrow R_F of 4 um with C_F wider than the pmos row, the widest R_F,
# and the smallest C_1 that a ladder takes
test generator-8 {other R_F and capacitor sizes keep every labelled net apart and leave none unlabelled} -body {
    set result {}
    foreach {rf_w rf_l c1 cf} {
        6   4     16  20
        16  4     10  13
        16  3.21  4   12
    } {
        set build [scratch]
        set folder [ladder_core $build $rf_w $rf_l $c1 $cf]
        kiltank_layout $folder
        lappend result $rf_w [extracted_nets $folder]
        file delete -force $build
    }
    set result
} -result {6 {DM GA GB IBIAS NGA NGB PA PB RS SA SB SX TN TP VDD VM VN VP VSS} 16 {DM GA GB IBIAS NGA NGB PA PB RS SA SB SX TN TP VDD VM VN VP VSS} 16 {DM GA GB IBIAS NGA NGB PA PB RS SA SB SX TN TP VDD VM VN VP VSS}}

test generator-9 {three gate-filter sections fail before anything is written, naming filter_sections} -body {
    set build [scratch]
    set folder [edited_sizing $build {filter_sections 3}]
    lassign [run_generator $folder] status output
    set written [glob -nocomplain -directory $folder *.gds *.mag]
    file delete -force $build
    list $status [string match {*filter_sections is 3*} $output] $written
} -result {1 1 {}}

test generator-10 {an R_F too short for its TopMetal1 pads or too wide for the filter row, or a ladder's C_1 too small, fails before anything is written} -body {
    set result {}
    foreach {key value message} {
        rf_l  2.0  {*R_F of 2.0 um is too short for the TopMetal1 pads*}
        rf_w  17   {*R_F of 17 um is too wide for the filter row*}
        c1_l  3    {*C_1 of 12 by 3 um is below the 4 um that the row of a ladder's C_1 draws*}
    } {
        set build [scratch]
        set edits [dict merge {filter_sections 2 rf_w 10 rf_l 2.5 cf_w 13 cf_l 13} [list $key $value]]
        set folder [edited_sizing $build $edits]
        lassign [run_generator $folder] status output
        set written [glob -nocomplain -directory $folder *.gds *.mag]
        lappend result $key $status [string match $message $output] $written
        file delete -force $build
    }
    set result
} -result {rf_l 1 1 {} rf_w 1 1 {} c1_l 1 1 {}}

# ---------------------------------------------------------------- gate drops
# Without the clamp the GB drop lands on the TP rail under a C_1 of 8 um,
# and the GA drop misses the pmos gate line under one of 20 um
test generator-11 {a one-section core with a narrow, wide or tall C_1 keeps every labelled net apart and leaves none unlabelled} -body {
    set result {}
    foreach {c1_w c1_l} {
        8   8
        20  20
        10  16
    } {
        set build [scratch]
        set folder [edited_sizing $build [list filter_sections 1 c1_w $c1_w c1_l $c1_l]]
        kiltank_layout $folder
        lappend result ${c1_w}x$c1_l [extracted_nets $folder]
        file delete -force $build
    }
    set result
} -result {8x8 {DM GA GB IBIAS NGA NGB RS SA SB SX TN TP VDD VM VN VP VSS} 20x20 {DM GA GB IBIAS NGA NGB RS SA SB SX TN TP VDD VM VN VP VSS} 10x16 {DM GA GB IBIAS NGA NGB RS SA SB SX TN TP VDD VM VN VP VSS}}

# The pairs and filter of a 750 MHz tank of 1500 ohm, and a pmos row of 15 um
# units. Their outer gate line segments are too short for the Via4 under the
# GB drop, which joined GB to TP.
test generator-11b {a small pair keeps GA and GB off TP and TN, every labelled net apart and none unlabelled} -body {
    set result {}
    foreach {mp_w mp_ng} {20 4 15 3} {
        set build [scratch]
        set folder [edited_sizing $build [list mp_w $mp_w mp_ng $mp_ng mn_w 10 mn_ng 2 \
            c1_w 10 c1_l 10 cc_w 16 cc_l 16 rb_w 6 rb_l 3.87]]
        kiltank_layout $folder
        lappend result $mp_w [extracted_nets $folder]
        file delete -force $build
    }
    set result
} -result {20 {DM GA GB IBIAS NGA NGB RS SA SB SX TN TP VDD VM VN VP VSS} 15 {DM GA GB IBIAS NGA NGB RS SA SB SX TN TP VDD VM VN VP VSS}}

# ---------------------------------------------------------------- units of C_C
# cap_cmim of the flat extraction that extracted_nets leaves in folder,
# counted by the nets that they join
proc extracted_caps {folder} {
    set counts [dict create]
    foreach line [split [read_file [file join $folder flat.spice]] \n] {
        if {[regexp {^X\S+ (\S+) (\S+) cap_cmim } $line -> first second]} {
            dict incr counts [join [lsort [list $first $second]] -]
        }
    }
    return [lsort -stride 2 $counts]
}

# Units of 16 um and 11 um hold the C_C of osc1 in two and four
test generator-12 {C_C of two and four units a side is drawn as that many cap_cmim on the same nets, every labelled net apart and none unlabelled} -body {
    set result {}
    foreach {units side} {2 16 4 11} {
        set build [scratch]
        set folder [edited_sizing $build [list cc_units $units cc_w $side cc_l $side]]
        kiltank_layout $folder
        lappend result $units [extracted_nets $folder] [extracted_caps $folder]
        file delete -force $build
    }
    set result
} -result {2 {DM GA GB IBIAS NGA NGB RS SA SB SX TN TP VDD VM VN VP VSS} {DM-VDD 8 GA-GB 1 GA-NGA 2 GB-NGB 2} 4 {DM GA GB IBIAS NGA NGB RS SA SB SX TN TP VDD VM VN VP VSS} {DM-VDD 8 GA-GB 1 GA-NGA 4 GB-NGB 4}}

# R_B and R_F of 16 um put the lower edge of the ladder's NGB strap into the
# seam of 16 um units, so the strap is moved up
test generator-13 {a ladder with C_C of two units a side is drawn as two cap_cmim on PA and PB, every labelled net apart and none unlabelled} -body {
    set build [scratch]
    set folder [edited_sizing $build {filter_sections 2 rf_w 16 rf_l 2.17 cf_w 13 cf_l 13
        c1_w 9 c1_l 9 rb_w 16 cc_units 2 cc_w 16 cc_l 16}]
    kiltank_layout $folder
    set result [list [extracted_nets $folder] [extracted_caps $folder]]
    file delete -force $build
    set result
} -result {{DM GA GB IBIAS NGA NGB PA PB RS SA SB SX TN TP VDD VM VN VP VSS} {DM-VDD 8 GA-GB 1 NGA-PA 2 NGB-PB 2 PA-PB 1}}

test generator-14 {five units of C_C fail before anything is written, naming cc_units} -body {
    set build [scratch]
    set folder [edited_sizing $build {cc_units 5}]
    lassign [run_generator $folder] status output
    set written [glob -nocomplain -directory $folder *.gds *.mag]
    file delete -force $build
    list $status [string match {*cc_units is 5, but the layout draws one to four units of C_C a side*} $output] $written
} -result {1 1 {}}

# ---------------------------------------------------------------- planted fault
# The deliberate test bug of tests/cases/layout applied to a copy of the
# generator, drawn with the sizing of osc1
test generator-15 {the NGA strap drawn at the M5.b space below the R_B head stacks fails M5.e at both} -body {
    set build [scratch]
    set project [file join $build project]
    file mkdir $project
    foreach folder {kiltank magic tools data} {
        file copy [file join $root $folder] $project
    }
    set status [catch {exec patch -d $project -p1 -F0 \
        -i [file join $root tests cases layout narrow_nga_gap.patch] 2>@1} output]
    if {$status} { error "patch failed: $output" }
    set folder [edited_sizing $build {}]
    lappend ::auto_path [file join $root kiltank]
    package require kiltank
    kiltank::layout::generate $folder $project
    set status [catch {exec $python $wide_spacing [file join $folder lcosc.gds]} output]
    file delete -force $build
    list $status [lsearch -all -inline -glob [split $output \n] lcosc/*]
} -result {1 {{lcosc/M5.e: 0.210 um over 2.300 um, below 0.24 um, at (-35.190, 29.105)} {lcosc/M5.e: 0.210 um over 2.300 um, below 0.24 um, at (-29.750, 29.105)}}}

file delete -force $osc1_sized
cleanupTests
