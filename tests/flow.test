# Flow library tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root flow lib.tcl]
source [file join $::project_root flow jobs.tcl]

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

test guard-l015 {special_nfet_01v8 at L = 0.15 um passes} {
    problems_of ok_special_l015
} {}

test guard-l0149 {special_nfet_01v8 just under 0.15 um is refused} {
    problems_of bad_special_l0149
} {{XM1: special_nfet_01v8 with L = 0.149 um, outside 0.15 to 0.18 um}}

test guard-nfet-l015 {nfet_01v8 at L = 0.15 um and W = 0.42 um passes} {
    problems_of ok_nfet_l015
} {}

test guard-nfet-l0149 {nfet_01v8 just under 0.15 um is refused} {
    problems_of bad_nfet_l0149
} {{XM1: nfet_01v8 with L = 0.149 um, under 0.15 um}}

test guard-m-lines {M-line devices are read, and each past a limit is refused} {
    problems_of bad_m_lines
} {{M1: special_nfet_01v8 with L = 0.181 um, outside 0.15 to 0.18 um} {M2: nfet_01v8 with W = 0.419 um, under 0.42 um}}

test guard-m-lines-ok {M-line devices inside their ranges pass} {
    problems_of ok_m_lines
} {}

test guard-empty {an empty netlist, or one of comments only, is refused} {
    list [flow::check_nfet_models ""] [problems_of empty]
} {{{empty netlist}} {{empty netlist}}}

test guard-no-nfet {a netlist without an nfet is refused} {
    problems_of no_nfet
} {{no nfet_01v8 or special_nfet_01v8 device}}

test guard-not-netlist {text that is not a netlist is refused} {
    problems_of garbled
} {{no nfet_01v8 or special_nfet_01v8 device}}

test devices-x-lines {spice_devices reads X lines only unless told, with the fields that char/cross.tcl takes} {
    set text "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15\nM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    list [flow::spice_devices $text] [lmap device [flow::spice_devices $text {x m}] {dict get $device name}]
} {{{name X1 model sky130_fd_pr__nfet_01v8 nodes {Y A VGND VNB} params {ad 0.1 w 0.42 l 0.15}}} {X1 M2}}

test lines-numbered {spice_lines joins continuations and drops comments, numbering each line by its first} {
    set text "* title\nX1 Y A\n+ VGND VNB m\n\nX2 Y B VGND VNB m"
    list [flow::spice_lines $text] [flow::spice_lines $text 1]
} {{{X1 Y A  VGND VNB m} {X2 Y B VGND VNB m}} {{2 {X1 Y A  VGND VNB m}} {5 {X2 Y B VGND VNB m}}}}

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
    regexp -line -inline {^threads .*$} [run_ngspice $folder deck.sp]
} -result {{threads 1 seed 1}}

test spice-init-unwritable {a folder that cannot be made fails} -body {
    flow::spice_init [file join $plain_file run]
} -returnCodes error -match glob -result {*}

# Starts of ngspice in a source tree. Every ngspice run goes through flow::run_all,
# as the command of a run dict in a file that calls it, or through run_ngspice in
# tests/testlib.tcl after its flow::spice_init call. Any other start fails.
namespace eval spice_start {
    # ngspice as a program: after a pipe bar, with an option, deck, quoted word,
    # command substitution or redirection after it, or as a quoted list element
    variable patterns {
        {\|\s*(\S*/)?ngspice\M}
        {(^|[^\w.-])(\S*/)?ngspice\s+(-|[<'"\[]|\S+\.(sp|cir|spice)\M)}
        {["']ngspice["']\s*,}
    }
    variable helper {tests/testlib.tcl run_ngspice}
}

# Files that can start a program: Tcl, tests, Makefiles, shell, Python and #! scripts
proc spice_start::is_code {path} {
    switch -glob -- [file tail $path] {
        *.tcl - *.test - Makefile - *.mk - *.sh - *.py {
            return 1
        }
        *.* {
            return 0
        }
    }
    set handle [open $path rb]
    set first [gets $handle]
    close $handle
    return [string match "#!*" $first]
}

# Files at any depth under a folder, less build/ at the root, every .git and the skipped paths
proc spice_start::files {root folder skip} {
    set paths {}
    foreach path [lsort [glob -nocomplain -directory $folder * .*]] {
        set relative [string range $path [string length $root/] end]
        if {[file tail $path] in {. .. .git} || $relative eq "build" || $relative in $skip} {
            continue
        }
        if {[file isdirectory $path]} {
            lappend paths {*}[files $root $path $skip]
        } elseif {[file isfile $path] && [is_code $path]} {
            lappend paths $path
        }
    }
    return $paths
}

# Whether a line starts ngspice
proc spice_start::starts {line} {
    variable patterns
    foreach pattern $patterns {
        if {[regexp $pattern $line]} {
            return 1
        }
    }
    return 0
}

# Every start of ngspice under a root that breaks the rule, and every file but
# flow/lib.tcl and this test that names .spiceinit, as "path:line: message". The
# starts that keep the rule go to spice_start::accepted as {path line}.
proc spice_start::scan {root {skip {}}} {
    variable helper
    variable accepted {}
    set root [file normalize $root]
    if {![file isdirectory $root]} {
        error "no folder $root"
    }
    set report {}
    foreach path [files $root $root $skip] {
        set relative [string range $path [string length $root/] end]
        set text [flow::read_file $path]
        set tcl [expr {[file extension $relative] in {.tcl .test}}]
        set runner [regexp -line {^[^#]*\mflow::run_all\M} $text]
        set procedure ""
        set initialised 0
        set number 0
        foreach line [split $text \n] {
            incr number
            if {[regexp {^\s*proc\s+(\S+)} $line -> procedure] || [string match "\}*" $line]} {
                if {[string match "\}*" $line]} {
                    set procedure ""
                }
                set initialised 0
            }
            if {[string match "#*" [string trimleft $line]]} {
                continue
            }
            if {[string match *.spiceinit* $line] && $relative ni {flow/lib.tcl tests/flow.test}} {
                lappend report "$relative:$number: names .spiceinit"
            }
            if {[string match *flow::spice_init* $line]} {
                set initialised 1
            }
            if {![starts $line]} {
                continue
            }

            # Keep a run dict's command in a file that runs it, and the test helper
            set run_dict [expr {[regexp {(^|\s)command\s+\{ngspice\s} $line] && ![regexp {\mset\s+command\M} $line]}]
            if {($tcl && $run_dict && $runner)
                    || ([list $relative $procedure] eq $helper && $initialised)} {
                lappend accepted [list $relative $number]
                continue
            }
            lappend report "$relative:$number: starts ngspice outside flow::run_all"
        }
    }
    return $report
}

test spice-start-project {the project starts ngspice only through flow::run_all and run_ngspice} -body {
    set report [spice_start::scan $::project_root {tests/cases/spice_start}]
    puts "spice_start: [llength $spice_start::accepted] starts of ngspice keep the rule"
    list $report [expr {[llength $spice_start::accepted] >= 8}] \
        [expr {[list tests/testlib.tcl 21] in $spice_start::accepted}]
} -result {{} 1 1}

test spice-start-clean {a tree of run dicts handed to flow::run_all and the test helper passes} -body {
    list [spice_start::scan [case_path spice_start clean]] [llength $spice_start::accepted]
} -result {{} 4}

test spice-start-no-root {a missing root fails} -body {
    spice_start::scan [file join [temporaryDirectory] no_such_tree]
} -returnCodes error -match glob -result {no folder *no_such_tree}

# Each case tree and the lines that the scan must report
set ::spice_start_cases {
    open_quoted {bench/probe.tcl:2} {a quoted pipe open}
    open_spaced {bench/probe.tcl:2} {a pipe open with a blank after the bar}
    open_bare {bench/probe.tcl:2} {a bare pipe open}
    open_list {bench/probe.tcl:2} {a pipe open of a list}
    open_list_joined {bench/probe.tcl:2} {a pipe open of a list with the bar on the program}
    exec_nested {block/sub/probe.tcl:2} {an exec two folders down}
    exec_shell {bench/probe.tcl:3} {a shell command line run by exec}
    exec_env {bench/probe.tcl:2} {an exec through env}
    exec_path {bench/probe.tcl:2} {an exec by full path}
    exec_pipeline {bench/probe.tcl:2} {an exec pipeline}
    exec_variable {bench/probe.tcl:2} {an exec of a command held in a variable}
    init_comment {bench/probe.tcl:5} {flow::spice_init named only in a comment}
    init_after {bench/probe.tcl:4} {flow::spice_init called after the start}
    init_other_proc {bench/probe.tcl:8} {flow::spice_init called in another proc}
    init_conditional {bench/probe.tcl:7} {flow::spice_init called on one branch}
    after_script {bench/probe.tcl:5} {a start in a script that runs later}
    test_body {tests/probe.test:6} {a start in a test body}
    test_body_initialised {tests/probe.test:8} {a start in a test body after flow::spice_init}
    testlib_other_proc {tests/testlib.tcl:11} {a second helper in tests/testlib.tcl}
    helper_uninitialised {tests/testlib.tcl:3} {run_ngspice without flow::spice_init}
    helper_elsewhere {bench/testlib.tcl:4} {a run_ngspice outside tests/testlib.tcl}
    run_dict_stray {bench/probe.tcl:2} {a run dict in a file that never calls flow::run_all}
    makefile_recipe {Makefile:6} {a Makefile recipe}
    makefile_variable {flow/tools.mk:3} {a make variable}
    makefile_shell {block/config.mk:3} {a make shell function}
    shell_script {scripts/run.sh:4} {a shell script}
    shell_shebang {tools/simulate:4} {a shell script without a suffix}
    python {bench/run.py:4} {a Python subprocess}
    garbled {bench/probe.tcl:4} {a start in Tcl that does not parse}
    writes_spiceinit {bench/probe.tcl:4 bench/probe.tcl:5} {a second writer of .spiceinit}
    messages {bench/count.tcl:2 bench/count.tcl:4} {a message and a grep pattern that name ngspice (false alarms on the safe side)}
}
foreach {case lines what} $::spice_start_cases {
    test spice-start-$case "$what is reported" -body {
        lmap finding [spice_start::scan [case_path spice_start $case]] {
            regsub {^([^:]+:\d+): .*$} $finding {\1}
        }
    } -result $lines
}

test spice-start-cases {every case tree is in the table} -body {
    set listed clean
    foreach {case lines what} $::spice_start_cases {
        lappend listed $case
    }
    expr {[lsort [glob -tails -type d -directory [case_path spice_start] *]] eq [lsort $listed]}
} -result 1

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

# Problems of the committed LEFs of a project: each cell must have one that begins with
# its header, and each must belong to a cell
proc lef_problems {top} {
    set cells [flow::cells $top]
    set found {}
    foreach path [lsort [glob -nocomplain [file join $top lef *.lef]]] {
        set cell [file rootname [file tail $path]]
        if {$cell ni $cells} {
            lappend found "lef/$cell.lef has no cell folder"
        } elseif {[lindex [split [read_text $path] \n] 0] ne [flow::lef_header $cell]} {
            lappend found "lef/$cell.lef does not begin with the header"
        }
    }
    foreach cell $cells {
        if {![file exists [file join $top lef $cell.lef]]} {
            lappend found "$cell has no committed LEF"
        }
    }
    return $found
}

# Make a project of two cells, each with a committed LEF
proc lef_project {name} {
    set top [makeDirectory lef_$name]
    foreach cell {bacelle__one_1 bacelle__two_1} {
        file mkdir [file join $top cells $cell]
        flow::write_file [file join $top cells $cell layout.tcl] ""
        file mkdir [file join $top lef]
        flow::write_file [file join $top lef $cell.lef] "[flow::lef_header $cell]\n$::magic_lef"
    }
    return $top
}

test lef-committed {every cell has a committed LEF that begins with its header, and every LEF has a cell} -body {
    puts "lef: [llength [flow::cells]] cells"
    lef_problems $::project_root
} -result {}

test lef-committed-two {a project of two cells with their LEFs passes} -body {
    lef_problems [lef_project two]
} -result {}

test lef-committed-missing {a cell without a committed LEF fails} -body {
    set top [lef_project missing]
    file delete [file join $top lef bacelle__two_1.lef]
    lef_problems $top
} -result {{bacelle__two_1 has no committed LEF}}

test lef-committed-stray {a LEF without a cell folder fails} -body {
    set top [lef_project stray]
    file delete -force [file join $top cells bacelle__two_1]
    lef_problems $top
} -result {{lef/bacelle__two_1.lef has no cell folder}}

test lef-committed-headless {a LEF without the header of its cell fails} -body {
    set top [lef_project headless]
    flow::write_file [file join $top lef bacelle__one_1.lef] $::magic_lef
    lef_problems $top
} -result {{lef/bacelle__one_1.lef does not begin with the header}}

test lef-no-version {a LEF without Magic's VERSION line is refused} -body {
    headed_lef no_version [string map {"VERSION 5.7 ;\n" ""} $::magic_lef]
} -returnCodes error -match glob -result {*no_version.lef does not begin with VERSION}

test lef-twice {a LEF that already has the header is refused} -body {
    headed_lef twice [headed_lef once $::magic_lef]
} -returnCodes error -match glob -result {*twice.lef does not begin with VERSION}

test lef-missing {a missing LEF fails} -body {
    flow::add_lef_header [file join [temporaryDirectory] nosuch.lef] bacelle__c2_weak_1
} -returnCodes error -match glob -result {cannot read *nosuch.lef}

# Deck runs

test deck-runs {each name and folder becomes an ngspice run on its deck.sp} -body {
    flow::deck_runs {tt /x/tt ss /x/ss}
} -result {{name tt folder /x/tt command {ngspice -b deck.sp} log ngspice.log statuses 0} {name ss folder /x/ss command {ngspice -b deck.sp} log ngspice.log statuses 0}}

# Commit of a run

test commit-states {a clean tree, a changed file, an excluded change and no git} -setup {
    set repo [file join [temporaryDirectory] commit_repo]
    file delete -force $repo
    file mkdir $repo
    exec git -C $repo init -q
    flow::write_file [file join $repo a.txt] "a\n"
    flow::write_file [file join $repo b.txt] "b\n"
    exec git -C $repo add a.txt b.txt
    exec git -C $repo -c user.name=test -c user.email=test@localhost commit -q -m first
    set outside [file join [temporaryDirectory] commit_outside]
    file mkdir $outside
} -body {
    set head [exec git -C $repo rev-parse HEAD]
    set clean [flow::commit $repo]
    flow::write_file [file join $repo b.txt] "changed\n"
    set changed [flow::commit $repo]
    set excluded [flow::commit $repo {b.txt}]
    list [expr {[lindex $clean 0] eq $head}] [lindex $clean 1] [lindex $changed 1] [lindex $excluded 1] \
        [flow::commit $outside]
} -cleanup {
    file delete -force $repo $outside
} -result {1 0 1 0 {unknown 1}}

finish
