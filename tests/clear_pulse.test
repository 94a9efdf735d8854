# RESET_B pulse width bench: Liberty, pulses, log judging and a run at tt

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root bench clear_pulselib.tcl]

set ::command [file join $::project_root bench clear_pulse.tcl]
set ::trimmed [case_path clear_pulse trimmed.lib]
set ::log [read_text [case_path clear_pulse log.txt]]

# Run clear_pulse.tcl from the project root, as signoff and make run it
proc bench_command {args} {
    set here [pwd]
    cd $::project_root
    set status [catch {exec [info nameofexecutable] $::command {*}$args < /dev/null 2>@1} output]
    cd $here
    return [list $status $output]
}

proc near {value wanted tolerance} {
    return [expr {abs($value - $wanted) <= $tolerance}]
}

# Replace text that must be there, so that an edit cannot miss silently
proc edited {text args} {
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "'$old' is not in the text"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# Drop the lines that match a pattern
proc without {text pattern} {
    set kept [lsearch -all -inline -not -regexp [split $text \n] $pattern]
    if {[llength $kept] == [llength [split $text \n]]} {
        error "no line matches '$pattern'"
    }
    return [join $kept \n]
}

# Liberty files

proc liberty_summary {path} {
    set figures [clear_pulse::liberty_figures $path]
    list [llength [dict get $figures transitions]] [llength [dict get $figures widths]] \
        [dict get $figures max_capacitance] [llength [dict get $figures loads]] [llength [dict get $figures used_loads]]
}

test liberty-tt {the shipped tt Liberty gives 7 transitions, 7 widths, max_capacitance and 7 loads} {
    liberty_summary [file join $::project_root lib bacelle__tt_027C_1v80.lib]
} {7 7 0.1556496 7 7}

test liberty-ss {the shipped ss Liberty gives 7 transitions, 7 widths, max_capacitance and 7 loads} {
    liberty_summary [file join $::project_root lib bacelle__ss_n40C_1v60.lib]
} {7 7 0.2479653 7 7}

test liberty-tt-values {the cut-down tt case's table ends and its supply and temperature} {
    set figures [clear_pulse::liberty_figures $::trimmed]
    list [lindex [dict get $figures transitions] 0] [lindex [dict get $figures transitions] end] \
        [lindex [dict get $figures widths] 0] [lindex [dict get $figures widths] end] \
        [lindex [dict get $figures used_loads] 0] [dict get $figures vdd] [dict get $figures temperature]
} {0.01 1.5 0.129652 0.762108 0.0005 1.8 27.0}

test liberty-trimmed {the cut-down case reads like the file it was cut from} {
    liberty_summary $::trimmed
} {7 7 0.1556496 7 7}

proc liberty_error {name pattern} {
    set status [catch {clear_pulse::liberty_figures [case_path clear_pulse $name]} message]
    list $status [string match $pattern $message]
}

test liberty-no-group {a Liberty without the min_pulse_width group fails} {
    liberty_error no_pulse_group.lib "*no_pulse_group.lib: *no min_pulse_width timing group on RESET_B*"
} {1 1}

test liberty-garbled {a garbled values line fails} {
    liberty_error garbled_values.lib "*'O.21765' is not a number*"
} {1 1}

test liberty-short-loads {a load index that stops below max_capacitance fails} {
    liberty_error short_loads.lib "*load index stops at 0.1556496 pF, below max_capacitance 0.2 pF*"
} {1 1}

test liberty-missing {a missing file fails} {
    liberty_error nokit.lib "*cannot read*nokit.lib*"
} {1 1}

# Write the trimmed case with one edit into the scratch folder
proc edited_liberty {name args} {
    set path [file join [temporaryDirectory] $name]
    flow::write_file $path [edited [read_text $::trimmed] {*}$args]
    return $path
}

test liberty-loads-over {loads above max_capacitance are left out, so 0.1 pF keeps six} {
    set path [edited_liberty over.lib "max_capacitance : 0.1556496;" "max_capacitance : 0.1;"]
    set figures [clear_pulse::liberty_figures $path]
    file delete $path
    list [llength [dict get $figures used_loads]] [lindex [dict get $figures used_loads] end] \
        [llength [clear_pulse::plan $figures]]
} {6 0.05978859 84}

test liberty-no-max {a Q pin without max_capacitance fails} {
    set path [edited_liberty no_max.lib "max_capacitance : 0.1556496;" ""]
    set status [catch {clear_pulse::liberty_figures $path} message]
    file delete $path
    list $status [string match "*no max_capacitance*" $message]
} {1 1}

test liberty-short-values {a values line one width short fails} {
    set path [edited_liberty short.lib "0.496706, 0.762108\")" "0.496706\")"]
    set status [catch {clear_pulse::liberty_figures $path} message]
    file delete $path
    list $status [string match "*holds 6 values, not 7*" $message]
} {1 1}

test liberty-template-variable {a pulse template indexed by anything but the transition fails} {
    set path [edited_liberty variable.lib "variable_1 : related_pin_transition;" "variable_1 : constrained_pin_transition;"]
    set status [catch {clear_pulse::liberty_figures $path} message]
    file delete $path
    list $status [string match "*indexes 'constrained_pin_transition', not related_pin_transition*" $message]
} {1 1}

test liberty-condition {a Liberty for another supply does not pass as the condition's} {
    set figures [clear_pulse::liberty_figures $::trimmed]
    list [catch {clear_pulse::check_condition $figures 1.8 27} message] \
        [catch {clear_pulse::check_condition $figures 1.6 27} message] [string match "*not 1.6 V and 27 C*" $message] \
        [catch {clear_pulse::check_condition $figures 1.8 -40} message]
} {0 1 1 1}

# Margin: 5 % of the width, or 2 ps where 5 % is less

test margin-share {a 100 ps width gets 5 %, 5 ps, over the 2 ps floor} {
    format %.6f [clear_pulse::applied 0.1]
} 0.105000

test margin-floor {a 30 ps width gets the 2 ps floor, over its 1.5 ps share} {
    format %.6f [clear_pulse::applied 0.03]
} 0.032000

test margin-tie {at 40 ps both give 2 ps} {
    format %.6f [clear_pulse::applied 0.04]
} 0.042000

# Pulse points against hand geometry. A trapezoid at 1 ns with a 0.2 ns ramp and 0.5 ns
# width: down at 1.2 ns, up from 1.5 ns, back at 1.7 ns, 50 % crossings at 1.1 and 1.6 ns.
# A triangle with a 0.25 ns ramp and 0.1 ns width: tip at (0.1 + 0.25) / 2 = 0.175 ns
# after the start, at 1 - 0.175 / 0.25 = 0.3 of the supply, back at 1.35 ns, 50 %
# crossings at 1.125 and 1.225 ns.

proc rounded {points} {
    lmap value $points {format %.6g $value}
}

test points-trapezoid {a width over the ramp gives a flat bottom at 0 V} {
    rounded [clear_pulse::pulse_points 1 0.2 0.5]
} {0 1 1 1 1.2 0 1.5 0 1.7 1}

test points-trapezoid-width {the trapezoid is 0.5 ns wide at 50 %} {
    format %.6f [clear_pulse::crossing_width [clear_pulse::pulse_points 1 0.2 0.5] 0.5]
} 0.500000

test points-triangle {a width under the ramp gives a triangle with its tip at 0.3 of the supply} {
    rounded [clear_pulse::pulse_points 1 0.25 0.1]
} {0 1 1 1 1.175 0.3 1.35 1}

test points-triangle-width {the triangle is 0.1 ns wide at 50 %} {
    format %.6f [clear_pulse::crossing_width [clear_pulse::pulse_points 1 0.25 0.1] 0.5]
} 0.100000

test points-at-ramp {a width equal to the ramp reaches 0 V in a single point} {
    rounded [clear_pulse::pulse_points 1 0.2 0.2]
} {0 1 1 1 1.2 0 1.4 1}

test points-bad {a pulse of no width fails} {
    catch {clear_pulse::pulse_points 1 0.2 0}
} 1

test pwl-levels {the source writes the supply as {vdd}, and the triangle's tip as a share of it} {
    clear_pulse::pwl rb x [clear_pulse::pulse_points 1 0.25 0.1]
} {Vrb x 0 pwl(0n {vdd} 1n {vdd} 1.175n {vdd*0.3} 1.35n {vdd})}

# The same pulses in ngspice beside pulse::alter's, which pads the flat bottom by 0.1 ps

proc shapes {pulses} {
    set lines [list "RESET_B pulse shapes" ".param vdd=1.8"]
    foreach {name ramp width} $pulses {
        lappend lines [clear_pulse::pwl $name $name [clear_pulse::pulse_points 1 $ramp $width]] "R$name $name 0 1k" \
            "Va$name a$name 0 pwl(0 1.8 1 1.8)" "Ra$name a$name 0 1k"
    }
    lappend lines ".control" "let vrun = 1.8"
    foreach {name ramp width} $pulses {
        lappend lines {*}[pulse::alter $name [expr {$width * 1e-9}] va$name 1 $ramp vrun]
    }
    lappend lines "tran 1p 3n 0 1p"
    foreach {name ramp width} $pulses {
        foreach node [list $name a$name] {
            lappend lines "meas tran w_$node trig v($node) val=0.9 fall=1 targ v($node) val=0.9 rise=1" \
                "meas tran m_$node min v($node)"
        }
        lappend lines "echo \"shape: $name \$&w_$name \$&m_$name \$&w_a$name \$&m_a$name\""
    }
    lappend lines "echo \"shape: done\"" ".endc" ".end" ""
    set dir [file join [temporaryDirectory] shapes]
    file mkdir $dir
    flow::write_file [file join $dir deck.sp] [join $lines \n]
    puts "running the pulse shapes in ngspice"
    set output [run_ngspice $dir deck.sp]
    file delete -force $dir
    set found [dict create]
    foreach entry [flow::tagged_lines $output shape] {
        set values [lassign [lindex $entry 1] name]
        dict set found $name [lmap value $values {flow::number $value $name}]
    }
    return $found
}

test shapes-ngspice {in ngspice both shapes are as wide as asked within 0.05 ps, reach their floor within 5 mV, and pulse::alter's are 0.1 ps wider} {
    set found [shapes {trapezoid 0.2 0.5 triangle 0.25 0.1}]
    set misses {}
    foreach {name width floor} {trapezoid 500 0 triangle 100 0.54} {
        lassign [dict get $found $name] ours lowest theirs their_lowest
        set ours [expr {$ours * 1e12}]
        set theirs [expr {$theirs * 1e12}]
        if {![near $ours $width 0.05] || ![near $lowest $floor 0.005] || ![near $theirs [expr {$width + 0.1}] 0.05]
                || ![near $their_lowest $floor 0.005]} {
            lappend misses [format "%s: %.3f ps to %.3f V, pulse::alter %.3f ps to %.3f V" $name $ours $lowest \
                                $theirs $their_lowest]
        }
    }
    set misses
} {}

# Plan and deck, from the cut-down tt case, whose table stays as it was cut

set ::tt_figures [clear_pulse::liberty_figures $::trimmed]
set ::tt_plan [clear_pulse::plan $::tt_figures]

test plan-cases {the plan holds 2 states, 7 transitions and 7 loads} {
    list [llength $::tt_plan] [lsort -unique [lmap case $::tt_plan {dict get $case state}]] \
        [llength [lsort -unique [lmap case $::tt_plan {dict get $case k}]]] \
        [llength [lsort -unique [lmap case $::tt_plan {dict get $case load}]]]
} {98 {a0b1 a1b0} 7 7}

test plan-case {transition index 3 at 8.821836 fF from a0b1: the table's 217.65 ps plus 5 %, and a 0.204 ns ramp} {
    set case [lsearch -inline -index 1 $::tt_plan a0b1_k3_l3]
    list [dict get $case transition] [format %.7f [dict get $case width]] [format %.6f [dict get $case ramp]] \
        [dict get $case load] [dict get $case levels]
} {0.122474 0.2285325 0.204123 0.008821836 {a 0 b 1}}

test window-after-pulses {the window starts 10 ns after the longest pulse, 762.108 ps plus 5 % on a 2.5 ns ramp, has ended} {
    lmap value [clear_pulse::window $::tt_plan] {format %.6f $value}
} {30.300213 32.300213}

set ::deck [clear_pulse::deck $::tt_plan [study::setup /models.lib $flow::typical {/cell.spice}]]

test deck-title {the deck begins with its title line} {
    lindex [split $::deck \n] 0
} {bacelle RESET_B pulse width bench}

test deck-sources {one RESET_B source for each transition, and two shared input sources} {
    list [regexp -all -line {^Vrb_k\d rb_k\d 0 pwl\(} $::deck] [regexp -all -line {^V(hold|part) } $::deck]
} {7 2}

test deck-instances {every case has its instance in the netlist's port order and its load on Q} {
    list [regexp -all -line {^X(a1b0|a0b1)_k\d_l\d \S+ \S+ rb_k\d q_\S+ vpwr 0 vpwr 0 bacelle__c2_conv_reset_1$} $::deck] \
        [regexp -line {^Xa1b0_k2_l4 hold part rb_k2 q_a1b0_k2_l4 vpwr 0 vpwr 0 bacelle__c2_conv_reset_1$} $::deck] \
        [regexp -line {^Xa0b1_k2_l4 part hold rb_k2 q_a0b1_k2_l4 } $::deck] \
        [regexp -line {^Ca0b1_k3_l3 q_a0b1_k3_l3 0 8.821836e-15$} $::deck] [regexp -all -line {^C\S+ q_\S+ 0 } $::deck]
} {98 1 1 1 98}

test deck-inputs {both inputs rise at 0.2 ns, and the parted one falls at 15 ns, with the fast ramp} {
    regexp -all -inline -line {^V(?:hold|part) .*$} $::deck
} {{Vhold hold 0 pwl(0n 0 0.2n 0 0.325n {vdd})} {Vpart part 0 pwl(0n 0 0.2n 0 0.325n {vdd} 15n {vdd} 15.125n 0)}}

test deck-measures {every case reports Q before its pulse and its highest Q in the window} {
    list [regexp -all -line {^meas tran qb_\S+ find v\(q_\S+\) at=16.95n$} $::deck] \
        [regexp -all -line {^meas tran qa_\S+ max v\(q_\S+\) from=30.3002134n to=32.3002134n$} $::deck] \
        [regexp -all -line {^echo "clear_pulse: case } $::deck] [regexp -all -line {^meas tran pw_k\d } $::deck]
} {98 98 98 7}

test deck-signoff-supply {the supply and every level come from {vdd}} {
    list [regexp -line {^Vpwr vpwr 0 \{vdd\}$} $::deck] [regexp {pwl\([^)]*\m1\.8\M} $::deck]
} {1 0}

test ports-order {a netlist whose cell has another port order fails} {
    set path [file join [temporaryDirectory] ports.spice]
    flow::write_file $path ".subckt bacelle__c2_conv_reset_1 A B Q RESET_B VPWR VGND VPB VNB\n.ends\n"
    set status [catch {clear_pulse::check_ports $path} message]
    file delete $path
    list $status [string match "*ports 'A B Q RESET_B VPWR VGND VPB VNB', not*" $message]
} {1 1}

# Log judging, on the four transition and load indexes of the case log

set ::part [lmap case $::tt_plan {expr {[dict get $case k] < 2 && [dict get $case l] < 2 ? $case : [continue]}}]

proc judged {text {cases {}}} {
    if {![llength $cases]} {
        set cases $::part
    }
    set results [clear_pulse::judge [clear_pulse::read_log $text] $cases 1.8]
    set failed [clear_pulse::failed $results]
    list [llength $results] [llength $failed] [lsort [lmap result $failed {dict get $result tag}]]
}

proc judge_error {text pattern} {
    set status [catch {judged $text} message]
    list $status [string match $pattern $message]
}

test judge-log {two of the eight cases leave Q high} {
    judged $::log
} {8 2 {a0b1_k1_l0 a1b0_k0_l1}}

test judge-reversed-lines {the count is the same with the log's lines in reverse order} {
    set lines [split [string trim $::log] \n]
    set cases [lsearch -all -inline $lines "clear_pulse: case *"]
    set others [lsearch -all -inline -not $lines "clear_pulse: case *"]
    set done [lsearch $others "clear_pulse: done"]
    judged [join [linsert $others $done {*}[lreverse $cases]] \n]
} {8 2 {a0b1_k1_l0 a1b0_k0_l1}}

test judge-reversed-cases {the count is the same with the cases in reverse order} {
    judged $::log [lreverse $::part]
} {8 2 {a0b1_k1_l0 a1b0_k0_l1}}

test judge-moved-fails {moving both fails to other cases, at unequal levels, still counts two} {
    judged [edited $::log "case a1b0 0 1 1.8 1.79" "case a1b0 0 1 1.8 0.002" "case a0b1 1 0 1.8 0.9" "case a0b1 1 0 1.8 0.002" \
                "case a1b0 0 0 1.8 0.001" "case a1b0 0 0 1.8 0.5" "case a0b1 1 1 1.8 0.004" "case a0b1 1 1 1.8 1.7"]
} {8 2 {a0b1_k1_l1 a1b0_k0_l0}}

test judge-just-below {Q at 0.1799 V, just below 10 % of 1.8 V, clears} {
    judged [edited $::log "case a0b1 1 0 1.8 0.9" "case a0b1 1 0 1.8 0.1799"]
} {8 1 a1b0_k0_l1}

test judge-just-above {Q at 0.1801 V, just above 10 %, fails} {
    judged [edited $::log "case a0b1 1 0 1.8 0.9" "case a0b1 1 0 1.8 0.1801"]
} {8 2 {a0b1_k1_l0 a1b0_k0_l1}}

test judge-before-high {Q at 1.6201 V before the pulse, just above 90 %, is a case} {
    judged [edited $::log "case a1b0 1 1 1.8 0.003" "case a1b0 1 1 1.6201 0.003"]
} {8 2 {a0b1_k1_l0 a1b0_k0_l1}}

test judge-before-low {Q at 1.6199 V before the pulse is a void case, which fails the run} {
    judge_error [edited $::log "case a1b0 1 1 1.8 0.003" "case a1b0 1 1 1.6199 0.003"] "*a1b0 transition 1 * 1.6199 V before the pulse*void*"
} {1 1}

test judge-missing-case {a log without one case fails} {
    judge_error [without $::log {^clear_pulse: case a0b1 0 1 }] "*a0b1 transition 0 (0.01 ns) load 1.30167 fF: not in the log*"
} {1 1}

test judge-missing-pulse {a log without one pulse width fails} {
    judge_error [without $::log {^clear_pulse: pulse 1 }] "*no pulse width for transition index 1*"
} {1 1}

test judge-pulse-width {a pulse 1 ps off its asked width fails} {
    judge_error [edited $::log "pulse 1 1.4543655e-10" "pulse 1 1.4643655e-10"] "*146.437 ps wide, not 145.437 ps*"
} {1 1}

test judge-supply {a deck that ran at 1.6 V fails} {
    judge_error [edited $::log "setup 1.8" "setup 1.6"] "*ran at 1.6 V, not 1.8 V*"
} {1 1}

test judge-garbled-short {a case line cut short fails} {
    judge_error [edited $::log "case a1b0 1 0 1.8 0.002" "case a1b0 1 0 1.8"] "*garbled clear_pulse line*"
} {1 1}

test judge-garbled-number {a level that is not a number fails} {
    judge_error [edited $::log "case a1b0 1 0 1.8 0.002" "case a1b0 1 0 1.8 O.002"] "*cannot read 'O.002'*"
} {1 1}

test judge-garbled-kind {an unknown kind of line fails} {
    judge_error [edited $::log "clear_pulse: case a1b0 1 0" "clear_pulse: cases a1b0 1 0"] "*garbled clear_pulse line*"
} {1 1}

test judge-twice {a case reported twice fails} {
    judge_error [edited $::log "clear_pulse: done" "clear_pulse: case a1b0 1 0 1.8 0.002\nclear_pulse: done"] "*reported twice*"
} {1 1}

test judge-failed-measure {a measure that failed in ngspice fails} {
    judge_error [edited $::log "clear_pulse: case a1b0 1 0 1.8 0.002" \
                     "meas tran qa_a1b0_k1_l0 failed!\nError: no such vector qa_a1b0_k1_l0\nclear_pulse: case a1b0 1 0 1.8 0.002"] \
        "ngspice: *"
} {1 1}

test judge-no-end {a log that stops before its end fails} {
    judge_error [without $::log {^clear_pulse: done}] "*stops before its end*"
} {1 1}

test judge-no-setup {a log without its setup line fails} {
    judge_error [without $::log {^clear_pulse: setup}] "*no setup line*"
} {1 1}

test judge-empty {an empty log fails} {
    judge_error "" "*stops before its end*"
} {1 1}

test fail-line {a failed case is printed with its state, transition, load, width and Q} {
    set results [clear_pulse::judge [clear_pulse::read_log $::log] $::part 1.8]
    lmap result [clear_pulse::failed $results] {clear_pulse::fail_line $result}
} {{clear_pulse: fail a1b0 transition 0 (0.01 ns) load 1.30167 fF, width 136.1 ps (table 129.7 ps), Q at 1.790 V after the pulse} {clear_pulse: fail a0b1 transition 1 (0.0230506 ns) load 0.5 fF, width 145.4 ps (table 138.5 ps), Q at 0.900 V after the pulse}}

# Searches and the greatest of both states

test greatest-orders {the greatest state is found in either order} {
    list [char::slowest {a1b0 120.5 a0b1 131.0}] [char::slowest {a0b1 131.0 a1b0 120.5}]
} {{name a0b1 value 131.0} {name a0b1 value 131.0}}

set ::search_plan [clear_pulse::searches $::tt_figures {0.0005 0.1556496}]

test search-plan {28 searches, each bracketed from 10 ps to past the characteriser's reach plus 20 ps per fF} {
    set search [dict get $::search_plan a0b1_k6_l1]
    list [dict size $::search_plan] [dict get $search high] [format %.3f [lindex [dict get $search window] 0]]
} {28 5.11299e-09 34.613}

proc search_line {fields} {
    return "Circuit: search\nclear_pulse: setup 1.8\nclear_pulse: search a1b0 0 0 $fields\nclear_pulse: done\n"
}

proc one_search {fields} {
    set searches [dict filter $::search_plan key a1b0_k0_l0]
    return [clear_pulse::search_widths [clear_pulse::read_log [search_line $fields]] $searches 1.8]
}

test search-width {a finished search gives its upper bound plus the 1 ps guard} {
    one_search "0 1.2e-10 1.21e-10 1.22e-10 1.8 0.001"
} {a1b0_k0_l0 122.0}

test search-no-bracket {a search whose longest pulse leaves Q high fails} {
    list [catch {one_search "2 1e-11 5.0e-09 5.0e-09 1.8 1.7"} message] [string match "*no pulse up to * ps clears Q*" $message]
} {1 1}

test search-missing {a log without one search fails} {
    set searches [dict filter $::search_plan key a1b0_k0_l*]
    list [catch {clear_pulse::search_widths [clear_pulse::read_log [search_line "0 1.2e-10 1.21e-10 1.22e-10 1.8 0.001"]] \
                     $searches 1.8} message] [string match "*a1b0 transition 0 (0.01 ns) load 155.65 fF: not in the log*" $message]
} {1 1}

test search-deck {the search deck has one source for each search and the shared bisection} {
    set text [clear_pulse::search_deck $::search_plan [study::setup /models.lib $flow::typical {/cell.spice}] 1.8]
    list [regexp -all -line {^Vrb_\S+ rb_\S+ 0 pwl\(0 \{vdd\} 1 \{vdd\}\)$} $text] [regexp -all -line {^X\S+ .* bacelle__c2_conv_reset_1$} $text] \
        [regexp -line {^repeat 13$} $text] [regexp -all -line {^echo "clear_pulse: search } $text]
} {28 28 1 28}

# Command line

test run-bad-jobs {a run with no jobs fails} {
    lassign [bench_command run --jobs 0] status output
    list $status [string match "*--jobs must be 1 to 8*" $output]
} {1 1}

test run-unknown-condition {a run at an unknown condition fails} {
    lassign [bench_command run --conditions nokit_027C_1v80] status output
    list $status [string match "*unknown condition 'nokit_027C_1v80'*" $output]
} {1 1}

test run-missing-netlist {a netlists folder without the reset cell fails before ngspice} {
    lassign [bench_command run --netlists tests/cases/clear_pulse] status output
    list $status [string match "*cannot read*bacelle__c2_conv_reset_1.spice*" $output] [string match "*started*" $output]
} {1 1 0}

# A netlist folder with a stand-in of the cell, which only its port line needs
proc stand_in {} {
    set folder [file join [temporaryDirectory] stand_in]
    file mkdir $folder
    flow::write_file [file join $folder bacelle__c2_conv_reset_1.spice] \
        ".subckt bacelle__c2_conv_reset_1 A B RESET_B Q VPWR VGND VPB VNB\n.ends\n"
    return $folder
}

test run-missing-liberty {a Liberty folder without the corner's file fails before ngspice} {
    lassign [bench_command run --netlists [stand_in] --libs tests/cases/clear_pulse] status output
    file delete -force [stand_in]
    list $status [string match "*cannot read*bacelle__tt_027C_1v80.lib*" $output] [string match "*started*" $output]
} {1 1 0}

test search-bad-load {a search at a load that is not a positive number fails} {
    lassign [bench_command search --netlists [stand_in] --loads 0.0005,-1] status output
    file delete -force [stand_in]
    list $status [string match "*--loads takes positive loads in pF, not '-1'*" $output]
} {1 1}

# signoff's settings for one corner, with the rest of the environment kept
proc with_signoff {corner dir header netlist script} {
    lassign [flow::condition $corner] process temperature vdd
    set saved [array get ::env]
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $dir SIGNOFF_CORNER $corner \
                         SIGNOFF_PROCESS $process SIGNOFF_TEMP $temperature SIGNOFF_VDD $vdd]
    set status [catch {uplevel 1 $script} result]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        error $result
    }
    return $result
}

test signoff-no-liberty {at a corner without a Liberty, signoff gets one line, no figure and success} {
    set dir [file join [temporaryDirectory] signoff_sf]
    file mkdir $dir
    with_signoff sf_n40C_1v60 $dir /nokit/header.spice [file join [stand_in] bacelle__c2_conv_reset_1.spice] {
        lassign [bench_command --signoff] status output
    }
    file delete -force $dir [stand_in]
    list $status [llength [split [string trim $output] \n]] [string match "*no Liberty at sf_n40C_1v60*" $output] \
        [regexp -line {^\S+ = } $output]
} {0 1 1 0}

test signoff-needs-settings {--signoff without signoff's settings fails} {
    lassign [bench_command --signoff] status output
    list $status [string match "*--signoff needs SIGNOFF_*" $output]
} {1 1}

test signoff-wrong-supply {a signoff supply that is not the Liberty's fails before ngspice} {
    set dir [file join [temporaryDirectory] signoff_supply]
    file mkdir $dir
    with_signoff tt_027C_1v80 $dir /nokit/header.spice [file join [stand_in] bacelle__c2_conv_reset_1.spice] {
        set ::env(SIGNOFF_VDD) 1.6
        lassign [bench_command --signoff] status output
    }
    file delete -force $dir [stand_in]
    list $status [string match "*is for 1.8 V and 27.0 C, not 1.6 V and 27 C*" $output] [string match "*started*" $output]
} {1 1 0}

# The bench under signoff's settings at tt on the extracted netlist, then one of its cases
# in a plain single-instance deck: transition index 3, a0b1, 8.821836 fF

set ::netlist [file join $::project_root build extracted bacelle__c2_conv_reset_1.spice]
if {![file readable $::netlist]} {
    puts "cannot read $::netlist: build it with make views"
}

proc signoff_run {} {
    set dir [file join [temporaryDirectory] signoff_tt]
    file mkdir $dir
    lassign [flow::condition $flow::typical] process temperature vdd
    set header [file join $dir header.spice]
    flow::write_file $header ".lib \"[flow::models]\" $process\n.temp $temperature\n.param vdd=$vdd\n"
    puts "running the bench as signoff runs it at $flow::typical on [flow::shown $::netlist]"
    with_signoff $flow::typical $dir $header $::netlist {
        lassign [bench_command --signoff] status output
    }
    set log [read_text [file join $dir clear_pulse ngspice.log]]
    file delete -force $dir
    return [list $status $output [clear_pulse::read_log $log]]
}

# The bench under signoff reads the shipped tt Liberty, so these cases plan from it too
set ::shipped_plan [clear_pulse::plan [clear_pulse::liberty_figures [file join $::project_root lib bacelle__tt_027C_1v80.lib]]]
set ::second_case [lsearch -inline -index 1 $::shipped_plan a0b1_k3_l3]

test signoff-run {the bench runs as signoff runs it and prints its figure once, with a line for each failed case} -body {
    lassign [signoff_run] status output ::bench_log
    set count [regexp -all -line {^c2_reset_pulse_fails = (\d+)$} $output -> figure]
    set results [clear_pulse::judge $::bench_log $::shipped_plan 1.8]
    set failed [llength [clear_pulse::failed $results]]
    puts "c2_reset_pulse_fails = $figure at $flow::typical"
    list $status $count [expr {$figure == $failed}] [expr {[regexp -all -line {^clear_pulse: fail } $output] == $failed}] \
        [regexp -all -line {^\S+ = } $output]
} -result {0 1 1 1 1}

proc second_run {} {
    lassign [flow::condition $flow::typical] process temperature vdd
    set ramp [expr {[dict get $::second_case transition] / 0.6}]
    set width [dict get $::second_case width]
    if {$width < $ramp} {
        error "the pulse is under its ramp: this deck writes trapezoids only"
    }
    set start $clear_pulse::pulse_start
    lassign [clear_pulse::window $::shipped_plan] from to
    set lines [list "RESET_B pulse second simulation" ".lib \"[flow::models]\" $process" ".temp $temperature" \
                   ".option klu" ".include \"$::netlist\"" "Vpwr vpwr 0 $vdd" \
                   "Va a 0 pwl(0 0 0.2n 0 0.325n $vdd 15n $vdd 15.125n 0)" "Vb b 0 pwl(0 0 0.2n 0 0.325n $vdd)" \
                   [format "Vrb rb 0 pwl(0 %s %.9gn %s %.9gn 0 %.9gn 0 %.9gn %s)" $vdd $start $vdd [expr {$start + $ramp}] \
                        [expr {$start + $width}] [expr {$start + $width + $ramp}] $vdd] \
                   "Xcell a b rb q vpwr 0 vpwr 0 bacelle__c2_conv_reset_1" "Cq q 0 8.821836f" \
                   ".control" [format "tran 1p %.9gn 0 10p" [expr {$to + 0.1}]] \
                   [format "meas tran before find v(q) at=%.9gn" [expr {$start - 0.05}]] \
                   [format "meas tran final find v(q) at=%.9gn" $to] \
                   "meas tran width trig v(rb) val=[expr {$vdd / 2}] fall=1 targ v(rb) val=[expr {$vdd / 2}] rise=1" \
                   "echo \"second: \$&before \$&final \$&width\"" "echo \"second: done\"" ".endc" ".end" ""]
    set dir [file join [temporaryDirectory] second]
    file mkdir $dir
    flow::write_file [file join $dir deck.sp] [join $lines \n]
    puts "running the single-instance deck at $flow::typical"
    set output [run_ngspice $dir deck.sp]
    file delete -force $dir
    set entries [flow::tagged_lines $output second]
    if {[llength $entries] != 1 || [llength [lindex $entries 0 1]] != 3} {
        error "garbled second simulation log"
    }
    return [lmap value [lindex $entries 0 1] {flow::number $value second}]
}

test second-case {a single instance at transition index 3, a0b1 and 8.821836 fF ends the same, within 20 mV} -body {
    if {![info exists ::bench_log]} {
        error "the bench did not run"
    }
    lassign [dict get $::bench_log case {a0b1 3 3}] bench_before bench_after
    lassign [second_run] before final width
    puts [format "bench: Q %.4f V before, %.4f V at most after; single instance: %.4f V before, %.4f V at the end, %.3f ps wide" \
              $bench_before $bench_after $before $final [expr {$width * 1e12}]]
    list [expr {($bench_after < 0.18) == ($final < 0.18)}] [near $final $bench_after 0.02] [near $before $bench_before 0.02] \
        [near [expr {$width * 1e12}] [expr {[dict get $::second_case width] * 1000}] 0.5]
} -result {1 1 1 1}

finish
