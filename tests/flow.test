# Flow library tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root flow lib.tcl]

proc problems_of {name} {
    return [flow::check_nfet_models [read_text [case_path netlist $name.spice]]]
}

# netlist guard
test guard-l018 {special_nfet_01v8 at L = 0.18 um passes} {
    problems_of ok_special_l018
} {}

test guard-l0181 {special_nfet_01v8 just past 0.18 um is refused} {
    llength [problems_of bad_special_l0181]
} 1

test guard-keeper {a 0.36/1.0 keeper is refused} {
    string match {*XMNKEEP*L = 1.0 um*} [problems_of bad_special_keeper]
} 1

test guard-garbled {an L with a unit suffix or no number is refused} {
    llength [problems_of bad_special_garbled]
} 2

test guard-no-l {a special_nfet_01v8 without L is refused} {
    string match {*without L*} [problems_of bad_special_no_l]
} 1

test guard-continuation {L on a continuation line is read, nfet_01v8 is not limited} {
    problems_of ok_nfet_keeper
} {}

test guard-nfet-0419 {nfet_01v8 just under 0.42 um is refused} {
    problems_of bad_nfet_0419
} {{XM1: nfet_01v8 with W = 0.419 um, under 0.42 um}}

test guard-nfet-fingers {two 0.36 um fingers of nfet_01v8 are refused} {
    problems_of bad_nfet_fingers
} {{XM1: nfet_01v8 with W = 0.36 um, under 0.42 um}}

test guard-nfet-ok {0.42 um fingers and Magic's 0.36 um special_nfet_01v8 pass} {
    problems_of ok_nfet_fingers
} {}

test guard-special-w {special_nfet_01v8 past either width limit or without W is refused} {
    problems_of bad_special_w
} {{XM1: special_nfet_01v8 with W = 0.359 um, outside 0.36 to 0.42 um} {XM2: special_nfet_01v8 with W = 0.421 um, outside 0.36 to 0.42 um} {XM3: special_nfet_01v8 without W}}

test guard-missing-file {a missing netlist is an error} -body {
    problems_of no_such_netlist
} -returnCodes error -match glob -result {*no_such_netlist*}

# plain numbers
test number-plain {a plain number is read} {
    flow::plain_number 0.42
} 0.42

test number-quoted {a quoted plain number is read} {
    flow::plain_number '0.15'
} 0.15

test number-suffix {a unit suffix is refused} -body {
    flow::plain_number 0.15u
} -returnCodes error -match glob -result {not a plain number*}

# HOME choice
set scratch [makeDirectory home_scratch]
set plain_file [makeFile {} home_file]

test home-set {a writable HOME is kept} {
    flow::pick_home $scratch /fallback
} $scratch

test home-empty {an empty HOME falls back} {
    flow::pick_home "" /fallback
} /fallback

test home-missing {a HOME that does not exist falls back} {
    flow::pick_home [file join $scratch no_such_folder] /fallback
} /fallback

test home-file {a HOME that is a file falls back} {
    flow::pick_home $plain_file /fallback
} /fallback

test home-read-only {a folder that root cannot write falls back} {
    flow::pick_home /proc/1 /fallback
} /fallback

test models-found {the kit's combined models are found under PDK_ROOT} -body {
    file tail [flow::models]
} -result sky130.lib.spice

test models-no-root {a PDK_ROOT without the kit fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [temporaryDirectory] nokit]
} -body {
    flow::models
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {cannot read *nokit/sky130A/libs.tech/combined/sky130.lib.spice}

test models-unset {an unset PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    flow::models
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

test models-empty {an empty PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
} -body {
    flow::models
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

# Every program that finds the kit stops with a clear error when PDK_ROOT is unset
set ::nokit [file join [temporaryDirectory] nokit]
foreach {program arguments} [list \
    flow/bacelle.tcl {netlist bacelle__c2_conv_1} \
    bench/fight.tcl [list --conditions sf_n40C_1v60 --build $::nokit] \
    bench/study.tcl [list run --conditions tt_027C_1v80 --build $::nokit] \
    bench/study_cross.tcl [list --checks charge --build $::nokit] \
    bench/study_report.tcl {study} \
    bench/drive.tcl {}] {
    test kit-unset-[file rootname [file tail $program]] "$program fails without PDK_ROOT" -body {
        set command [list env -u PDK_ROOT [info nameofexecutable] [file join $::project_root $program] {*}$arguments]
        list [catch {exec {*}$command < /dev/null 2>@1} output] [string match "*PDK_ROOT is not set*" $output]
    } -result {1 1}
}

# Start-up file of ngspice runs
test spice-init-settings {the start-up file sets one thread, the kit's mode and a fixed seed} -body {
    set path [flow::spice_init [file join [temporaryDirectory] run]]
    lrange [split [read_text $path] \n] 1 end
} -result {{set num_threads=1} {set ngbehavior=hsa} {set ng_nomodcheck} {set rndseed=1} {}}

test spice-init-read {ngspice reads the start-up file of the folder that it starts in} -body {
    set folder [file join [temporaryDirectory] read]
    flow::spice_init $folder
    flow::write_file [file join $folder deck.sp] "start-up check\n.control\necho threads \$num_threads seed \$rndseed\n.endc\n.end\n"
    catch {exec sh -c "cd '$folder' && exec ngspice -b deck.sp" < /dev/null 2>@1} output
    regexp -line -inline {^threads .*$} $output
} -result {{threads 1 seed 1}}

test spice-init-unwritable {a folder that cannot be made fails} -body {
    flow::spice_init [file join $plain_file run]
} -returnCodes error -match glob -result {*}

test spice-init-only {only flow/lib.tcl writes a .spiceinit, and every program that starts ngspice itself calls flow::spice_init} -body {
    set found {}
    foreach path [glob -nocomplain -directory $::project_root {*}{*/*.tcl */*.test Makefile}] {
        set relative [string range $path [string length $::project_root/] end]
        if {$relative eq "tests/flow.test"} {
            continue
        }
        set text [read_text $path]
        if {$relative ne "flow/lib.tcl" && [regexp {\.spiceinit} $text]} {
            lappend found "$relative writes .spiceinit"
        }
        if {[regexp {exec[^\n]*ngspice|\| ngspice|^\s*ngspice } $text] && ![string match *flow::spice_init* $text]} {
            lappend found "$relative starts ngspice without flow::spice_init"
        }
    }
    set found
} -result {}

# LEF header
set ::magic_lef [join [lrange [split [read_text [file join $::project_root lef bacelle__c2_weak_1.lef]] \n] 1 end] \n]

proc headed_lef {name text} {
    set path [makeFile {} $name.lef]
    flow::write_file $path $text
    flow::add_lef_header $path bacelle__c2_weak_1
    return [read_text $path]
}

test lef-header {the header goes above Magic's VERSION line, and the rest is Magic's} -body {
    set lines [split [headed_lef plain $::magic_lef] \n]
    list [lindex $lines 0] [lindex $lines 1] [expr {[join [lrange $lines 1 end] \n] eq $::magic_lef}]
} -result [list "# bacelle__c2_weak_1: generated by tclsh flow/bacelle.tcl lef bacelle__c2_weak_1, Magic lef write from build/mag/bacelle__c2_weak_1.mag; do not edit." "VERSION 5.7 ;" 1]

test lef-committed {every committed LEF begins with the header of its cell} -body {
    lmap path [lsort [glob [file join $::project_root lef *.lef]]] {
        set cell [file rootname [file tail $path]]
        expr {[lindex [split [read_text $path] \n] 0] eq [flow::lef_header $cell]}
    }
} -result {1 1 1}

test lef-no-version {a LEF without Magic's VERSION line is refused} -body {
    headed_lef no_version [string map {"VERSION 5.7 ;\n" ""} $::magic_lef]
} -returnCodes error -match glob -result {*no_version.lef does not begin with VERSION}

test lef-twice {a LEF that already has the header is refused} -body {
    headed_lef twice [headed_lef once $::magic_lef]
} -returnCodes error -match glob -result {*twice.lef does not begin with VERSION}

test lef-missing {a missing LEF fails} -body {
    flow::add_lef_header [file join [temporaryDirectory] nosuch.lef] bacelle__c2_weak_1
} -returnCodes error -match glob -result {cannot read *nosuch.lef}

finish
