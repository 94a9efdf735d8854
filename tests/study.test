# Study bench: deck, charge search and figures

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root bench studylib.tcl]

set ::one_column [read_text [case_path study one_column.txt]]

proc figures_of {text {name cell}} {
    return [study::figures [study::read_log $text] $name]
}

proc near {value wanted tolerance} {
    return [expr {abs($value - $wanted) <= $tolerance}]
}

# Figures of one hand-written log

test figures-delays {delays in ps from the log's seconds} {
    set figures [figures_of $::one_column]
    list [dict get $figures a_rise_ps] [dict get $figures b_fall_ps]
} {200.0 350.0}

test figures-energy-rise {rise energy less leakage and the load's C V^2, greater arc (B)} {
    # 1.8 V * (22 fC - 1 nA * 3.5 ns) - 10 fF * 1.8 V^2 = 7.1937 fJ
    near [dict get [figures_of $::one_column] energy_rise_fJ] 7.1937 1e-4
} 1

test figures-energy-fall {fall energy keeps the load, greater arc (A)} {
    # 1.8 V * (10 fC - 1 nA * 3.5 ns) = 17.9937 fJ
    near [dict get [figures_of $::one_column] energy_fall_fJ] 17.9937 1e-4
} 1

test figures-energy-other-order {the greater energy follows the arcs when they swap} {
    set text [string map {"a_rise -2.0e-14" "a_rise -2.2e-14" "b_rise -2.2e-14" "b_rise -2.0e-14"
                          "a_fall -1.0e-14" "a_fall -0.8e-14" "b_fall -0.8e-14" "b_fall -1.0e-14"} $::one_column]
    set figures [figures_of $text]
    list [near [dict get $figures energy_rise_fJ] 7.1937 1e-4] [near [dict get $figures energy_fall_fJ] 17.9937 1e-4]
} {1 1}

test figures-write-greatest {write time is the slowest case} {
    dict get [figures_of $::one_column] write_ns
} 0.9

test figures-write-other-order {write time follows the slowest case when it moves} {
    set text [string map {"rise_b 9.0e-10" "rise_b 4.0e-10" "fall_b 5.0e-10" "fall_b 8.5e-10"} $::one_column]
    dict get [figures_of $text] write_ns
} 0.85

test figures-write-never {a write that never lands is the worst} {
    set text [string map {"fall_a 7.0e-10" "fall_a never"} $::one_column]
    dict get [figures_of $text] write_ns
} never

test figures-qcrit-least {critical charge is the least case's upper bound} {
    dict get [figures_of $::one_column] hold_qcrit_fC
} 2.506

test figures-qcrit-other-order {critical charge follows the least case when it moves} {
    set text [string map {"q1_a0b1 0 2.5 2.506 1" "q1_a0b1 0 6.0 6.006 1"
                          "q0_a0b1 0 5.0 5.006 1" "q0_a0b1 0 2.2 2.206 1"} $::one_column]
    dict get [figures_of $text] hold_qcrit_fC
} 2.206

test figures-qcrit-lowest {a flip at the search's lowest charge gives that charge} {
    set text [string map {"q0_a1b0 0 4.0 4.006 1" "q0_a1b0 1 0.05 0.056 1"} $::one_column]
    dict get [figures_of $text] hold_qcrit_fC
} 0.05

test figures-qcrit-no-bracket {a search with no flip up to its highest charge fails} {
    set text [string map {"q0_a1b0 0 4.0 4.006 1" "q0_a1b0 2 49.994 50 0"} $::one_column]
    list [catch {figures_of $text} message] [string match "*no flip up to 50*" $message]
} {1 1}

test figures-qcrit-not-again {a found charge that does not flip again fails} {
    set text [string map {"q1_a1b0 0 3.0 3.006 1" "q1_a1b0 0 3.0 3.006 0"} $::one_column]
    list [catch {figures_of $text} message] [string match "*did not flip again*" $message]
} {1 1}

test figures-charge-error {the source's integral is compared with the set charge} {
    # worst case q1_a0b1: 2.51 fC given for 2.506 fC set
    near [dict get [figures_of $::one_column] charge_error_pct] [expr {0.004 / 2.506 * 100}] 1e-6
} 1

# Broken logs must fail

test log-missing-end {a log without its last line fails} {
    set text [string map {"study: done" ""} $::one_column]
    list [catch {figures_of $text} message] [string match "*stops before the end*" $message]
} {1 1}

test log-missing-measure {a missing delay line fails} {
    regsub -line {^study: cell delay b_rise .*$} $::one_column {} text
    list [catch {figures_of $text} message] [string match "*no delay figure for b_rise*" $message]
} {1 1}

test log-garbled-number {an unreadable value fails} {
    set text [string map {"a_fall 3.0e-10" "a_fall 3.0e-1x"} $::one_column]
    list [catch {figures_of $text} message] [string match "*cannot read '3.0e-1x'*" $message]
} {1 1}

test log-short-line {a line with a field missing fails} {
    set text [string map {"supply a_rise -2.0e-14 -1.0e-9" "supply a_rise -2.0e-14"} $::one_column]
    list [catch {figures_of $text} message] [string match "*garbled study line*" $message]
} {1 1}

test log-twice {a case reported twice fails} {
    set text [string map {"study: done" "study: cell write fall_b 5.0e-10\nstudy: done"} $::one_column]
    list [catch {figures_of $text} message] [string match "*reported twice*" $message]
} {1 1}

test log-ngspice-error {an ngspice error line fails the log} {
    set text [string map {"study: done" "Error: d_cell_a_rise: no such vector\nstudy: done"} $::one_column]
    list [catch {figures_of $text} message] [string match "ngspice:*" $message]
} {1 1}

test log-missing-column {a column that the log does not hold fails} {
    list [catch {figures_of $::one_column other} message] [string match "*not in the log*" $message]
} {1 1}

test log-no-setup {a log without its setup line fails} {
    regsub -line {^study: setup .*$} $::one_column {} text
    list [catch {figures_of $text} message] [string match "*no setup line*" $message]
} {1 1}

test log-negative-write {a write time that is not positive fails} {
    set text [string map {"fall_b 5.0e-10" "fall_b -5.0e-10"} $::one_column]
    list [catch {figures_of $text} message] [string match "*write time is not positive*" $message]
} {1 1}

test log-negative-delay {a delay that is not positive fails} {
    set text [string map {"a_rise 2.0e-10" "a_rise -2.0e-10"} $::one_column]
    list [catch {figures_of $text} message] [string match "*not positive*" $message]
} {1 1}

test log-zero-delay {a zero delay fails} {
    set text [string map {"a_rise 2.0e-10" "a_rise 0"} $::one_column]
    list [catch {figures_of $text} message] [string match "*not positive*" $message]
} {1 1}

test log-small-delay {a delay of 0.5 ps is kept} {
    set text [string map {"a_rise 2.0e-10" "a_rise 5.0e-13"} $::one_column]
    dict get [figures_of $text] a_rise_ps
} 0.5

# The post step that signoff runs after the deck

proc post {path} {
    set status [catch {exec [info nameofexecutable] [file join $::project_root bench study.tcl] \
                           post --log $path < /dev/null 2>@1} output]
    return [list $status $output]
}

test post-figures {post prints every column's figures and each rival's delay ratio} {
    lassign [post [fixture_path study signoff_tt.txt]] status output
    list $status [regexp -line {^c2_conv_hold_qcrit_fC = 7\.68396$} $output] \
        [regexp -line {^c2_sym_write_ns = 0\.476161$} $output] \
        [regexp -line {^c2_weak_delay_ratio = 1\.1282$} $output] \
        [regexp -all -line {^\S+ = \S+$} $output]
} {0 1 1 1 45}

test post-ratio-hand {the weak cell's ratio is its B rise over maj3's: 304.365 / 269.789 ps} {
    lassign [post [fixture_path study signoff_tt.txt]] status output
    regexp -line {^c2_weak_delay_ratio = (\S+)$} $output -> ratio
    near $ratio [expr {304.365 / 269.789}] 1e-4
} 1

test post-missing-column {post fails on a log without the reference column} {
    set path [file join [temporaryDirectory] no_maj3.txt]
    set out [open $path w]
    foreach line [split [read_text [fixture_path study signoff_tt.txt]] \n] {
        if {![string match "study: maj3 *" $line]} {
            puts $out $line
        }
    }
    close $out
    lassign [post $path] status output
    file delete $path
    list $status [string match "*maj3: not in the log*" $output]
} {1 1}

test post-missing-log {post fails when the log is missing} {
    lindex [post [file join [temporaryDirectory] none.txt]] 0
} 1

# Runs a few at a time

test run-all-statuses {run_all accepts the listed exit statuses and reports the others} {
    set dir [file join [temporaryDirectory] runs]
    file mkdir $dir
    set runs {}
    foreach {name code statuses} {fine 0 0 allowed 2 {0 2} bad 3 0} {
        lappend runs [dict create name $name folder $dir command [list sh -c "echo $name; exit $code"] \
                          log $name.out statuses $statuses]
    }
    lappend runs [dict create name missing folder $dir command {nokit_no_such_program} log missing.out statuses 0]
    set problems [flow::run_all $runs 2 test]
    set text [read_text [file join $dir fine.out]]
    file delete -force $dir
    list [lsort [dict keys $problems]] [string trim $text]
} {{bad missing} fine}

# Search length and the deck's inputs

test steps-plan {0.05 to 50 fC within 0.01 fC takes 13 steps} {
    flow::bisection_steps 0.05 50 0.01
} 13

test steps-at-limit {a bracket of 1.28 halves to 0.01 in 7 steps} {
    flow::bisection_steps 1 2.28 0.01
} 7

test steps-past-limit {a bracket just past 1.28 needs an eighth step} {
    flow::bisection_steps 1 2.2801 0.01
} 8

test steps-bad {a bracket with its ends swapped fails} {
    catch {flow::bisection_steps 50 0.05 0.01}
} 1

test reference-no-resistor {a reference netlist with no resistor fails (R14)} {
    set text ".subckt sky130_fd_sc_hd__maj3_1 A B C VGND VNB VPB VPWR X\nC0 A B 1f\n.ends\n"
    list [catch {study::reference_text $text} message] [string match "*no resistor*" $message]
} {1 1}

test reference-renamed {the reference's subcircuit is renamed} {
    set text ".subckt sky130_fd_sc_hd__maj3_1 A B C VGND VNB VPB VPWR X\nR0 A B 1\n.ends\n"
    regexp -line {^\.subckt (\S+)} [study::reference_text $text] -> name
    set name
} study_maj3_1_rc

test reference-missing {a netlist without the reference's subcircuit fails} {
    catch {study::reference_text ".subckt other A\nR0 A 0 1\n.ends\n"}
} 1

test columns-unknown-set {an unknown netlist set fails} {
    catch {study::columns nokit}
} 1

test columns-signoff {the sign-off set holds the three cells and both references} {
    set names {}
    foreach column [study::columns signoff] {
        lappend names [dict get $column name]
    }
    set names
} {c2_weak c2_conv c2_sym maj3 maj3_conly}

# Charge search in ngspice, on behavioural cells with a hand-worked critical charge

proc toy_run {names} {
    set columns {}
    foreach name $names {
        lappend columns [study::column toy_$name study_toy_$name x1.qn hold]
    }
    set setup ".param vdd=1.8\n.include \"[case_path study toys.sp]\""
    set dir [file join [temporaryDirectory] toy_[join $names _]]
    file mkdir $dir
    set out [open [file join $dir deck.sp] w]
    puts $out [study::deck $columns $setup "" 1e-14]
    close $out
    puts "running the charge search on [join $names {, }]"
    set output [run_ngspice $dir deck.sp]
    file delete -force $dir
    return [study::read_log $output]
}

set ::toys [toy_run {low high fragile stiff}]

test search-q1-weaker {Q held high flips first: C * TH * VDD = 1 fF * 0.25 * 1.8 V} {
    near [dict get [study::figures $::toys toy_low] hold_qcrit_fC] 0.45 0.01
} 1

test search-q0-weaker {Q held low flips first: C * (1 - TH) * VDD = 1 fF * 0.25 * 1.8 V} {
    near [dict get [study::figures $::toys toy_high] hold_qcrit_fC] 0.45 0.01
} 1

test search-stronger-state {the stronger state needs C * 0.75 * VDD = 1.35 fC} {
    near [study::qcrit $::toys toy_low q0_a1b0] 1.35 0.01
} 1

test search-lowest {a cell that flips with the least charge gives 0.05 fC} {
    dict get [study::figures $::toys toy_fragile] hold_qcrit_fC
} 0.05

test search-no-flip {a cell that never flips fails its search} {
    list [catch {study::figures $::toys toy_stiff} message] [string match "*no bracket*" $message]
} {1 1}

test search-charge-integral {each source gives its set charge within 1 %} {
    expr {[dict get [study::figures $::toys toy_low] charge_error_pct] < 1.0}
} 1

# Arcs and writes in ngspice, on a cell whose B input is 1 ns slower than A

# Write the deck with the bench in this interpreter, or with a copy loaded in a child
proc slow_b_log {{bench ""}} {
    set columns [list [study::column toy_slow_b study_toy_slow_b qn {delay write}]]
    set setup ".param vdd=1.8\n.include \"[case_path study toys.sp]\""
    set command [list study::deck $columns $setup "" 1e-14]
    if {$bench eq ""} {
        set deck [{*}$command]
    } else {
        set child [interp create]
        $child eval [list source [file join $bench bench studylib.tcl]]
        set deck [$child eval $command]
        interp delete $child
    }
    set dir [file join [temporaryDirectory] toy_slow_b]
    file mkdir $dir
    flow::write_file [file join $dir deck.sp] $deck
    puts "running the arcs and writes on toy_slow_b"
    set output [run_ngspice $dir deck.sp]
    file delete -force $dir
    return [study::read_log $output]
}

# Which write cases take longer than 0.5 ns, in the order rise_a rise_b fall_a fall_b
proc slow_writes {log} {
    lmap case {rise_a rise_b fall_a fall_b} {
        expr {[lindex [study::entry $log toy_slow_b write $case] 0] > 0.5e-9}
    }
}

set ::slow_b_log [slow_b_log]
set ::slow_b [study::figures $::slow_b_log toy_slow_b]

test arcs-a-fast {the A arcs are the fast ones, under 0.2 ns} {
    expr {[dict get $::slow_b a_rise_ps] < 200 && [dict get $::slow_b a_fall_ps] < 200}
} 1

test arcs-b-slow {the B arcs carry the 1 ns RC: ln 2 * 1 ns = 0.69 ns, within 0.2 ns} {
    list [near [dict get $::slow_b b_rise_ps] 693 200] [near [dict get $::slow_b b_fall_ps] 693 200]
} {1 1}

test writes-b-last {the slowest write has B moving last, so it carries B's delay} {
    expr {[dict get $::slow_b write_ns] > 0.5}
} 1

test writes-labels {only the writes labelled with B last carry B's 1 ns RC} {
    slow_writes $::slow_b_log
} {0 1 0 1}

test writes-labels-swapped {a bench that swaps the write labels fails the label test} -body {
    set copy [patched_copy study_writes_swapped.patch {bench flow template}]
    puts "running toy_slow_b on a copy with study_writes_swapped.patch"
    set log [slow_b_log $copy]
    file delete -force $copy
    list [slow_writes $log] [expr {[dict get [study::figures $log toy_slow_b] write_ns] == [dict get $::slow_b write_ns]}]
} -result {{1 0 1 0} 1}

finish
