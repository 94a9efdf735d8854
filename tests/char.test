# Characteriser tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root char charlib.tcl]

# Write a log for one grid point: measures is a dict of edge index and a dict of
# measure name and value; every other measure gets a plausible value
proc fake_log {slew load measures {sequence plain} {vdd 1.8}} {
    set saved $char::sequence
    set char::sequence $sequence
    set edges [char::edges $slew $load]
    set char::sequence $saved
    set stop [expr {[dict get [lindex $edges end] start] + [char::period $slew $load]}]
    set lines [list "char: p0_0 point $slew $load $stop"]
    foreach edge $edges {
        set index [dict get $edge index]
        set values [dict create e -1e-14 l -1e-11 v [expr {[dict get $edge after] * $vdd}]]
        if {[dict get $edge arc] ne ""} {
            dict set values d 1e-10
            dict set values s 5e-11
        } else {
            dict set values c -3.6e-15
        }
        if {[dict exists $measures $index]} {
            set values [dict merge $values [dict get $measures $index]]
        }
        dict for {name value} $values {
            if {$value ne "drop"} {
                lappend lines "char: p0_0 $index $name $value"
            }
        }
    }
    lappend lines "char: done"
    return [join $lines \n]
}

# Index of the nth edge of an arc, from 1
proc arc_edge {arc {nth 1} {sequence plain}} {
    set saved $char::sequence
    set char::sequence $sequence
    set edges [char::edges 0.1 0.01]
    set char::sequence $saved
    set found 0
    foreach edge $edges {
        if {[dict get $edge arc] eq $arc && [incr found] == $nth} {
            return [dict get $edge index]
        }
    }
    error "no edge $nth of $arc"
}

# Sequence and deck

test edges-plain {the plain sequence times each arc once, from rest} -body {
    lmap edge [char::edges 0.1 0.01] {dict get $edge arc}
} -result {{} a_rise {} a_fall {} b_rise {} b_fall}

test edges-histories {the histories sequence times each arc after both ways into its old level} -body {
    set char::sequence histories
    set arcs [lmap edge [char::edges 0.1 0.01] {dict get $edge arc}]
    set char::sequence plain
    lsearch -all -inline -not $arcs {}
} -result {a_rise a_fall b_rise b_fall a_rise b_fall b_rise a_fall a_rise}

test edges-reset {the reset sequence times the clear from each held-high state and the release into both high} -body {
    set levels {a 0 b 0 reset_b 1}
    set sides {}
    foreach edge [char::edges 0.1 0.01 c2_reset] {
        if {[dict get $edge arc] eq "reset_b_fall"} {
            lappend sides [dict get $levels a][dict get $levels b]
        }
        dict set levels [dict get $edge pin] [dict get $edge level]
    }
    list [lsearch -all -inline -not [lmap edge [char::edges 0.1 0.01 c2_reset] {dict get $edge arc}] {}] $sides
} -result {{a_rise a_fall b_rise b_fall b_rise reset_b_fall reset_b_rise reset_b_fall - b_rise reset_b_fall - -} {11 10 01}}

test edges-reset-clears {Q falls at each clear and holds low while RESET_B is low} -body {
    set result {}
    foreach edge [char::edges 0.1 0.01 c2_reset] {
        if {[dict get $edge pin] eq "reset_b"} {
            lappend result [dict get $edge level][dict get $edge before][dict get $edge after]
        }
    }
    set result
} -result {000 100 010 101 010 100 010 100}

test edges-settle-only-switching {a settle-only entry whose edge moves Q fails} -body {
    dict set char::kinds c2 sequences wrong {b 1 {} a 1 -}
    set char::sequence wrong
    char::edges 0.1 0.01
} -cleanup {
    set char::sequence plain
    dict unset char::kinds c2 sequences wrong
} -returnCodes error -match glob -result {*arc '-' where the cell gives 'a_rise'}

test next-q {Q is low under reset, follows agreeing inputs, and holds} -body {
    list [char::next_q {a 1 b 1 reset_b 0} 1] [char::next_q {a 1 b 1 reset_b 1} 0] \
        [char::next_q {a 1 b 0 reset_b 1} 1] [char::next_q {a 0 b 0} 1] [char::next_q {a 0 b 1} 1]
} -result {0 1 1 0 1}

test kind-of-cells {each cell's kind comes from its symbol's signal pins} -body {
    list [char::kind bacelle__c2_conv_1] [char::kind bacelle__c2_conv_reset_1]
} -result {c2 c2_reset}

test kind-unknown-pins {a symbol whose pins match no kind fails} -body {
    set saved $char::symbols
    set char::symbols [case_path kinds]
    catch {char::kind bacelle__c2_odd_1} message
    set char::symbols $saved
    error $message
} -returnCodes error -result {bacelle__c2_odd_1: no cell kind has the signal pins A, C, Q}

test kind-missing-symbol {a cell without a symbol fails} -body {
    set saved $char::symbols
    set char::symbols [case_path kinds]
    catch {char::kind bacelle__c2_none_1} message
    set char::symbols $saved
    error $message
} -returnCodes error -match glob -result {cannot read *bacelle__c2_none_1.sym}

test instance-rest {an input left out of the nets sits at its rest level} -body {
    list [char::instance dut cell c2_reset {a a b b q q} vdd] [char::instance dut cell c2 {a x b y q z} vdd]
} -result {{Xdut a b vdd q vdd 0 vdd 0 cell} {Xdut x y z vdd 0 vdd 0 cell}}

test instance-missing-output {an instance without a net for Q fails} -body {
    char::instance dut cell c2 {a a b b} vdd
} -returnCodes error -result {dut: no net for q}

test kind-unknown {an unknown kind fails, naming those known} -body {
    char::edges 0.1 0.01 nokind
} -returnCodes error -result {unknown cell kind 'nokind' (known: c2, c2_reset)}

test deck-reset {the reset cell's deck drives RESET_B from its rest level and times every arc} -body {
    set deck [char::timing_deck bacelle__c2_conv_reset_1 tt_027C_1v80 /x/cell.spice /x/models.lib c2_reset]
    list [regexp -line {^Xdut a b reset_b q vpwr 0 vpwr 0 bacelle__c2_conv_reset_1$} $deck] \
        [regexp -line {^Vreset_b reset_b 0 pwl\(0 1.8 1 1.8\)$} $deck] \
        [regexp -all -line {^meas tran d_p0_0_} $deck] [regexp -all -line {^meas tran c_p0_0_} $deck]
} -result {1 1 10 9}

test edges-times {edges follow at one period, which grows with the ramp and the load} -body {
    set edges [char::edges 0.6 0.01]
    set period [char::period 0.6 0.01]
    list [format %.3f $period] [format %.3f [expr {[dict get [lindex $edges 1] start] - [dict get [lindex $edges 0] start]}]]
} -result {3.100 3.100}

test edges-bad-arc {a sequence whose arc is not what the cell does fails} -body {
    dict set char::kinds c2 sequences wrong {b 1 a_rise}
    set char::sequence wrong
    char::edges 0.1 0.01
} -cleanup {
    set char::sequence plain
    dict unset char::kinds c2 sequences wrong
} -returnCodes error -match glob -result {*arc 'a_rise' where the cell gives ''}

test edges-unknown-sequence {an unknown sequence fails} -body {
    set char::sequence nosuch
    char::edges 0.1 0.01
} -cleanup {
    set char::sequence plain
} -returnCodes error -result {unknown sequence 'nosuch'}

test pwl-levels {an input's points ramp at each of its edges and hold between} -body {
    # ramp 0.1 ns and period 1.66 ns; A moves at edges 1, 3, 4 and 6
    char::pwl_points [char::edges 0.06 0.001] a 0.06 1.8 30
} -result {0 0 2.66e-09 0 2.76e-09 1.8 5.98e-09 1.8 6.08e-09 0 7.64e-09 0 7.74e-09 1.8 1.096e-08 1.8 1.106e-08 0 3e-08 0}

test step-follows-ramp {the maximum step is half the ramp, within its bounds} -body {
    list [char::max_step 0.006] [format %.3f [char::max_step 0.6]] [char::max_step 60]
} -result {0.02 0.500 10.0}

test grid-unknown {a corner without a grid fails, naming those known} -body {
    char::grid nokit_027C_1v80
} -returnCodes error -match glob -result {no grid for corner 'nokit_027C_1v80'*}

test deck-lines {the timing deck times every grid point and ends its log} -body {
    set deck [char::timing_deck bacelle__c2_conv_1 tt_027C_1v80 /x/cell.spice /x/models.lib]
    list [regexp -all -line {^tran } $deck] [regexp -all -line {^meas tran d_} $deck] \
        [regexp -line {^\.option klu .*trtol=0\.15} $deck] [regexp -all {echo "char: done"} $deck]
} -result {49 196 1 1}

# Log reading

test log-reads {a whole log reads into its points} -body {
    set log [char::read_log [fake_log 0.1 0.01 {}]]
    list [dict get $log points p0_0 setup] [char::measure $log p0_0 1 d]
} -result {{0.1 0.01 19.13333333333333} 1e-10}

test log-missing-measure {a measure that ngspice left empty fails} -body {
    char::read_log [fake_log 0.1 0.01 [dict create 1 {d {}}]]
} -returnCodes error -match glob -result {garbled measure line*}

test log-garbled-measure {a measure that is not a number fails} -body {
    char::read_log [fake_log 0.1 0.01 [dict create 1 {d 1.2.3e-10}]]
} -returnCodes error -match glob -result {*cannot read '1.2.3e-10' as a number}

test log-ngspice-error {an ngspice error line fails} -body {
    char::read_log "Error: measure  l_p3_0_5  avg(TRIG) : out of interval\n[fake_log 0.1 0.01 {}]"
} -returnCodes error -match glob -result {ngspice: Error: measure*}

test log-failed-measure {a failed measure fails} -body {
    char::read_log " meas tran d_p0_0_1 trig v(a) val=0.9 failed!\n[fake_log 0.1 0.01 {}]"
} -returnCodes error -match glob -result {ngspice:*failed!}

test log-no-end {a log that stops early fails} -body {
    char::read_log [string map {"char: done" ""} [fake_log 0.1 0.01 {}]]
} -returnCodes error -result {the log stops before its end}

test log-after-end {a line after the end fails} -body {
    char::read_log "[fake_log 0.1 0.01 {}]\nchar: p0_0 1 d 2e-10"
} -returnCodes error -result {line after the end: 'char: p0_0 1 d 2e-10'}

test log-twice {a measure reported twice fails} -body {
    set text [fake_log 0.1 0.01 {}]
    char::read_log [string map {"char: done" "char: p0_0 1 d 2e-10\nchar: done"} $text]
} -returnCodes error -result {p0_0 edge 1 d is reported twice}

test log-unknown-line {a char line of an unknown kind fails} -body {
    char::read_log "char: p0_0 1 q 1e-10\nchar: done"
} -returnCodes error -match glob -result {garbled measure line*}

test figures-missing-measure {a measure missing from the log fails at its use} -body {
    set log [char::read_log [fake_log 0.1 0.01 [dict create 3 {d drop}]]]
    char::point_figures $log p0_0 1.8
} -returnCodes error -result {p0_0: no measure d for edge 3}

# Figures of a point

test figures-units {delays in ns, energies in pJ, capacitance in pF} -body {
    set log [char::read_log [fake_log 0.1 0.01 [dict create 1 {d 2.5e-10 s 8e-11 e -5e-14 l 0}]]]
    set figures [char::point_figures $log p0_0 1.8]
    list [dict get $figures delay_a_rise] [dict get $figures transition_a_rise] \
        [format %.5f [dict get $figures energy_a_rise]] [format %.4f [dict get $figures cap_b_rise]]
} -result {0.25 0.08 0.05760 0.0020}

test figures-energy-rise {a rising arc's energy loses the load's C V^2, a falling one keeps it} -body {
    # 40 fC from 1.8 V is 72 fJ; 10 fF at 1.8 V is 32.4 fJ
    set log [char::read_log [fake_log 0.1 0.01 [dict create 1 {e -4e-14 l 0} 3 {e -4e-14 l 0}]]]
    set figures [char::point_figures $log p0_0 1.8]
    list [format %.4f [expr {[dict get $figures energy_a_rise] * 1e3}]] \
        [format %.4f [expr {[dict get $figures energy_a_fall] * 1e3}]]
} -result {39.6000 72.0000}

test figures-leakage-off {the leakage current over the period comes off the energy} -body {
    # 1 uA over a 2.267 ns period is 2.267 fC, so 37.733 fC at 1.8 V
    set log [char::read_log [fake_log 0.1 0.01 [dict create 3 {e -4e-14 l -1e-6}]]]
    format %.4f [expr {[dict get [char::point_figures $log p0_0 1.8] energy_a_fall] * 1e3}]
} -result {67.9200}

test figures-unsettled {Q short of its rail at an edge's end fails} -body {
    set log [char::read_log [fake_log 0.1 0.01 [dict create 1 {v 1.5}]]]
    char::point_figures $log p0_0 1.8
} -returnCodes error -match glob -result {p0_0 edge 1: Q at 1.500 V at the edge's end, not settled at 1.8 V}

test figures-negative-delay {a delay that is not positive fails} -body {
    set log [char::read_log [fake_log 0.1 0.01 [dict create 5 {d -1e-12}]]]
    char::point_figures $log p0_0 1.8
} -returnCodes error -result {p0_0 edge 5: delay or transition not positive}

# Side-state pick

test slowest-first {the slower candidate is kept when it comes first} -body {
    char::slowest {edge1 0.30 edge9 0.25}
} -result {name edge1 value 0.30}

test slowest-second {the slower candidate is kept when it comes second} -body {
    char::slowest {edge1 0.25 edge9 0.30}
} -result {name edge9 value 0.30}

test slowest-none {no candidate fails} -body {
    char::slowest {}
} -returnCodes error -result {no side state to pick from}

test pick-from-log-first {a_rise from the histories sequence keeps the slower edge, first slower} -body {
    set first [arc_edge a_rise 1 histories]
    set second [arc_edge a_rise 2 histories]
    set char::sequence histories
    set log [char::read_log [fake_log 0.1 0.01 [dict create $first {d 3e-10} $second {d 2e-10}] histories]]
    set delay [dict get [char::point_figures $log p0_0 1.8] delay_a_rise]
    set char::sequence plain
    set delay
} -result 0.3

test pick-from-log-second {a_rise from the histories sequence keeps the slower edge, second slower} -body {
    set first [arc_edge a_rise 1 histories]
    set second [arc_edge a_rise 2 histories]
    set char::sequence histories
    set log [char::read_log [fake_log 0.1 0.01 [dict create $first {d 2e-10} $second {d 3e-10}] histories]]
    set delay [dict get [char::point_figures $log p0_0 1.8] delay_a_rise]
    set char::sequence plain
    set delay
} -result 0.3

# Tables and Liberty values

test value-number {a number is written with seven digits} -body {
    char::value 0.123456789 test
} -result 0.1234568

test value-hole {an empty entry fails} -body {
    char::value "" "cell A"
} -returnCodes error -result {cell A: '' is not a number}

test value-nan {nan fails} -body {
    char::value nan "cell A"
} -returnCodes error -result {cell A: 'nan' is not a number}

test value-text {a word fails} -body {
    char::value abc "cell A"
} -returnCodes error -result {cell A: 'abc' is not a number}

test rows-hole {a table one value short fails} -body {
    char::rows [lrepeat 48 0.1] 7
} -returnCodes error -result {a table holds 48 values, not 49}

test rows-split {a full table splits into rows by slew} -body {
    char::rows {1 2 3 4} 2
} -result {{1 2} {3 4}}

test table-hole {a table text with a hole fails} -body {
    char::table_text "" cell_rise delay_7x7 {{0.1 0.2} {0.3 {}}} "cell A"
} -returnCodes error -result {cell A cell_rise: '' is not a number}

test tables-missing-point {a grid point missing from the log fails} -body {
    set log [char::read_log [fake_log 0.01 0.0005 {}]]
    char::cell_tables $log tt_027C_1v80
} -returnCodes error -result {p0_1: not in the log}

test tables-wrong-point {a log point at another slew than the grid's fails} -body {
    set text [string map {p0_0 p0_0} [fake_log 0.02 0.0005 {}]]
    set log [char::read_log $text]
    dict set char::grids test_corner {slews {0.01} loads {0.0005}}
    dict set flow::conditions test_corner {tt 27 1.8}
    char::cell_tables $log test_corner
} -cleanup {
    dict unset char::grids test_corner
    dict unset flow::conditions test_corner
} -returnCodes error -match glob -result {p0_0: the log's slew 0.02 and load 0.0005 are not the grid's}

# Leakage

proc leak_log {q supply {kind c2}} {
    set lines {}
    dict for {state levels} [dict get $char::kinds $kind states] {
        set level [expr {$state eq "a1b0_q1" ? $q : [lindex $levels end] * 1.8}]
        set inputs [lrepeat [expr {[llength $levels] - 1}] 0]
        lappend lines "char: leak cell_$state $level $supply [join $inputs]"
    }
    lappend lines "char: done"
    return [char::read_log [join $lines \n]]
}

test leakage-power {leakage is the supply's power in nW} -body {
    set leakage [char::leakage [leak_log 1.8 -1e-10] cell tt_027C_1v80]
    format %.3f [dict get $leakage a1b0_q1]
} -result 0.180

test leakage-lost-state {a held state that flipped in the operating point fails} -body {
    char::leakage [leak_log 0.2 -1e-10] cell tt_027C_1v80
} -returnCodes error -match glob -result {cell_a1b0_q1: Q settled at 0.200 V*}

test leakage-negative {a supply that takes current in fails} -body {
    char::leakage [leak_log 1.8 1e-10] cell tt_027C_1v80
} -returnCodes error -match glob -result {cell_a0b0: leakage is not positive}

test leakage-missing {a cell missing from the leakage log fails} -body {
    char::leakage [leak_log 1.8 -1e-10] other tt_027C_1v80
} -returnCodes error -result {other_a0b0: no leakage in the log}

test leakage-when {each state's condition names the inputs, and Q where the inputs differ} -body {
    lmap state [dict keys [dict get $char::kinds c2 states]] {char::state_when $state}
} -result {!A&!B A&B A&!B&!Q A&!B&Q !A&B&!Q !A&B&Q}

test leakage-when-reset {a reset cell's conditions name RESET_B, and Q only where it holds} -body {
    lmap state [dict keys [dict get $char::kinds c2_reset states]] {char::state_when $state c2_reset}
} -result {!A&!B&RESET_B A&B&RESET_B A&!B&RESET_B&!Q A&!B&RESET_B&Q !A&B&RESET_B&!Q !A&B&RESET_B&Q !A&!B&!RESET_B A&B&!RESET_B A&!B&!RESET_B !A&B&!RESET_B}

test leakage-reset-input {the current into a high RESET_B counts, and a missing input current fails} -body {
    set text "char: leak cell_a1b1_r0 0 -1e-10 -2e-10 -3e-10 -4e-10\nchar: done"
    set log [char::read_log $text]
    set partial [dict create leak [dict create cell_a1b1_r0 {0 -1e-10 -2e-10 -3e-10}]]
    foreach state [dict keys [dict get $char::kinds c2_reset states]] {
        if {$state ne "a1b1_r0"} {
            dict set log leak cell_$state [list [expr {[lindex [dict get $char::kinds c2_reset states $state] end] * 1.8}] -1e-10 0 0 0]
            dict set partial leak cell_$state [list [expr {[lindex [dict get $char::kinds c2_reset states $state] end] * 1.8}] -1e-10 0 0 0]
        }
    }
    set power [dict get [char::leakage $log cell tt_027C_1v80 c2_reset] a1b1_r0]
    list [format %.3f $power] [catch {char::leakage $partial cell tt_027C_1v80 c2_reset} message] $message
} -result {1.080 1 {cell_a1b1_r0: 2 input currents in the log, not 3}}

# One grid point in ngspice on the sign-off netlist

set netlist [file join $::project_root build extracted bacelle__c2_conv_1.spice]
set models [flow::models]

test ngspice-one-point {one grid point of the conventional cell runs and reads} -constraints {} -setup {
    dict set char::grids test_corner {slews {0.1} loads {0.01}}
    dict set flow::conditions test_corner {tt 27 1.80}
} -body {
    if {![file readable $netlist]} {
        error "missing $netlist: make extracted writes it"
    }
    set folder [makeDirectory ngspice]
    set deck [file join $folder timing.sp]
    flow::write_file $deck [char::timing_deck bacelle__c2_conv_1 test_corner $netlist $models]
    set text [run_ngspice $folder timing.sp]
    set figures [char::point_figures [char::read_log $text] p0_0 1.80]
    set delay [dict get $figures delay_a_rise]
    set energy [dict get $figures energy_a_rise]
    puts "ngspice: A rise delay [format %.1f [expr {$delay * 1e3}]] ps, energy [format %.2f [expr {$energy * 1e3}]] fJ"
    list [expr {$delay > 0.05 && $delay < 1.0}] [expr {$energy > 0 && $energy < 0.05}] \
        [expr {[dict get $figures cap_a_rise] > 0.0005 && [dict get $figures cap_a_rise] < 0.01}]
} -cleanup {
    dict unset char::grids test_corner
    dict unset flow::conditions test_corner
} -result {1 1 1}

# Liberty group of a reset cell

# Figures of one corner with every table entry the same
proc flat_figures {kind corner} {
    set count [llength [dict get $char::grids $corner slews]]
    set tables [dict create]
    foreach {arc pin type when} [dict get $char::kinds $kind timings] {
        foreach table {delay transition energy} {
            dict set tables ${table}_$arc [lrepeat [expr {$count * $count}] 0.1]
        }
    }
    set pins [dict create]
    foreach pin [dict get $char::kinds $kind inputs] {
        foreach word {rise fall} {
            dict set pins cap_${pin}_$word 0.002
            dict set pins input_${pin}_$word [lrepeat $count 0.001]
        }
    }
    return [dict create kind $kind tables $tables pins $pins]
}

test cell-text-reset {a reset cell holds RESET_B in its statetable and clears Q through it} -setup {
    set saved $char::lef_folder
    set char::lef_folder [case_path arrays]
} -body {
    set leakage [dict create]
    foreach state [dict keys [dict get $char::kinds c2_reset states]] {
        dict set leakage $state 1.0
    }
    set text [join [char::cell_text bacelle__test_10 tt_027C_1v80 [flat_figures c2_reset tt_027C_1v80] $leakage] \n]
    list [regexp {statetable \("A B RESET_B", "IQ"\)} $text] \
        [regexp {related_pin : "RESET_B";\s*timing_sense : positive_unate;\s*timing_type : clear;\s*cell_fall} $text] \
        [regexp {related_pin : "RESET_B";\s*timing_sense : positive_unate;\s*when : "A&B";\s*cell_rise} $text] \
        [regexp {related_pin : "A";\s*timing_sense : positive_unate;\s*when : "B&RESET_B";\s*cell_rise} $text] \
        [regexp -all {pin \(RESET_B\)} $text] [regexp -all {leakage_power \(\)} $text] \
        [regexp {when : "!A&!B&!RESET_B";} $text]
} -cleanup {
    set char::lef_folder $saved
} -result {1 1 1 1 1 10 1}

test cell-text-missing-arc {a reset cell's figures without the clear arc fail} -setup {
    set saved $char::lef_folder
    set char::lef_folder [case_path arrays]
} -body {
    set figures [flat_figures c2_reset tt_027C_1v80]
    dict unset figures tables delay_reset_b_fall
    char::cell_text bacelle__test_10 tt_027C_1v80 $figures {a0b0 1.0}
} -cleanup {
    set char::lef_folder $saved
} -returnCodes error -match glob -result {key "delay_reset_b_fall" not known in dictionary}

# Area from the LEF

test area-lef {a cell's area is its LEF SIZE} {
    set saved $char::lef_folder
    set char::lef_folder [case_path arrays]
    set area [char::area bacelle__test_10]
    set char::lef_folder $saved
    format %.4f $area
} [format %.4f [expr {4.6 * 2.72}]]

test area-part {a LEF width that is no whole number of sites fails} -body {
    set saved $char::lef_folder
    set char::lef_folder [case_path arrays]
    catch {char::area bacelle__test_part} message
    set char::lef_folder $saved
    error $message
} -returnCodes error -match glob -result {*not a whole number of 0.46 um sites}

test area-missing {a cell without a built LEF fails} -body {
    set saved $char::lef_folder
    set char::lef_folder [case_path arrays]
    catch {char::area bacelle__test_none} message
    set char::lef_folder $saved
    error $message
} -returnCodes error -match glob -result {cannot read *bacelle__test_none.lef}

finish
