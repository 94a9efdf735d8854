# Handshake loop check tests

source [file join [file dirname [info script]] testlib.tcl]
set argv0 ""
source [file join $::project_root block loops.tcl]

set cut [read_text [fixture_path loops cut.txt]]
set open [read_text [case_path loops open.txt]]
set liberty [file join $::project_root lib bacelle__tt_027C_1v80.lib]
set netlist [file join $::project_root block bacelle_pipeline.v]
set sdc [file join $::project_root block constraint.sdc]

proc run_check {args} {
    set status [catch {exec [info nameofexecutable] [file join $::project_root block loops.tcl] \
                           {*}$args < /dev/null 2>@1} output]
    return [list $status [lindex [lsearch -all -inline [split $output \n] loops:*] end]]
}

# Reading OpenSTA's output

test read-cut {every loop of the pipeline is read, with the disabled arcs} -body {
    set result [loops::read_output $cut]
    list [llength [dict get $result loops]] [llength [dict get $result disabled]] \
        [lindex [dict get $result loops] 0 0] [lindex [dict get $result disabled] 0]
} -result {5 7 stage_1_ack/Y {stage_1_ack A Y {constraint, loop}}}

test open-none {with every acknowledge arc disabled no loop is left open} -body {
    llength [loops::open_loops [loops::read_output $cut]]
} -result 0

test open-one-missing {with one disable missing its loop is left open, once per arc of stage 2} -body {
    set left [loops::open_loops [loops::read_output $open]]
    list [llength $left] [lindex $left 0 0]
} -result {2 stage_2_c/Q}

test open-loop-arc-only {an arc cut only by OpenSTA's own loop breaking does not count} -body {
    set text [string map {"stage_1_ack A Y constraint, loop" "stage_1_ack A Y loop"} $cut]
    llength [loops::open_loops [loops::read_output $text]]
} -result 1

test read-garbled-loop {an unread line in the loop list fails} -body {
    loops::read_output [string map {"  stage_3_c/A" "  stage_3_c A"} $cut]
} -returnCodes error -match glob -result {unread loop line*}

test read-garbled-arc {an unread disabled arc fails} -body {
    loops::read_output [string map {"stage_2_ack A Y constraint" "stage_2_ack"} $cut]
} -returnCodes error -result {unread disabled arc 'stage_2_ack'}

test read-no-end {output that stops before its end fails} -body {
    loops::read_output [string map {"loops: end" ""} $cut]
} -returnCodes error -result {OpenSTA's output stops before its end}

test read-count {a count that differs from the loops listed fails} -body {
    loops::read_output [string map {"There are 5 combinational" "There are 6 combinational"} $cut]
} -returnCodes error -result {OpenSTA counts 6 loops but lists 5}

test read-no-count {loops listed without OpenSTA's count line fail} -body {
    loops::read_output [string map {"Warning: There are 5 combinational loops in the design.\n" ""} $cut]
} -returnCodes error -result {loops listed without their count}

test read-error {an OpenSTA error fails} -body {
    loops::read_output [string map {"loops: disabled" "Error: cannot read sdc\nloops: disabled"} $cut]
} -returnCodes error -result {OpenSTA: Error: cannot read sdc}

test read-empty {empty output fails} -body {
    loops::read_output ""
} -returnCodes error -result {OpenSTA's output stops before its end}

test read-one-loop {a single loop is read} -body {
    set lines [split [string map {"There are 5 combinational loops" "There is 1 combinational loop"} $cut] \n]
    set first [lsearch -regexp $lines {^\s*-+$}]
    set disabled [lsearch -exact $lines "loops: disabled"]
    set result [loops::read_output [join [concat [lrange $lines 0 $first] [lrange $lines $disabled end]] \n]]
    llength [dict get $result loops]
} -result 1

test read-no-loops {an empty loop list fails} -body {
    loops::read_output [read_text [case_path loops none.txt]]
} -returnCodes error -result {OpenSTA lists no loops, but every handshake of the pipeline closes one}

# OpenSTA on the pipeline netlist

test sta-cut {the committed SDC cuts every loop of the netlist} -body {
    run_check --liberty $liberty --netlist $netlist --sdc $sdc --build [makeDirectory cut]
} -result {0 {loops: 7 found, 0 left open}}

test sta-one-missing {an SDC without the second disable fails} -body {
    set copy [makeFile [regsub -all -line {^set_disable_timing.*stage_2_ack.*$} [read_text $sdc] {}] one.sdc]
    run_check --liberty $liberty --netlist $netlist --sdc $copy --build [makeDirectory one]
} -result {1 {loops: 2 loops are not cut by the SDC}}

test sta-last-missing {an SDC without the disable of the drive-2 stage's loop fails} -body {
    set copy [makeFile [regsub -all -line {^set_disable_timing.*stage_4_ack.*$} [read_text $sdc] {}] last.sdc]
    run_check --liberty $liberty --netlist $netlist --sdc $copy --build [makeDirectory last]
} -result {1 {loops: 2 loops are not cut by the SDC}}

test sta-reset-stage-missing {an SDC without the disable of the loop through the reset stage's A fails} -body {
    set copy [makeFile [regsub -all -line {^set_disable_timing.*stage_3_ack.*$} [read_text $sdc] {}] reset.sdc]
    run_check --liberty $liberty --netlist $netlist --sdc $copy --build [makeDirectory reset]
} -result {1 {loops: 2 loops are not cut by the SDC}}

test sta-no-loops {a netlist without its acknowledge feedback fails} -body {
    set copy [makeFile [string map {".A(stage_2), .B(reset)" ".A(reset), .B(reset)" ".A(stage_3), .B(reset)" ".A(reset), .B(reset)"
                                    ".A(stage_4), .B(reset)" ".A(reset), .B(reset)" ".A(req_out), .Y(ack_4)" ".A(reset), .Y(ack_4)"} [read_text $netlist]] no_feedback.v]
    run_check --liberty $liberty --netlist $copy --sdc $sdc --build [makeDirectory none]
} -result {1 {loops: OpenSTA lists no loops, but every handshake of the pipeline closes one}}

test sta-missing-sdc {a missing SDC fails} -body {
    run_check --liberty $liberty --netlist $netlist --sdc [file join [temporaryDirectory] nosuch.sdc]
} -match glob -result {1 {loops: cannot read *nosuch.sdc}}

finish
