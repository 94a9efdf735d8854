# Finger convention check tests

source [file join [file dirname [info script]] testlib.tcl]
set ::program [file join $::project_root flow fingers.tcl]
source $::program

proc read_case {name cell} {
    return [fingers::read_netlist [case_path fingers $name.spice] $cell]
}

# Problems of a schematic case against a layout case
proc problems_of {schematic layout {cell c2}} {
    set result [fingers::compare [read_case $schematic.sch $cell] [read_case $layout.lvs $cell]]
    return [dict get $result problems]
}

proc fails {script pattern} {
    list [catch {uplevel 1 $script} message] [string match $pattern $message]
}

# Run the command line on one schematic case and one layout case, either left out when ""
proc run_program {schematic layout} {
    set dir [file join [temporaryDirectory] program]
    file delete -force $dir
    file mkdir [file join $dir schematic] [file join $dir lvs]
    if {$schematic ne ""} {
        file copy [case_path fingers $schematic.sch.spice] [file join $dir schematic c2.spice]
    }
    if {$layout ne ""} {
        file copy [case_path fingers $layout.lvs.spice] [file join $dir lvs c2.spice]
    }
    set status [catch {exec [info nameofexecutable] $::program --schematic [file join $dir schematic] \
                           --lvs [file join $dir lvs] c2 2>@1} output]
    file delete -force $dir
    return [list $status $output]
}

# Convention held
test per-finger {finger W with mult=2 m=2 against two fingers agrees} {
    problems_of per_finger two_fingers
} {}

test per-finger-counts {every device and finger is counted as agreeing} {
    set result [fingers::compare [read_case per_finger.sch c2] [read_case two_fingers.lvs c2]]
    lmap key {devices devices_agree fingers fingers_agree} {dict get $result $key}
} {12 12 18 18}

# Convention broken
test total-m1 {total W with m=1 fails on W and m} {
    problems_of total_m1 two_fingers
} {{XMPOUT: m 1 against 2 fingers} {XMPOUT: W 1.35 against finger width 0.675} {XMNOUT: m 1 against 2 fingers} {XMNOUT: W 1.3 against finger width 0.65}}

test total-m2 {total W with m=2 fails on W} {
    problems_of total_m2 two_fingers
} {{XMPOUT: W 1.35 against finger width 0.675} {XMNOUT: W 1.3 against finger width 0.65}}

test nf2 {one device of nf=2 fails on nf, m and W} {
    problems_of nf2 two_fingers
} {{XMNOUT: nf 2, must be 1} {XMNOUT: m 1 against 2 fingers} {XMNOUT: W 1.3 against finger width 0.65}}

test mult-against-m {mult and m that differ fail} -body {
    set text [read_text [case_path fingers per_finger.sch.spice]]
    regsub {(XMNOUT [^\n]*\n[^\n]*)mult=2 m=2} $text {\1mult=2 m=1} text
    set path [makeFile $text mult_m.sch.spice]
    set result [fingers::compare [fingers::read_netlist $path c2] [read_case two_fingers.lvs c2]]
    dict get $result problems
} -result {{XMNOUT: mult 2 against m 1} {XMNOUT: m 1 against 2 fingers}}

# Width tolerance, both directions
test tolerance-inside {fingers 0.0009 um wider and narrower agree} {
    problems_of per_finger tolerance_inside
} {}

test tolerance-past {fingers 0.0011 um wider and narrower fail} {
    problems_of per_finger tolerance_past
} {{XMPOUT: W 0.675 against finger width 0.6739} {XMNOUT: W 0.65 against finger width 0.6511}}

# Devices and fingers without a partner
test extra-finger {a finger that no device holds fails} {
    problems_of per_finger extra_finger
} {{finger X18 of special_nfet_01v8 between a_27_47# and VGND under Q (bulk VNB) belongs to no device}}

test no-finger {a device without a finger fails} {
    problems_of no_finger two_fingers
} {{XMNX: no finger of special_nfet_01v8 between NFB and VGND under Q (bulk VNB)}}

# Pairing of internal nets
test pairing-refined {NMID and NFB, both under A to VGND, pair through their other devices} {
    set result [fingers::compare [read_case per_finger.sch c2] [read_case two_fingers.lvs c2]]
    lmap net {NMID NFB PMID PFB QN} {dict get $result pairing $net}
} {a_300_47# a_27_47# a_300_341# a_27_341# QN}

test pairing-swapped {a finger moved from XMNA to XMNA2 fails both} {
    problems_of per_finger swapped
} {{XMNA: m 2 against 1 finger} {XMNA2: m 1 against 2 fingers}}

test pairing-tie {of two alike branches, the pairing where the widths agree is taken} {
    set result [fingers::compare [read_case pair.sch pair] [read_case pair_alike.lvs pair]]
    list [dict get $result problems] [dict get $result pairing]
} {{} {PMID a_20# PMID2 a_10#}}

test pairing-tie-crossed {alike branches with crossed widths fail under either pairing} {
    problems_of pair pair_crossed pair
} {{XMPB: W 0.675 against finger width 0.42} {XMPB2: W 0.42 against finger width 0.675}}

# Two schematic devices in parallel share the fingers, in either order
proc pooled {widths} {
    set schematic [makeFile [join {
        ".subckt pooled A QN VPWR VPB"
        "XM1 QN A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1"
        "XM2 VPWR A QN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.675 nf=1 mult=1 m=1"
        ".ends"} \n] pooled.sch.spice]
    set lines {".subckt pooled A QN VPWR VPB"}
    foreach width $widths {
        lappend lines "X[llength $lines] QN A VPWR VPB sky130_fd_pr__pfet_01v8 w=$width l=0.15"
    }
    set layout [makeFile [join [lappend lines .ends] \n] pooled.lvs.spice]
    set result [fingers::compare [fingers::read_netlist $schematic pooled] [fingers::read_netlist $layout pooled]]
    return [dict get $result problems]
}

test pooled-orders {parallel devices of two widths agree with their fingers in either order} {
    list [pooled {0.42 0.675}] [pooled {0.675 0.42}]
} {{} {}}

test pooled-wrong {parallel devices fail on a finger of the wrong width or a missing finger} {
    list [pooled {0.675 0.675}] [pooled {0.675}]
} {{{XM1: W 0.42 against finger width 0.675}} {{XM1, XM2: m 1+1 against 1 finger} {XM1: W 0.42 against finger width 0.675}}}

test pairing-undecided {a search cut short fails with its reason} -body {
    set fingers::step_limit 3
    problems_of per_finger two_fingers
} -cleanup {
    set fingers::step_limit 100000
} -result {{pairing of nets undecided after 3 steps}}

test ports-differ {ports that differ fail} {
    set layout [read_case two_fingers.lvs c2]
    dict set layout ports {A B Q VPWR VGND VPB}
    dict get [fingers::compare [read_case per_finger.sch c2] $layout] problems
} {{ports differ: schematic A B Q VPWR VGND VPB VNB, layout A B Q VPWR VGND VPB}}

# Inputs that cannot be read
test garbled-schematic {a device line cut after its nets is refused} {
    fails {read_case garbled.sch c2} "*garbled.sch.spice:22: cannot read 'XMNB2 NFB B VGND' as a kit MOSFET"
} {1 1}

test cut-layout {a netlist without .ends is refused} {
    fails {read_case cut.lvs c2} "*cut.lvs.spice: no .subckt c2 with its .ends"
} {1 1}

test missing-netlist {a missing netlist is refused} {
    fails {read_case none.lvs c2} "cannot read *none.lvs.spice"
} {1 1}

test unit-suffix {a width with a unit suffix is refused} -body {
    set path [makeFile [string map {W=0.36 W=0.36u} [read_text [case_path fingers per_finger.sch.spice]]] suffix.sch.spice]
    fails {fingers::read_netlist $path c2} "*not a plain number: '0.36u'"
} -result {1 1}

test other-cell {a netlist of another cell is refused} {
    fails {read_case per_finger.sch bacelle__c2_conv_2} "*cannot read '.subckt c2 *"
} {1 1}

# Command line
test program-pass {the program passes a cell that agrees} {
    lassign [run_program per_finger two_fingers] status output
    list $status [split $output \n]
} {0 {{c2: 12 of 12 devices and 18 of 18 fingers agree} {fingers: 1 of 1 cells agree}}}

test program-fail {the program prints each disagreement and fails} {
    lassign [run_program total_m1 two_fingers] status output
    list $status [lrange [split $output \n] 0 5]
} {1 {{c2: 10 of 12 devices and 14 of 18 fingers agree} {c2 XMPOUT: m 1 against 2 fingers} {c2 XMPOUT: W 1.35 against finger width 0.675} {c2 XMNOUT: m 1 against 2 fingers} {c2 XMNOUT: W 1.3 against finger width 0.65} {fingers: 0 of 1 cells agree}}}

test program-missing {the program fails a cell without its LVS netlist} {
    lassign [run_program per_finger ""] status output
    list $status [string match "*c2 cannot read */lvs/c2.spice*fingers: 0 of 1 cells agree*" $output]
} {1 1}

test program-garbled {the program fails an unreadable line} {
    lassign [run_program garbled two_fingers] status output
    list $status [string match "*cannot read 'XMNB2 NFB B VGND'*" $output]
} {1 1}

# Built cells
test built-cells {every cell in build/schematic agrees with its build/lvs netlist} -body {
    set cells [flow::cells]
    puts "checking [join $cells {, }] in build/schematic and build/lvs"
    set problems {}
    foreach cell $cells {
        set result [fingers::check_cell $cell [file join $::project_root build schematic] \
                        [file join $::project_root build lvs]]
        foreach problem [dict get $result problems] {
            lappend problems "$cell $problem"
        }
    }
    join $problems \n
} -result {}

# Planted fault: total W with mult=1, which LVS cannot tell from the drawn fingers
test fault-total {the schematic with finger_convention_total.patch fails the check} -body {
    set copy [patched_copy finger_convention_total.patch {cells flow template}]
    puts "netlisting bacelle__c2_conv_2 in a copy with finger_convention_total.patch"
    exec [info nameofexecutable] [file join $copy flow bacelle.tcl] netlist bacelle__c2_conv_2 2>@1
    set status [catch {exec [info nameofexecutable] [file join $copy flow fingers.tcl] \
                           --schematic [file join $copy build schematic] \
                           --lvs [file join $::project_root build lvs] bacelle__c2_conv_2 2>@1} output]
    puts $output
    file delete -force $copy
    list $status [string match "*bacelle__c2_conv_2 XMNOUT: W 1.3 against finger width 0.65\n*" $output] \
        [string match "*bacelle__c2_conv_2 XMPOUT: m 1 against 2 fingers\n*" $output]
} -result {1 1 1}

finish
