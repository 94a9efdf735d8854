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

# Read the two session logs of a passing run, with one change in each, and join them
proc passed_log {{edit {}}} {
    return [pipeline::join_logs [lmap name {passed.txt passed_2.txt} {
        pipeline::read_log [string map $edit [fixture_log $name]]
    }]]
}

# Judge the passing run with one change and give its problems only
proc log_problems {edit} {
    return [lindex [pipeline::judge [passed_log $edit]] 1]
}

# Join the session logs that the ngspice run left
proc bench_log {} {
    set paths [lsort [glob -directory [file join $::work spice] session_*/pipeline.log]]
    return [pipeline::join_logs [lmap path $paths {pipeline::read_log [read_text $path]}]]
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

test broken-reset {stage 5 without reset on its acknowledge is left unknown} -body {
    set path [broken_netlist no_reset {.A(ack_in), .B(reset), .Y(ack_5)} {.A(ack_in), .B(1'b0), .Y(ack_5)}]
    run_testbench no_reset $path
} -result "pipeline: failed at 10.000 ns: reset left ack_out 0 and req_out x"

test broken-reset-pin {stage 4 with its RESET_B tied high is left unknown} -body {
    set path [broken_netlist reset_pin_high {.RESET_B(reset_b)} {.RESET_B(1'b1)}]
    run_testbench reset_pin_high $path
} -result "pipeline: failed at 10.000 ns: reset left stage_4 x"

# With A and B both high when RESET_B rises, the reset cell sets. Tying stage 4's A high
# breaks the release rule that the cleared stage 3 keeps in the real netlist.
test broken-release {stage 4 released with A and B high rises with no token sent} -body {
    set path [broken_netlist release_high {.A(stage_3), .B(ack_4)} {.A(1'b1), .B(ack_4)}]
    run_testbench release_high $path
} -match glob -result "pipeline: failed at 1?.* ns: stage_4 went to 1 after reset with no token sent"

test limit-just-past {a limit 1 ps under the longest wait fails, 1 ps over it passes} -body {
    set longest [longest_wait limit $::pre_route]
    list [run_testbench limit_under $::pre_route limit [format %.3f [expr {$longest - 0.001}]]] \
        [run_testbench limit_over $::pre_route limit [format %.3f [expr {$longest + 0.001}]]]
} -match glob -result [list "pipeline: failed at * ns: * within * ns*" "pipeline: $::tokens tokens passed"]

# ngspice bench

test deck-copies {the deck holds 32 copies, each with its start state set on Q and QN} -body {
    set deck [pipeline::deck /x/models.lib {/x/a.spice /x/b.spice}]
    list [regexp -all -line {^X} $deck] [regexp -all -line {^\.ic } $deck] \
        [regexp -line {^\.ic v\(ack_out_s10100\)=1\.8 v\(xs1_s10100\.qn\)=0\.0 v\(stage_2_s10100\)=0\.0 v\(xs2_s10100\.qn\)=1\.8 v\(stage_3_s10100\)=1\.8 v\(xs3_s10100\.qn\)=0\.0 v\(stage_4_s10100\)=0\.0 v\(xs4_s10100\.qn\)=1\.8 v\(req_out_s10100\)=0\.0 v\(xs5_s10100\.qn\)=1\.8$} $deck] \
        [regexp -line {^\.lib "/x/models.lib" tt$} $deck] [regexp -line {^\.temp 27$} $deck] \
        [regexp -all {echo "pipeline: done"} $deck]
} -result {352 32 1 1 1 1}

test deck-last-stage {the drive-2 cell drives req_out and is acknowledged by ack_in} -body {
    set deck [pipeline::deck /x/models.lib {/x/a.spice /x/b.spice}]
    list [regexp -line {^Xs5_s01100 stage_4_s01100 ack_5_s01100 req_out_s01100 vpwr 0 vpwr 0 bacelle__c2_conv_2$} $deck] \
        [regexp -line {^Xa5_s01100 ack_in_s01100 reset 0 0 vpwr vpwr ack_5_s01100 sky130_fd_sc_hd__nor2_1$} $deck] \
        [regexp -line {^Xa4_s01100 req_out_s01100 0 0 } $deck]
} -result {1 1 1}

test deck-reset-stage {the reset cell takes the inverted reset on RESET_B and an inverter of req_out as its acknowledge} -body {
    set deck [pipeline::deck /x/models.lib {/x/a.spice /x/b.spice}]
    list [regexp -line {^Xs4_s00110 stage_3_s00110 ack_4_s00110 reset_b_4_s00110 stage_4_s00110 vpwr 0 vpwr 0 bacelle__c2_conv_reset_1$} $deck] \
        [regexp -line {^Xr4_s00110 reset 0 0 vpwr vpwr reset_b_4_s00110 sky130_fd_sc_hd__inv_1$} $deck] \
        [regexp -line {^Xa4_s00110 req_out_s00110 0 0 vpwr vpwr ack_4_s00110 sky130_fd_sc_hd__inv_1$} $deck] \
        [regexp -all -line {^Xa4_\S+ \S+ reset } $deck] [regexp -all -line {^Xr} $deck]
} -result {1 1 1 0 32}

test deck-unknown-clear {a stage whose way to clear is unknown fails} -body {
    set saved $pipeline::stages
    set pipeline::stages [string map {"stage_4 pin" "stage_4 pins"} $saved]
    set status [catch {pipeline::deck /x/models.lib {/x/a.spice}} result]
    set pipeline::stages $saved
    list $status $result
} -result {1 {stage 4: unknown way to clear 'pins'}}

test deck-shares {two sessions share the start states, each state once} -body {
    set shares [pipeline::shares]
    set deck [pipeline::deck /x/models.lib {/x/a.spice} [lindex $shares 1]]
    list [lmap share $shares {llength $share}] \
        [expr {[lsort [concat {*}$shares]] eq [lsort [pipeline::states]]}] \
        [regexp -all -line {^\.ic } $deck] [regexp -line {^\.ic v\(ack_out_s10000\)} $deck] \
        [regexp -line {^\.ic v\(ack_out_s01111\)} $deck] \
        [regexp -line {^bacelle pipeline: 16 start states at } $deck]
} -result {{16 16} 1 16 1 0 1}

test ngspice-run {every start state clears under reset, stays low after release and passes one token} -body {
    puts "block: running bench/pipeline.tcl, two sessions at once, about 110 s"
    set status [catch {exec [info nameofexecutable] [file join $::project_root bench pipeline.tcl] \
                           --build [file join $::work spice] < /dev/null 2>@1} output]
    puts $output
    list $status [llength [regexp -all -line -inline {^pipeline: [01]{5} } $output]] \
        [regexp -line {^pipeline: every start state clears under reset and passes one token} $output]
} -result {0 32 1}

# Stage 4 released with A and B high sets, so its output rises with req_in still low. The deck
# holds req_in low throughout, so that no delay is measured on a broken pipeline.
test ngspice-release-broken {the bench fails a reset stage released with A high} -body {
    set deck [pipeline::deck [flow::models] [pipeline::netlists] s00000]
    set broken [string map {"Xs4_s00000 stage_3_s00000 " "Xs4_s00000 vpwr "} $deck]
    regsub -line {^Vreq req_in 0 .*$} $broken {Vreq req_in 0 0} broken
    if {$broken eq $deck || ![regexp -line {^Vreq req_in 0 0$} $broken]} {
        error "the edits left the deck unchanged"
    }
    set folder [file join $::work release_high]
    file mkdir $folder
    flow::write_file [file join $folder pipeline.sp] $broken
    puts "block: running a one-state deck with stage 4's A on the supply"
    set ::env(OMP_NUM_THREADS) 1
    set output [run_ngspice $folder pipeline.sp]
    flow::write_file [file join $folder pipeline.log] $output
    lassign [pipeline::judge [pipeline::read_log $output] s00000] figures problems
    foreach problem $problems {
        puts "block: $problem"
    }
    lsearch -all -inline -glob $problems "start 00000: stage_4 reached *"
} -match glob -result {{start 00000: stage_4 reached 1.* V after reset fell with req_in low, not below 0.180 V}}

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
    lassign [pipeline::entry [bench_log] s00000 delay] to_ack to_req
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

test log-passed {the two session logs read into 32 states and no problems} -body {
    set log [passed_log]
    lassign [pipeline::judge $log] figures problems
    list [dict size $figures] $problems [dict get $log setup vdd] \
        [format %.4f [lindex [dict get $figures s10100 delays] 1]]
} -result {32 {} 1.8 0.9794}

test log-missing {a state without its settle line fails} -body {
    pipeline::judge [pipeline::join_logs [list [pipeline::read_log [case_log missing.txt]] \
                                             [pipeline::read_log [fixture_log passed_2.txt]]]]
} -returnCodes error -result {s00011: no settle figures in the log}

test log-garbled {a level that is not a number fails} -body {
    pipeline::read_log [case_log garbled.txt]
} -returnCodes error -match glob -result {*cannot read '3.0951E-07x' as a number}

test log-ngspice-error {an ngspice error line fails} -body {
    pipeline::read_log [case_log error.txt]
} -returnCodes error -match glob -result {ngspice: Error: measure  s2_s00010*}

test log-no-end {a log that stops early fails} -body {
    pipeline::read_log [case_log no_end.txt]
} -returnCodes error -result {the log stops before its end}

test log-empty-field {a measure that ngspice left empty fails} -body {
    pipeline::read_log [string map {"s10000 reach 1.8 1.8" "s10000 reach 1.8 "} [fixture_log passed_2.txt]]
} -returnCodes error -result {garbled line 'pipeline: s10000 reach 1.8'}

test log-one-session {one session's log alone lacks the other half of the states} -body {
    pipeline::judge [pipeline::read_log [fixture_log passed.txt]]
} -returnCodes error -result {s10000: no start figures in the log}

test log-twice {a state reported by two sessions fails} -body {
    set log [pipeline::read_log [fixture_log passed.txt]]
    pipeline::join_logs [list $log $log]
} -returnCodes error -result {s00000 is reported by two sessions}

test log-setups-differ {sessions that report different setups fail} -body {
    pipeline::join_logs [list [pipeline::read_log [fixture_log passed.txt]] \
        [pipeline::read_log [string map {"setup 1.80 10.0 10.0" "setup 1.80 10.0 12.0"} [fixture_log passed_2.txt]]]]
} -returnCodes error -result {the sessions report different setups: 'vdd 1.8 settle 10.0 bound 10.0' and 'vdd 1.8 settle 10.0 bound 12.0'}

# Judging at the limits

test settle-just-past {a stage at 0.181 V under reset fails, at 0.179 V it passes} -body {
    set line "s00011 settle 2.95566E-07 2.96959E-07 8.23039E-07 2.6071E-07 2.92483E-07"
    list [log_problems [list $line "s00011 settle 2.95566E-07 2.96959E-07 8.23039E-07 2.6071E-07 0.181"]] \
        [log_problems [list $line "s00011 settle 2.95566E-07 2.96959E-07 8.23039E-07 2.6071E-07 0.179"]]
} -result {{{start 00011: req_out at 0.181 V under reset, not below 0.180 V}} {}}

test reach-just-past {req_out at 1.619 V at the bound fails, at 1.621 V it passes} -body {
    list [log_problems {"s11000 reach 1.8 1.8" "s11000 reach 1.8 1.619"}] \
        [log_problems {"s11000 reach 1.8 1.8" "s11000 reach 1.8 1.621"}]
} -result {{{start 11000: 10 ns after req_in, ack_out is at 1.800 V and req_out at 1.619 V, not both above 1.620 V}} {}}

test start-not-set {a start state that did not take fails, since the case would test nothing} -body {
    log_problems {"s10100 start 1.8 0 1.8 0 0" "s10100 start 1.8 0 0 0 0"}
} -result {{start 10100: stage_3 starts at 0.000 V, not at 1.800 V}}

test quiet-just-past {stage 4 at 0.181 V after the release of reset fails, at 0.179 V it passes} -body {
    set line "s00000 quiet 0.0149604 0.0218403 0.0126809 0.0110086 0.00433273"
    list [log_problems [list $line "s00000 quiet 0.0149604 0.0218403 0.0126809 0.181 0.00433273"]] \
        [log_problems [list $line "s00000 quiet 0.0149604 0.0218403 0.0126809 0.179 0.00433273"]]
} -result {{{start 00000: stage_4 reached 0.181 V after reset fell with req_in low, not below 0.180 V}} {}}

test quiet-missing {a state without its quiet line fails} -body {
    if {![regsub -line {^pipeline: s00110 quiet .*$} [fixture_log passed.txt] {} text]} {
        error "no quiet line of s00110 in the fixture"
    }
    pipeline::judge [pipeline::join_logs [list [pipeline::read_log $text] \
                                             [pipeline::read_log [fixture_log passed_2.txt]]]]
} -returnCodes error -result {s00110: no quiet figures in the log}

finish
