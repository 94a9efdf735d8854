# Characteriser tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root char charlib.tcl]

# Write a log for one grid point: measures is a dict of edge index and a dict of
# measure name and value; every other measure gets a plausible value
proc fake_log {slew load measures {sequence plain} {vdd 1.8} {quiet -1e-11}} {
    set saved $char::sequence
    set char::sequence $sequence
    set edges [char::edges $slew $load]
    set char::sequence $saved
    set stop [expr {[dict get [lindex $edges end] start] + [char::period $slew $load]}]
    set lines [list "char: p0_0 point $slew $load $stop" "char: p0_0 quiet $quiet"]
    foreach edge $edges {
        set index [dict get $edge index]
        set values [dict create e -1e-14 v [expr {[dict get $edge after] * $vdd}]]
        if {[dict get $edge arc] ne ""} {
            dict set values d 1e-10
            dict set values s 5e-11
            dict set values b [expr {[dict get $edge before] * $vdd}]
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

test edges-reset-histories {the reset kind's histories sequence runs the C2 one back to rest, then the clears} -body {
    set char::sequence histories
    set arcs [lmap edge [char::edges 0.1 0.01 c2_reset] {dict get $edge arc}]
    set char::sequence plain
    list [llength $arcs] [lrange [lsearch -all -inline -not $arcs {}] 8 end]
} -cleanup {
    set char::sequence plain
} -result {34 {a_rise a_fall b_rise reset_b_fall reset_b_rise reset_b_fall - b_rise reset_b_fall - -}}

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
    list [char::max_step 0.006] [format %.3f [char::max_step 0.06]] [char::max_step 0.6]
} -result {0.02 0.050 0.1}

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
    set log [char::read_log [fake_log 0.1 0.01 [dict create 1 {d 2.5e-10 s 8e-11 e -5e-14}] plain 1.8 0]]
    set figures [char::point_figures $log p0_0 1.8]
    list [dict get $figures delay_a_rise] [dict get $figures transition_a_rise] \
        [format %.5f [dict get $figures energy_a_rise]] [format %.4f [dict get $figures cap_b_rise]]
} -result {0.25 0.08 0.05760 0.0020}

test figures-energy-rise {a rising arc's energy loses the load's C V^2, a falling one keeps it} -body {
    # 40 fC from 1.8 V is 72 fJ; 10 fF at 1.8 V is 32.4 fJ
    set log [char::read_log [fake_log 0.1 0.01 [dict create 1 {e -4e-14} 3 {e -4e-14}] plain 1.8 0]]
    set figures [char::point_figures $log p0_0 1.8]
    list [format %.4f [expr {[dict get $figures energy_a_rise] * 1e3}]] \
        [format %.4f [expr {[dict get $figures energy_a_fall] * 1e3}]]
} -result {39.6000 72.0000}

test figures-leakage-off {the quiet current over the period comes off the energy} -body {
    # 1 uA over a 2.267 ns period is 2.267 fC, so 37.733 fC at 1.8 V
    set log [char::read_log [fake_log 0.1 0.01 [dict create 3 {e -4e-14}] plain 1.8 -1e-6]]
    format %.4f [expr {[dict get [char::point_figures $log p0_0 1.8] energy_a_fall] * 1e3}]
} -result {67.9200}

test figures-rise-swing {a rise that starts 0.1 V up takes the load's charge for 1.7 V only} -body {
    # 72 fJ less 10 fF x 1.8 V x 1.7 V = 30.6 fJ
    set log [char::read_log [fake_log 0.1 0.01 [dict create 1 {e -4e-14 b 0.1}] plain 1.8 0]]
    format %.4f [expr {[dict get [char::point_figures $log p0_0 1.8] energy_a_rise] * 1e3}]
} -result {41.4000}

test figures-rise-short {a rise that ends 2 mV short of the rail takes the load's charge for 1.798 V} -body {
    # 72 fJ less 10 fF x 1.8 V x 1.798 V = 32.364 fJ
    set log [char::read_log [fake_log 0.1 0.01 [dict create 1 {e -4e-14 v 1.798}] plain 1.8 0]]
    format %.4f [expr {[dict get [char::point_figures $log p0_0 1.8] energy_a_rise] * 1e3}]
} -result {39.6360}

test figures-fall-no-load {a fall takes no load charge off, whatever Q did at the window's start} -body {
    set log [char::read_log [fake_log 0.1 0.01 [dict create 3 {e -4e-14 b 1.79}] plain 1.8 0]]
    format %.4f [expr {[dict get [char::point_figures $log p0_0 1.8] energy_a_fall] * 1e3}]
} -result {72.0000}

test figures-no-quiet {a point without its quiet current fails at its use} -body {
    set text [string map {"char: p0_0 quiet -1e-11\n" ""} [fake_log 0.1 0.01 {}]]
    char::point_figures [char::read_log $text] p0_0 1.8
} -returnCodes error -result {p0_0: no quiet current in the log}

test log-quiet-twice {a quiet current reported twice fails} -body {
    char::read_log [string map {"char: done" "char: p0_0 quiet 0\nchar: done"} [fake_log 0.1 0.01 {}]]
} -returnCodes error -result {p0_0 quiet current is reported twice}

test log-quiet-garbled {a quiet line with two values fails} -body {
    char::read_log [string map {"char: p0_0 quiet -1e-11" "char: p0_0 quiet -1e-11 0"} [fake_log 0.1 0.01 {}]]
} -returnCodes error -match glob -result {garbled quiet line*}

test deck-quiet {each grid point takes its quiet current 0.05 ns before the first edge} -body {
    set deck [char::timing_deck bacelle__c2_conv_1 tt_027C_1v80 /x/cell.spice /x/models.lib]
    list [regexp -all -line {^meas tran l_p\d_\d find i\(vpwr\) at=0\.95n$} $deck] \
        [regexp -all -line {^meas tran l_p\d_\d_\d} $deck] [regexp -all -line {^meas tran b_p\d_\d_\d find v\(q\)} $deck]
} -result {49 0 196}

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
    set pulses [dict create]
    foreach key [char::pulse_keys $kind] {
        dict set pulses $key [lrepeat $count 0.1]
    }
    return [dict create kind $kind tables $tables pins $pins pulses $pulses]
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

# Pulse search: kinds and deck

test pulse-keys {the reset kind pulses RESET_B low from both held-high states, and the plain kind has no pulse} -body {
    list [char::pulse_keys c2_reset] [char::pulse_keys c2] \
        [lmap {pin edge levels} [char::pulse_entries c2_reset] {char::levels_tag $levels}]
} -result {{{reset_b fall}} {} {a1b0 a0b1}}

test pulse-entry-rise {a kind with a high pulse fails, since only low pulses are searched} -setup {
    dict set char::kinds pulse_test [dict get $char::kinds c2_reset]
    dict set char::kinds pulse_test pulses {reset_b rise {a 1 b 0}}
} -body {
    char::pulse_keys pulse_test
} -cleanup {
    dict unset char::kinds pulse_test
} -returnCodes error -result {kind pulse_test: only low pulses are searched, not a rise pulse on reset_b}

test pulse-entry-level {a kind whose pulse holds an input that it does not have fails} -setup {
    dict set char::kinds pulse_test [dict get $char::kinds c2_reset]
    dict set char::kinds pulse_test pulses {reset_b fall {a 1 c 0}}
} -body {
    char::pulse_keys pulse_test
} -cleanup {
    dict unset char::kinds pulse_test
} -returnCodes error -result {kind pulse_test: bad held level 'c 0' for the pulse on reset_b}

test pulse-deck-none {a kind without a pulse gets no pulse deck} -body {
    char::pulse_deck bacelle__c2_conv_1 tt_027C_1v80 /x/cell.spice /x/models.lib c2
} -returnCodes error -result {kind c2 has no pulse to search}

set ::pulse_deck [char::pulse_deck bacelle__c2_conv_reset_1 tt_027C_1v80 /x/cell.spice /x/models.lib c2_reset]

test pulse-deck-instances {the deck holds both states at every slew, each at the lightest load with its own pulse source} -body {
    list [regexp -all -line {^Xreset_b_\d_a1b0 high part reset_b_\d_a1b0 q_reset_b_\d_a1b0 vpwr 0 vpwr 0 bacelle__c2_conv_reset_1$} $::pulse_deck] \
        [regexp -all -line {^Xreset_b_\d_a0b1 part high reset_b_\d_a0b1 q_reset_b_\d_a0b1 vpwr 0 vpwr 0 bacelle__c2_conv_reset_1$} $::pulse_deck] \
        [regexp -all -line {^Creset_b_\d_a[01]b[01] q_reset_b_\d_a[01]b[01] 0 5e-16$} $::pulse_deck] \
        [regexp -all -line {^Vreset_b_\d_a[01]b[01] reset_b_\d_a[01]b[01] 0 pwl\(0 1.80 1 1.80\)$} $::pulse_deck] \
        [regexp -line {^Vpart part 0 pwl\(0 1.80 0.2n 1.80 0.216667n 0\)$} $::pulse_deck] \
        [regexp -all -line {^\.option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1.8e-09$} $::pulse_deck]
} -result {7 7 14 14 1 1}

test pulse-deck-search {the deck brackets, bisects 11 steps from 10 ps to 2000 ps, checks one picosecond above, and reports every search} -body {
    list [flow::bisection_steps 10 [char::pulse_high 1.5] 1] [regexp -all -line {^repeat 11$} $::pulse_deck] \
        [regexp -all -line {^tran 1p 8.6n 0 0.02n$} $::pulse_deck] \
        [regexp -all -line {^\* search bracket, (high|low) end$} $::pulse_deck] \
        [regexp -all -line {^let ck_reset_b_\d_a[01]b[01] = hi_reset_b_\d_a[01]b[01] \+ 1e-12$} $::pulse_deck] \
        [regexp -all -line {^let hi_reset_b_6_a[01]b[01] = 2e-09$} $::pulse_deck] \
        [regexp -all -line {^echo "char: pulse reset_b \d \S+ a[01]b[01] (\$&\w+ ?){6}"$} $::pulse_deck] \
        [regexp -all {echo "char: done"} $::pulse_deck]
} -result {11 1 4 2 14 2 14 1}

test pulse-deck-window {each search judges Q over 1 ns from 2 ns after its longest pulse has ended} -body {
    # slew 1.5 ns: ramp 2.5 ns, longest pulse 500 ps + 0.6 * 2.5 ns, so 1 + 2 + 2.5 + 2 ns
    regexp -inline -line {^meas tran qa_reset_b_6_a1b0 max .*$} $::pulse_deck
} -result {{meas tran qa_reset_b_6_a1b0 max v(q_reset_b_6_a1b0) from=7.5n to=8.5n}}

# Pulse search: log lines and the least width

# Pulse log at tt: every search reports a bracketed width, a1b0 at 200 ps plus 10 ps per
# slew and a0b1 3 ps above it, unless changes gives other fields for "index tag"
proc pulse_log {{changes {}}} {
    set lines {}
    dict for {name search} [char::pulse_searches tt_027C_1v80 c2_reset] {
        set key "[dict get $search index] [dict get $search tag]"
        set high [expr {(200 + 10 * [dict get $search index] + ([dict get $search tag] eq "a0b1" ? 3 : 0)) * 1e-12}]
        set fields [dict create st 0 lo [expr {$high - 0.5e-12}] hi $high pw [expr {$high + 1e-12}] qb 1.8 qa 1e-7]
        if {[dict exists $changes $key]} {
            set fields [dict merge $fields [dict get $changes $key]]
        }
        if {[dict get $fields st] ne "drop"} {
            set where "[dict get $search index] [dict get $search slew] [dict get $search tag]"
            lappend lines "char: pulse reset_b $where [join [dict values $fields]]"
        }
    }
    lappend lines "char: done"
    return [join $lines \n]
}

# Least widths in ps from a pulse log
proc pulse_widths {text} {
    set tables [char::pulse_tables [char::read_log $text] tt_027C_1v80 c2_reset]
    lmap width [dict get $tables {reset_b fall}] {format %.3f [expr {$width * 1000}]}
}

test pulse-log-reads {the least width at each slew is the greater state's upper bound plus the 1 ps guard} -body {
    pulse_widths [pulse_log]
} -result {204.000 214.000 224.000 234.000 244.000 254.000 264.000}

test pulse-greater-first {the first state is kept where it needs the longer pulse} -body {
    lindex [pulse_widths [pulse_log {{2 a1b0} {lo 249.5e-12 hi 250e-12 pw 251e-12}}]] 2
} -result 251.000

test pulse-greater-second {the second state is kept where it needs the longer pulse} -body {
    lindex [pulse_widths [pulse_log {{2 a0b1} {lo 259.5e-12 hi 260e-12 pw 261e-12}}]] 2
} -result 261.000

test pulse-log-garbled {a pulse line with a word for a number fails} -body {
    pulse_widths [pulse_log {{3 a1b0} {qa none}}]
} -returnCodes error -result {reset_b pulse at slew 3 from a1b0: cannot read 'none' as a number}

test pulse-log-short {a pulse line cut short fails} -body {
    pulse_widths [pulse_log {{3 a1b0} {qa {}}}]
} -returnCodes error -match glob -result {garbled pulse line 'char: pulse reset_b 3 0.122474 a1b0 0 *'}

test pulse-log-missing {a log without one search fails at its slew and state} -body {
    pulse_widths [pulse_log {{4 a0b1} {st drop}}]
} -returnCodes error -result {reset_b pulse at slew 0.282311 ns from a0b1: not in the log}

test pulse-log-twice {a search reported twice fails} -body {
    set text [pulse_log]
    regexp -line {^char: pulse reset_b 1 .*$} $text line
    pulse_widths [string map [list "char: done" "$line\nchar: done"] $text]
} -returnCodes error -result {reset_b pulse at slew 1 from a1b0 is reported twice}

test pulse-log-other-slew {a search logged at another slew than the grid's fails} -body {
    pulse_widths [string map {"reset_b 5 0.650743 a1b0" "reset_b 5 0.65 a1b0"} [pulse_log]]
} -returnCodes error -result {reset_b pulse at slew 0.650743 ns from a1b0: the log's slew 0.65 is not the grid's}

test pulse-no-bracket-short {a search whose shortest pulse already clears Q fails} -body {
    pulse_widths [pulse_log {{0 a1b0} {st 1}}]
} -returnCodes error -result {reset_b pulse at slew 0.01 ns from a1b0: a 10 ps pulse already clears Q, so the search has no bracket}

test pulse-no-bracket-long {a search whose longest pulse does not clear Q fails} -body {
    pulse_widths [pulse_log {{6 a0b1} {st 2}}]
} -returnCodes error -result {reset_b pulse at slew 1.5 ns from a0b1: no pulse up to 2000 ps clears Q, so the search has no bracket}

test pulse-unknown-state {a search state that is not 0, 1 or 2 fails} -body {
    pulse_widths [pulse_log {{6 a0b1} {st 0.5}}]
} -returnCodes error -result {reset_b pulse at slew 1.5 ns from a0b1: unknown search state '0.5'}

test pulse-step-inside {a bracket of 0.99 ps has finished} -body {
    lindex [pulse_widths [pulse_log {{1 a0b1} {lo 212.01e-12}}]] 1
} -result 214.000

test pulse-step-past {a bracket of 1.02 ps has not finished} -body {
    pulse_widths [pulse_log {{1 a0b1} {lo 211.98e-12}}]
} -returnCodes error -result {reset_b pulse at slew 0.0230506 ns from a0b1: the search ends with 211.980 to 213.000 ps, not within 1 ps}

test pulse-width-inside {a check pulse 0.9 ps off the bound plus the guard passes} -body {
    lindex [pulse_widths [pulse_log {{0 a1b0} {pw 201.9e-12}}]] 0
} -result 204.000

test pulse-width-past {a check pulse 1.1 ps off the bound plus the guard fails} -body {
    pulse_widths [pulse_log {{0 a1b0} {pw 202.1e-12}}]
} -returnCodes error -result {reset_b pulse at slew 0.01 ns from a1b0: the check pulse is 202.100 ps wide, not 201.000 ps}

test pulse-cleared-inside {Q at 0.1799 V after the check pulse has cleared} -body {
    lindex [pulse_widths [pulse_log {{5 a0b1} {qa 0.1799}}]] 5
} -result 254.000

test pulse-cleared-past {Q at 0.1801 V after the check pulse did not clear, which fails} -body {
    pulse_widths [pulse_log {{5 a0b1} {qa 0.1801}}]
} -returnCodes error -result {reset_b pulse at slew 0.650743 ns from a0b1: Q is at 0.1801 V after the found 254.000 ps pulse, so it did not clear again}

test pulse-before-inside {Q at 1.6201 V before the check pulse is high} -body {
    lindex [pulse_widths [pulse_log {{5 a1b0} {qb 1.6201}}]] 5
} -result 254.000

test pulse-before-past {Q at 1.6199 V before the check pulse is not high, which fails} -body {
    pulse_widths [pulse_log {{5 a1b0} {qb 1.6199}}]
} -returnCodes error -result {reset_b pulse at slew 0.650743 ns from a1b0: Q is at 1.62 V before the check pulse, not high}

test pulse-steps {11 steps bring 10 to 2000 ps within 1 ps, and an empty bracket fails} -body {
    list [flow::bisection_steps 10 2000 1] [flow::bisection_steps 10 11 1] [catch {flow::bisection_steps 10 10 1} message] $message
} -result {11 0 1 {a search needs 0 < low < high and a positive step}}

test pulse-fields-short {a check line with five fields fails} -body {
    pulse::width_ps test {0 1e-10 1.01e-10 1.01e-10 1.8} 1.8 \
        {range_low 10 range_high 2000 step 1 tolerance 1 high_level 0.9 low_level 0.1}
} -returnCodes error -result {test: 5 search fields, not 6}

# Pulse search: Liberty

test cell-text-pulse {pin (RESET_B) carries the least pulse as a min_pulse_width table, and no other pin does} -setup {
    set saved $char::lef_folder
    set char::lef_folder [case_path arrays]
} -body {
    set leakage [dict create]
    foreach state [dict keys [dict get $char::kinds c2_reset states]] {
        dict set leakage $state 1.0
    }
    set figures [flat_figures c2_reset tt_027C_1v80]
    dict set figures pulses {reset_b fall} {0.11 0.12 0.13 0.14 0.15 0.16 0.17}
    set text [join [char::cell_text bacelle__test_10 tt_027C_1v80 $figures $leakage] \n]
    set reset [string range $text [string first "pin (RESET_B)" $text] [string first "pin (Q)" $text]]
    list [regexp -all {min_pulse_width} $text] \
        [regexp {\n      timing \(\) \{\n        related_pin : "RESET_B";\n        timing_type : min_pulse_width;\n        fall_constraint \(pulse_width_7\) \{\n            values \("0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.17"\);\n        \}\n      \}\n    \}\n} $reset]
} -cleanup {
    set char::lef_folder $saved
} -result {1 1}

test cell-text-no-pulse {a reset cell's figures without its least pulse fail} -setup {
    set saved $char::lef_folder
    set char::lef_folder [case_path arrays]
} -body {
    set figures [flat_figures c2_reset tt_027C_1v80]
    dict unset figures pulses
    char::cell_text bacelle__test_10 tt_027C_1v80 $figures {a0b0 1.0}
} -cleanup {
    set char::lef_folder $saved
} -returnCodes error -result {bacelle__test_10: no least fall pulse of RESET_B}

test cell-text-short-pulse {a least pulse table one value short fails} -setup {
    set saved $char::lef_folder
    set char::lef_folder [case_path arrays]
} -body {
    set figures [flat_figures c2_reset tt_027C_1v80]
    dict set figures pulses {reset_b fall} {0.11 0.12 0.13 0.14 0.15 0.16}
    char::cell_text bacelle__test_10 tt_027C_1v80 $figures {a0b0 1.0}
} -cleanup {
    set char::lef_folder $saved
} -returnCodes error -result {bacelle__test_10: the least fall pulse of RESET_B holds 6 values, not 7}

test cell-text-plain-no-pulse {a cell without a pulsed input has no min_pulse_width group} -setup {
    set saved $char::lef_folder
    set char::lef_folder [case_path arrays]
} -body {
    set text [join [char::cell_text bacelle__test_10 tt_027C_1v80 [flat_figures c2 tt_027C_1v80] {a0b0 1.0}] \n]
    regexp -all {min_pulse_width|_constraint} $text
} -cleanup {
    set char::lef_folder $saved
} -result 0

test library-pulse-template {the library header has the pulse template over the related pin's transition at the grid's slews} -body {
    regexp -inline {lu_table_template \(pulse_width_7\) \{[^\}]*\}} [char::library_text ss_n40C_1v60 {}]
} -result [list "lu_table_template (pulse_width_7) \{
    variable_1 : related_pin_transition;
    index_1 (\"0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5\");
  \}"]

# Pulse search in ngspice on the sign-off netlist at one slew, and a second plain transient
# at 5 % either side of the found width

set ::reset_netlist [file join $::project_root build extracted bacelle__c2_conv_reset_1.spice]

# Plain deck: each state of each factor gets its own pulse, written here as a trapezoid or,
# under the ramp, a triangle with the ramp's slopes
proc second_pulse_deck {width slew} {
    lassign [flow::condition tt_027C_1v80] process temperature vdd
    set ramp [expr {$slew / 0.6}]
    set lines [list "pulse search second simulation" ".lib \"$::models\" $process" ".temp $temperature" \
                   ".option klu" ".include \"$::reset_netlist\"" "Vpwr vpwr 0 $vdd" "Vhigh high 0 $vdd" \
                   "Vpart part 0 pwl(0 $vdd 0.2n $vdd 0.25n 0)"]
    set measures {}
    set echo "echo \"second:"
    foreach state {a1b0 a0b1} inputs {{high part} {part high}} {
        foreach factor {plus minus} share {1.05 0.95} {
            set tag ${state}_$factor
            set pulse [expr {$width * $share}]
            if {$pulse >= $ramp} {
                set points [list 1n $vdd [expr {1 + $ramp}]n 0 [expr {1 + $pulse}]n 0 [expr {1 + $pulse + $ramp}]n $vdd]
            } else {
                set tip [expr {($pulse + $ramp) / 2}]
                set points [list 1n $vdd [expr {1 + $tip}]n [expr {$vdd * (1 - $tip / $ramp)}] \
                                [expr {1 + 2 * $tip}]n $vdd]
            }
            set from [expr {1 + $pulse + $ramp + 2}]
            lappend lines "Vr_$tag r_$tag 0 pwl(0 $vdd $points)" \
                "X$tag $inputs r_$tag q_$tag vpwr 0 vpwr 0 bacelle__c2_conv_reset_1" "C$tag q_$tag 0 0.5f"
            lappend measures "meas tran m_$tag max v(q_$tag) from=${from}n to=[expr {$from + 1}]n" \
                "meas tran w_$tag trig v(r_$tag) val=[expr {$vdd / 2}] fall=1 targ v(r_$tag) val=[expr {$vdd / 2}] rise=1"
            append echo " $tag \$&m_$tag \$&w_$tag"
        }
    }
    lappend lines ".control" "tran 1p 8n 0 2p" {*}$measures "$echo\"" "echo \"second: done\"" ".endc" ".end" ""
    return [join $lines \n]
}

test ngspice-pulse {the least RESET_B pulse at one slew clears Q at 5 % over and not at 5 % under} -setup {
    dict set char::grids test_corner {slews {0.122474} loads {0.0005}}
    dict set flow::conditions test_corner {tt 27 1.80}
} -body {
    if {![file readable $::reset_netlist]} {
        error "missing $::reset_netlist: make extracted writes it"
    }
    set folder [makeDirectory pulse]
    flow::write_file [file join $folder pulse.sp] \
        [char::pulse_deck bacelle__c2_conv_reset_1 test_corner $::reset_netlist $::models c2_reset]
    puts "ngspice: pulse search at tt, 0.122474 ns"
    set log [char::read_log [run_ngspice $folder pulse.sp]]
    set width [lindex [dict get [char::pulse_tables $log test_corner c2_reset] {reset_b fall}] 0]
    set states [lmap tag {a1b0 a0b1} {format "%s %.3f ps" $tag [expr {[lindex [dict get $log pulses reset_b 0 $tag] 3] * 1e12}]}]
    puts "ngspice: least pulse [format %.3f [expr {$width * 1000}]] ps, bounds [join $states {, }]"

    set folder [makeDirectory second_pulse]
    flow::write_file [file join $folder deck.sp] [second_pulse_deck $width 0.122474]
    puts "ngspice: second transient at 5 % either side"
    set entries [flow::tagged_lines [run_ngspice $folder deck.sp] second]
    if {[llength $entries] != 1 || [llength [lindex $entries 0 1]] != 12} {
        error "garbled second simulation log"
    }
    set result {}
    foreach {tag level measured} [lindex $entries 0 1] {
        set level [flow::number $level $tag]
        set measured [expr {[flow::number $measured $tag] * 1e9}]
        set wanted [expr {$width * ([string match *plus $tag] ? 1.05 : 0.95)}]
        puts [format "ngspice: %s %.3f ps wide, Q %.4g V" $tag [expr {$measured * 1000}] $level]
        if {abs($measured - $wanted) > 0.0005} {
            error "$tag pulse is [format %.4f $measured] ns wide, not [format %.4f $wanted] ns"
        }
        lappend result $tag [expr {$level < 0.18 ? "cleared" : $level > 1.62 ? "held" : "between"}]
    }

    # The state that sets the width must hold at 5 % under it
    set greater [expr {[lindex [dict get $log pulses reset_b 0 a0b1] 3] >= [lindex [dict get $log pulses reset_b 0 a1b0] 3] ? "a0b1" : "a1b0"}]
    list [expr {$width > 0.05 && $width < 1.0}] [dict get $result ${greater}_plus] [dict get $result ${greater}_minus] \
        [dict get $result [expr {$greater eq "a0b1" ? "a1b0" : "a0b1"}]_plus]
} -cleanup {
    dict unset char::grids test_corner
    dict unset flow::conditions test_corner
} -result {1 cleared held cleared}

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
