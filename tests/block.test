# Pipeline block tests

source [file join [file dirname [info script]] testlib.tcl]
set argv0 ""
source [file join $::project_root bench pipeline.tcl]

set ::work [makeDirectory block]
set ::testbench [case_path block pipeline_tb.v]
set ::pre_route [file join $::project_root block bacelle_pipeline.v]
set ::cells [lmap cell [flow::cells] {
    file join $::project_root verilog $cell.v
}]
set ::tokens 8

# A script that sources this file may set final_netlist to try a stand-in for the routed block
if {![info exists ::final_netlist]} {
    set ::final_netlist [file join $::project_root build block 6_final.v]
}

# Find the kit's models, the timing view with unit delay on its sequential primitives
proc kit_models {} {
    set folder [file join [flow::pdk_root] sky130A libs.ref sky130_fd_sc_hd verilog]
    set files [list [file join $folder primitives.v] [file join $folder sky130_fd_sc_hd.v]]
    foreach path $files {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    return $files
}

# Compile the testbench against one netlist and run it with parameter overrides. Returns
# the verdict: the passed line, the failure line, or what came instead of either.
proc run_testbench {name netlist args} {
    if {![file readable $netlist]} {
        error "cannot read $netlist"
    }
    set folder [file join $::work $name]
    file mkdir $folder
    set program [file join $folder pipeline.vvp]

    # Define USE_POWER_PINS when the netlist wires supplies to its cells
    set defines {}
    if {[regexp {\.VPWR\s*\(} [read_text $netlist]]} {
        lappend defines -DUSE_POWER_PINS
    }
    set parameters [list -Ppipeline_tb.tokens=$::tokens]
    foreach {key value} $args {
        lappend parameters -Ppipeline_tb.$key=$value
    }

    puts "block: $name: compiling against [file tail $netlist] [join $args]"
    if {[catch {exec iverilog -g2012 -gspecify -DUNIT_DELAY=#1 {*}$defines {*}$parameters \
                    -s pipeline_tb -o $program {*}[kit_models] {*}$::cells $netlist $::testbench \
                    < /dev/null 2>@1} output]} {
        error "iverilog failed on $netlist: $output"
    }
    if {[catch {exec vvp -n $program < /dev/null 2>@1} output]} {
        error "vvp failed: $output"
    }
    set out [open [file join $folder vvp.log] w]
    puts $out $output
    close $out
    set lines [regexp -all -inline -line {^pipeline: .*$} $output]
    foreach line $lines {
        puts "block: $name: $line"
    }
    set failed [lsearch -inline -glob $lines "pipeline: failed*"]
    if {$failed ne ""} {
        return $failed
    }
    set passed [lsearch -all -inline -exact $lines "pipeline: $::tokens tokens passed"]
    if {[llength $passed] == 1 && [regexp -line {\$finish called} $output]} {
        return [lindex $passed 0]
    }
    return "no verdict: [lrange [split [string trim $output] \n] end-2 end]"
}

# Longest bounded wait that a passing run reported, in ns
proc longest_wait {name netlist} {
    set verdict [run_testbench $name $netlist]
    if {$verdict ne "pipeline: $::tokens tokens passed"} {
        error "$name: $verdict"
    }
    set output [read_text [file join $::work $name vvp.log]]
    if {![regexp -line {^pipeline: longest wait (\S+) ns$} $output -> longest]} {
        error "$name: no longest wait in the output"
    }
    return $longest
}

# Write the pre-route netlist with one change into scratch
proc broken_netlist {name from to} {
    set text [read_text $::pre_route]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "the edit '$from' left the netlist unchanged"
    }
    set path [file join $::work $name.v]
    set out [open $path w]
    puts -nonewline $out $changed
    close $out
    return $path
}

proc case_log {name} {
    return [read_text [case_path block $name]]
}

proc fixture_log {name} {
    return [read_text [fixture_path block $name]]
}

# Judge a log and give its problems only
proc log_problems {text} {
    return [lindex [pipeline::judge [pipeline::read_log $text]] 1]
}

# Verilog, before and after routing

test pre-route {tokens pass the pre-route netlist under both four-phase ends} -body {
    run_testbench pre_route $::pre_route
} -result "pipeline: $::tokens tokens passed"

test post-route {tokens pass the routed netlist} -body {
    if {![file exists $::final_netlist]} {
        error "$::final_netlist is missing; make block writes it"
    }
    run_testbench post_route $::final_netlist
} -result "pipeline: $::tokens tokens passed"

# Verilog runs that must fail

# Stage 2 then follows its input without waiting for stage 3, because the cell models switch
# on a zero-width agreement of A and B and the kit's nor2 has no delay. Tokens are lost, and
# the run fails when fewer come out than went in.
test broken-acknowledge {stage 2 acknowledged by stage 1 instead of stage 3 loses tokens} -body {
    set path [broken_netlist wrong_ack {.A(stage_3), .B(reset), .Y(ack_2)} {.A(ack_out), .B(reset), .Y(ack_2)}]
    run_testbench wrong_ack $path
} -match glob -result "pipeline: failed at * ns: * of $::tokens tokens out, then none within 50.000 ns"

test broken-reset {stage 4 without reset on its acknowledge is left unknown} -body {
    set path [broken_netlist no_reset {.A(ack_in), .B(reset), .Y(ack_4)} {.A(ack_in), .B(1'b0), .Y(ack_4)}]
    run_testbench no_reset $path
} -result "pipeline: failed at 10.000 ns: reset left ack_out 0 and req_out x"

test limit-just-past {a limit 1 ps under the longest wait fails, 1 ps over it passes} -body {
    set longest [longest_wait limit $::pre_route]
    list [run_testbench limit_under $::pre_route limit [format %.3f [expr {$longest - 0.001}]]] \
        [run_testbench limit_over $::pre_route limit [format %.3f [expr {$longest + 0.001}]]]
} -match glob -result [list "pipeline: failed at * ns: * within * ns*" "pipeline: $::tokens tokens passed"]

# ngspice bench

test deck-copies {the deck holds sixteen copies, each with its start state set on Q and QN} -body {
    set deck [pipeline::deck /x/models.lib {/x/a.spice /x/b.spice}]
    list [regexp -all -line {^X} $deck] [regexp -all -line {^\.ic } $deck] \
        [regexp -line {^\.ic v\(ack_out_s1010\)=1\.8 v\(xs1_s1010\.qn\)=0\.0 v\(stage_2_s1010\)=0\.0 v\(xs2_s1010\.qn\)=1\.8 v\(stage_3_s1010\)=1\.8 v\(xs3_s1010\.qn\)=0\.0 v\(req_out_s1010\)=0\.0 v\(xs4_s1010\.qn\)=1\.8$} $deck] \
        [regexp -line {^\.lib "/x/models.lib" tt$} $deck] [regexp -line {^\.temp 27$} $deck] \
        [regexp -all {echo "pipeline: done"} $deck]
} -result {128 16 1 1 1 1}

test deck-last-stage {the drive-2 cell drives req_out and is acknowledged by ack_in} -body {
    set deck [pipeline::deck /x/models.lib {/x/a.spice /x/b.spice}]
    list [regexp -line {^Xs4_s0110 stage_3_s0110 ack_4_s0110 req_out_s0110 vpwr 0 vpwr 0 bacelle__c2_conv_2$} $deck] \
        [regexp -line {^Xa4_s0110 ack_in_s0110 reset 0 0 vpwr vpwr ack_4_s0110 sky130_fd_sc_hd__nor2_1$} $deck] \
        [regexp -line {^Xa3_s0110 req_out_s0110 reset } $deck]
} -result {1 1 1}

test ngspice-run {every start state clears under reset and one token passes} -body {
    puts "block: running bench/pipeline.tcl, about 95 s"
    set status [catch {exec [info nameofexecutable] [file join $::project_root bench pipeline.tcl] \
                           --build [file join $::work spice] < /dev/null 2>@1} output]
    puts $output
    list $status [llength [regexp -all -line -inline {^pipeline: [01]{4} } $output]] \
        [regexp -line {^pipeline: every start state clears under reset and passes one token} $output]
} -result {0 16 1}

# Arrival time of a rising req_in at one output from OpenSTA and the typical Liberty, in ns.
# The bench's 0.1 ns ramp is 0.06 ns between 20 and 80 %.
proc sta_arrival {output} {
    set script [makeFile [join [list \
        "read_liberty [file join $::env(FLOW_HOME) platforms sky130hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]" \
        "read_liberty [file join $::project_root lib bacelle__tt_027C_1v80.lib]" \
        "read_verilog $::pre_route" "link_design bacelle_pipeline" \
        "read_sdc [file join $::project_root block constraint.sdc]" \
        "set_input_transition 0.06 \[get_ports req_in\]" \
        "set_case_analysis 0 \[get_ports reset\]" "set_case_analysis 0 \[get_ports ack_in\]" \
        "report_checks -rise_from \[get_ports req_in\] -to \[get_ports $output\] -unconstrained -digits 4"] \n] arrival.sta]
    set text [exec sta -no_init -no_splash -exit $script < /dev/null 2>@1]
    if {![regexp -line {^\s*([0-9.]+)\s+data arrival time} $text -> arrival]} {
        error "no arrival time from OpenSTA: $text"
    }
    return $arrival
}

test sta-delays {the ngspice token's delays agree with OpenSTA on the Liberty within 5 %} -body {
    set log [pipeline::read_log [read_text [file join $::work spice pipeline.log]]]
    lassign [pipeline::entry $log s0000 delay] to_ack to_req
    set result {}
    foreach output {ack_out req_out} seconds [list $to_ack $to_req] {
        set sta [sta_arrival $output]
        set ratio [expr {$seconds * 1e9 / $sta}]
        puts [format "block: req_in to %s: ngspice %.4f ns, OpenSTA %.4f ns, ratio %.4f" \
                  $output [expr {$seconds * 1e9}] $sta $ratio]
        lappend result [expr {$ratio > 0.95 && $ratio < 1.05}]
    }
    set result
} -result {1 1}

test bad-option {an unknown option fails with the usage} -body {
    set status [catch {exec [info nameofexecutable] [file join $::project_root bench pipeline.tcl] \
                           --corner ss < /dev/null 2>@1} output]
    list $status [string match "pipeline: bad option '--corner'\nusage: tclsh bench/pipeline.tcl*" $output]
} -result {1 1}

# Log reading

test log-passed {a whole log reads into sixteen states and no problems} -body {
    set log [pipeline::read_log [fixture_log passed.txt]]
    lassign [pipeline::judge $log] figures problems
    list [dict size $figures] $problems [dict get $log setup vdd] \
        [format %.4f [lindex [dict get $figures s1010 delays] 1]]
} -result {16 {} 1.8 0.7547}

test log-missing {a state without its settle line fails} -body {
    pipeline::judge [pipeline::read_log [case_log missing.txt]]
} -returnCodes error -result {s0011: no settle figures in the log}

test log-garbled {a level that is not a number fails} -body {
    pipeline::read_log [case_log garbled.txt]
} -returnCodes error -match glob -result {*cannot read '3.09334E-07x' as a number}

test log-ngspice-error {an ngspice error line fails} -body {
    pipeline::read_log [case_log error.txt]
} -returnCodes error -match glob -result {ngspice: Error: measure  s2_s0010*}

test log-no-end {a log that stops early fails} -body {
    pipeline::read_log [case_log no_end.txt]
} -returnCodes error -result {the log stops before its end}

test log-empty-field {a measure that ngspice left empty fails} -body {
    pipeline::read_log [string map {"s1000 reach 1.8 1.8" "s1000 reach 1.8 "} [fixture_log passed.txt]]
} -returnCodes error -result {garbled line 'pipeline: s1000 reach 1.8'}

# Judging at the limits

test settle-just-past {a stage at 0.181 V under reset fails, at 0.179 V it passes} -body {
    set text [fixture_log passed.txt]
    set line "s0011 settle 2.95566E-07 8.5817E-07 6.25847E-07 2.92621E-07"
    list [log_problems [string map [list $line "s0011 settle 2.95566E-07 8.5817E-07 6.25847E-07 0.181"] $text]] \
        [log_problems [string map [list $line "s0011 settle 2.95566E-07 8.5817E-07 6.25847E-07 0.179"] $text]]
} -result {{{start 0011: req_out at 0.181 V under reset, not below 0.180 V}} {}}

test reach-just-past {req_out at 1.619 V at the bound fails, at 1.621 V it passes} -body {
    set text [fixture_log passed.txt]
    list [log_problems [string map {"s1100 reach 1.8 1.8" "s1100 reach 1.8 1.619"} $text]] \
        [log_problems [string map {"s1100 reach 1.8 1.8" "s1100 reach 1.8 1.621"} $text]]
} -result {{{start 1100: 10 ns after req_in, ack_out is at 1.800 V and req_out at 1.619 V, not both above 1.620 V}} {}}

test start-not-set {a start state that did not take fails, since the case would test nothing} -body {
    log_problems [string map {"s1010 start 1.8 0 1.8 0" "s1010 start 1.8 0 0 0"} [fixture_log passed.txt]]
} -result {{start 1010: stage_3 starts at 0.000 V, not at 1.800 V}}

finish
