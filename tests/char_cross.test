# Liberty cross-check tests

source [file join [file dirname [info script]] testlib.tcl]
set argv0 ""
source [file join $::project_root char cross.tcl]

set gates [read_text [case_path char_cross gates.spice]]
set typical [liberty::read_library [read_text [fixture_path verilog typical.lib]]]

# Judging

test judge-inside {a ratio inside the bounds passes} -body {
    lindex [cross::judge x 1.04 1.0 0.95 1.05] 0
} -result pass

test judge-above {a ratio just above the upper bound fails} -body {
    lindex [cross::judge x 1.0501 1.0 0.95 1.05] 0
} -result fail

test judge-below {a ratio just below the lower bound fails} -body {
    lindex [cross::judge x 0.9499 1.0 0.95 1.05] 0
} -result fail

test judge-double {a value twice the reference fails the capacitance bounds} -body {
    lindex [cross::judge x 2.0 1.0 $cross::cap_low $cross::cap_high] 0
} -result fail

test judge-half {a value half the reference fails the energy bounds} -body {
    lindex [cross::judge x 0.5 1.0 0.95 1.05] 0
} -result fail

test judge-garbled {a value that is not a number fails} -body {
    cross::judge x abc 1.0 0.95 1.05
} -returnCodes error -result {x: cannot compare 'abc' with '1.0'}

test judge-zero {a zero reference fails} -body {
    cross::judge x 1.0 0 0.95 1.05
} -returnCodes error -result {x: cannot compare '1.0' with '0'}

# Hand gate capacitance

test gates-hand {gate area times each device's oxide capacitance} -body {
    # nfet: 0.063 um2 x 3.9 x 8.854e-12 / 4.148e-9 = 0.52445 fF
    # pfet: 0.150 um2 x 3.9 x 8.854e-12 / 4.23e-9 = 1.22449 fF
    lassign [cross::gate_capacitance $gates gates A] farads count
    list [format %.4f [expr {$farads * 1e3}]] $count
} -result {1.7489 2}

test gates-other-pin {only the pin's own gates count} -body {
    lassign [cross::gate_capacitance $gates gates B] farads count
    list [format %.4f [expr {$farads * 1e3}]] $count
} -result {0.5245 1}

test gates-special {a 0.36 um special_nfet_01v8 takes the nfet oxide} -body {
    # 0.054 um2 x 3.9 x 8.854e-12 / 4.148e-9 = 0.44953 fF
    lassign [cross::gate_capacitance $gates narrow A] farads count
    list [format %.4f [expr {$farads * 1e3}]] $count
} -result {0.4495 1}

test gates-none {a pin with no gate fails} -body {
    cross::gate_capacitance $gates gates Q
} -returnCodes error -result {gates: no gate on Q}

test gates-unknown-model {a device without an oxide thickness fails} -body {
    cross::gate_capacitance $gates strange A
} -returnCodes error -result {strange: no oxide thickness for sky130_fd_pr__nfet_01v8_lvt}

test gates-missing-cell {a cell missing from the netlist fails} -body {
    cross::gate_capacitance $gates nosuch A
} -returnCodes error -match glob -result {no .subckt nosuch*}

# Liberty entries

test power-entry-rise {the rise power entry of A when B at the stated point} -body {
    cross::power_entry $typical bacelle__c2_weak_1 A B rise_power 5 4
} -match glob -result {* 0.650743 0.02296618}

test power-entry-sense {rise and fall power of one arc are read from different groups} -body {
    set rise [lindex [cross::power_entry $typical bacelle__c2_weak_1 A B rise_power 5 4] 0]
    set fall [lindex [cross::power_entry $typical bacelle__c2_weak_1 A !B fall_power 5 4] 0]
    expr {$rise != $fall}
} -result 1

test power-entry-missing {a when with no group fails} -body {
    cross::power_entry $typical bacelle__c2_weak_1 A A rise_power 5 4
} -returnCodes error -result {bacelle__c2_weak_1: no internal_power group of Q from A when A}

test power-entry-wrong-kind {a group without the table kind fails} -body {
    cross::power_entry $typical bacelle__c2_weak_1 A B fall_power 5 4
} -returnCodes error -match glob -result {*no fall_power table}

test pin-capacitance {the pin capacitance of A is read} -body {
    expr {[cross::pin_capacitance $typical bacelle__c2_weak_1 A] > 0}
} -result 1

test pin-capacitance-missing {a missing cell fails} -body {
    cross::pin_capacitance $typical nosuch_cell A
} -returnCodes error -result {library: no cell nosuch_cell}

# Negative output energies

set ::typical_text [read_text [fixture_path verilog typical.lib]]

proc negative_in {text} {
    cross::negative_energies [liberty::read_library $text] bacelle__c2_weak_1
}

test negative-none {the typical fixture has no negative output energy} -body {
    negative_in $::typical_text
} -result {}

test negative-one {one negative entry is counted with its value} -body {
    negative_in [string map {{"0.027247,} {"-0.002,}} $::typical_text]
} -result {bacelle__c2_weak_1 {{A when B rise_power} {1 -0.002}}}

test negative-least-either-order {two negatives in one table give the lesser, whichever comes first} -body {
    list [negative_in [string map {{"0.027247,} {"-0.002,} { 0.02740644,} { -0.004,}} $::typical_text]] \
        [negative_in [string map {{"0.027247,} {"-0.004,} { 0.02740644,} { -0.002,}} $::typical_text]]
} -result {{bacelle__c2_weak_1 {{A when B rise_power} {2 -0.004}}} {bacelle__c2_weak_1 {{A when B rise_power} {2 -0.004}}}}

test negative-fall {a negative fall entry is counted under its own arc} -body {
    negative_in [string map {{"0.04474703,} {"-0.001,}} $::typical_text]
} -result {bacelle__c2_weak_1 {{A when !B fall_power} {1 -0.001}}}

test negative-zero {an entry of exactly zero is not negative} -body {
    negative_in [string map {{"0.027247,} {"0,}} $::typical_text]
} -result {}

test negative-garbled {a garbled entry fails} -body {
    negative_in [string map {{"0.027247,} {"O.027247,}} $::typical_text]
} -returnCodes error -match glob -result {*O.027247*}

test negative-missing-cell {a cell missing from the Liberty fails} -body {
    cross::negative_energies [liberty::read_library $::typical_text] nosuch_cell
} -returnCodes error -result {library: no cell nosuch_cell}

# Energy cases and their log

test arc-cases-c2 {the plain kind has the four arcs, each ending where its arc leaves Q} -body {
    lmap case [cross::arc_cases c2] {list [dict get $case name] [dict get $case end] [dict get $case q]}
} -result {{a_rise {a 1 b 1} 1} {a_fall {a 0 b 0} 0} {b_rise {a 1 b 1} 1} {b_fall {a 0 b 0} 0}}

test arc-cases-reset {the reset kind adds the release and three clears} -body {
    lmap case [cross::arc_cases c2_reset] {dict get $case arc}
} -result {a_rise a_fall b_rise b_fall reset_b_rise reset_b_fall reset_b_fall reset_b_fall}

proc with_cases {cases script} {
    set saved $cross::cases
    dict set cross::cases c2 $cases
    catch {uplevel 1 $script} result options
    set cross::cases $saved
    return -options $options $result
}

test arc-case-setup-moves-q {a setup edge that moves Q fails} -body {
    with_cases {bad a_rise {a 0 b 1} {b 1 a 1}} {cross::arc_cases c2}
} -returnCodes error -result {bad: Q is not known at the start}

test arc-case-setup-switches {a setup edge that switches Q fails} -body {
    with_cases {bad b_rise {a 0 b 0} {a 1 b 1 a 0}} {cross::arc_cases c2}
} -returnCodes error -result {bad: a setup edge on b moves Q}

test arc-case-wrong-arc {a last edge that gives another arc fails} -body {
    with_cases {bad a_rise {a 1 b 1} {b 0 a 0}} {cross::arc_cases c2}
} -returnCodes error -result {bad: the last edge gives a_fall, not a_rise}

test arc-case-unknown-kind {a kind without cases fails} -body {
    cross::arc_cases nokind
} -returnCodes error -result {no energy cases for kind nokind}

test arc-deck-after-ramp {the arc's edge starts 3 ns after the setup edge's 8.33 ns ramp has ended} -body {
    set deck [cross::arc_deck bacelle__c2_conv_1 $flow::slow /x/cell.spice /x/models.lib 5 0.25 c2]
    list [regexp -line {^Va_a_rise a_a_rise 0 pwl\(0 0.0 12.3333n 0.0 20.6667n 1.6 73.3333n 1.6\)$} $deck] \
        [regexp -line {^Vb_a_rise b_a_rise 0 pwl\(0 0.0 1n 0.0 9.33333n 1.6 73.3333n 1.6\)$} $deck] \
        [regexp -line {^meas tran j_a_rise find i\(vpwr_a_rise\) at=62.3333n$} $deck] \
        [regexp -line {^meas tran e_a_rise integ i\(vpwr_a_rise\) from=12.3333n to=72.3333n$} $deck] \
        [regexp -all -line {^Ca_rise q_a_rise 0 2.5e-13$} $deck]
} -result {1 1 1 1 1}

# A log of the plain kind at 1.6 V and 0.1 pF: every case charges 2e-13 C, leaks
# 1e-12 A and swings rail to rail
proc arc_log {args} {
    set figures [dict create \
        a_rise {-2e-13 -1e-12 -1e-12 0 1.6} a_fall {-1e-13 -1e-12 -1e-12 1.6 0} \
        b_rise {-2e-13 -1e-12 -1e-12 0 1.6} b_fall {-1e-13 -1e-12 -1e-12 1.6 0}]
    foreach {name values} $args {
        dict set figures $name $values
    }
    set lines {}
    dict for {name values} $figures {
        lappend lines "cross: arc $name [join $values]"
    }
    lappend lines "cross: done"
    return [join $lines \n]
}

proc arc_pj {text} {
    dict map {arc value} [cross::arc_energies $text c2 1.6 0.1] {format %.6f $value}
}

test arc-hand {rise: supply energy less leakage and C V dV; fall: no load term} -body {
    arc_pj [arc_log]
} -result [dict create a_rise [format %.6f [expr {(1.6 * (2e-13 - 1e-12 * 60e-9) - 1e-13 * 1.6 * 1.6) * 1e12}]] \
               a_fall [format %.6f [expr {1.6 * (1e-13 - 1e-12 * 60e-9) * 1e12}]] \
               b_rise [format %.6f [expr {(1.6 * (2e-13 - 1e-12 * 60e-9) - 1e-13 * 1.6 * 1.6) * 1e12}]] \
               b_fall [format %.6f [expr {1.6 * (1e-13 - 1e-12 * 60e-9) * 1e12}]]]

test arc-swing {the load term takes the swing that Q made in the window} -body {
    dict get [arc_pj [arc_log a_rise {-2e-13 -1e-12 -1e-12 0.1 1.6}]] a_rise
} -result [format %.6f [expr {(1.6 * (2e-13 - 1e-12 * 60e-9) - 1e-13 * 1.6 * 1.5) * 1e12}]]

test arc-quiet-inside {a current that moved just under 1 % of the energy over the window passes} -body {
    dict get [arc_pj [arc_log a_rise {-2e-13 -1e-12 -6.6e-9 0 1.6}]] a_rise
} -result [format %.6f [expr {(1.6 * (2e-13 - 1e-12 * 60e-9) - 1e-13 * 1.6 * 1.6) * 1e12}]]

test arc-quiet-past {a current that moved just over 1 % of the energy over the window fails} -body {
    arc_pj [arc_log a_rise {-2e-13 -1e-12 -6.8e-9 0 1.6}]
} -returnCodes error -match glob -result {a_rise: the supply current moved by * A over the window's last 10 ns*}

test arc-settled-inside {Q 15.9 mV short of its rail counts as settled} -body {
    dict exists [arc_pj [arc_log a_rise {-2e-13 -1e-12 -1e-12 0 1.5841}]] a_rise
} -result 1

test arc-settled-past {Q 16.1 mV short of its rail fails} -body {
    arc_pj [arc_log a_rise {-2e-13 -1e-12 -1e-12 0 1.5839}]
} -returnCodes error -result {a_rise: Q at 1.5839 V when the window closes, not settled at 1.6 V}

test arc-rise-overshoot {a rise that ends 16.1 mV above the rail fails} -body {
    arc_pj [arc_log a_rise {-2e-13 -1e-12 -1e-12 0 1.6161}]
} -returnCodes error -result {a_rise: Q at 1.6161 V when the window closes, not settled at 1.6 V}

test arc-fall-settled-past {a fall 16.1 mV above ground fails} -body {
    arc_pj [arc_log b_fall {-1e-13 -1e-12 -1e-12 1.6 0.0161}]
} -returnCodes error -result {b_fall: Q at 0.0161 V when the window closes, not settled at 0 V}

test arc-mean {the clear's entry is the mean of its cases, in either order} -body {
    set saved $cross::cases
    dict set cross::cases c2 {
        one a_fall {a 1 b 1} {b 0 a 0}
        two a_fall {a 1 b 1} {b 0 a 0}
    }
    set text "cross: arc one -1e-13 -1e-12 -1e-12 1.6 0\ncross: arc two -3e-13 -1e-12 -1e-12 1.6 0\ncross: done"
    set swapped "cross: arc two -3e-13 -1e-12 -1e-12 1.6 0\ncross: arc one -1e-13 -1e-12 -1e-12 1.6 0\ncross: done"
    set result [list [arc_pj $text] [arc_pj $swapped]]
    set cross::cases $saved
    set result
} -result [list [list a_fall [format %.6f [expr {1.6 * (2e-13 - 1e-12 * 60e-9) * 1e12}]]] \
               [list a_fall [format %.6f [expr {1.6 * (2e-13 - 1e-12 * 60e-9) * 1e12}]]]]

test arc-missing-case {a case missing from the log fails} -body {
    arc_pj [string map {"cross: arc b_fall" "cross: other b_fall"} [arc_log]]
} -returnCodes error -match glob -result {garbled line 'cross: other b_fall*}

test arc-absent-case {a case the log never names fails} -body {
    set text [join [lsearch -all -inline -not [split [arc_log] \n] "cross: arc b_fall *"] \n]
    arc_pj $text
} -returnCodes error -result {no figures for case b_fall in the log}

test arc-twice {a case reported twice fails} -body {
    arc_pj "cross: arc a_rise -2e-13 -1e-12 -1e-12 0 1.6\n[arc_log]"
} -returnCodes error -result {case a_rise is reported twice}

test arc-garbled {a garbled figure fails} -body {
    arc_pj [arc_log a_rise {-2e-13 -1e-12 abc 0 1.6}]
} -returnCodes error -match glob -result {*abc*}

test arc-no-end {a log that stops early fails} -body {
    arc_pj [string map {"cross: done" ""} [arc_log]]
} -returnCodes error -result {the log stops before its end}

test arc-ngspice-error {an ngspice error fails} -body {
    arc_pj "Error: measure e_a_rise failed\n[arc_log]"
} -returnCodes error -match glob -result {ngspice: *}

finish
