# Liberty cross-check tests

source [file join [file dirname [info script]] testlib.tcl]
set argv0 ""
source [file join $::project_root char cross.tcl]

set gates [read_text [case_path char_cross gates.spice]]
set energy_log [read_text [case_path char_cross energy.txt]]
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

# Second simulation's energies

test energies-hand {energies are the supply charge less leakage, and C V^2 off the rise} -body {
    # rise: 1.8 V x (25 fC - 100 nA x 20 ns) - 10 fF x 1.8 V^2 = 41.4 - 32.4 = 9.0 fJ
    # fall: 1.8 V x (12 fC - 200 nA x 20 ns) = 14.4 fJ
    lmap value [cross::energies $energy_log 1.8 0.01] {format %.4f [expr {$value * 1e3}]}
} -result {9.0000 14.4000}

test energies-unsettled {a Q short of its rail at the end fails} -body {
    cross::energies [string map {"-1e-7 1.8" "-1e-7 1.5"} $energy_log] 1.8 0.01
} -returnCodes error -result {rise: Q at 1.500 V at the end, not settled}

test energies-rise-overshoot {a rise that ends 19 mV above the rail fails} -body {
    cross::energies [string map {"-1e-7 1.8" "-1e-7 1.819"} $energy_log] 1.8 0.01
} -returnCodes error -result {rise: Q at 1.819 V at the end, not settled}

test energies-fall-stuck {a fall stuck at mid-rail fails} -body {
    cross::energies [string map {"-2e-7 0.0" "-2e-7 0.9"} $energy_log] 1.8 0.01
} -returnCodes error -result {fall: Q at 0.900 V at the end, not settled}

test energies-fall-short {a fall that ends 19 mV above ground fails} -body {
    cross::energies [string map {"-2e-7 0.0" "-2e-7 0.019"} $energy_log] 1.8 0.01
} -returnCodes error -result {fall: Q at 0.019 V at the end, not settled}

test energies-settled-inside {a rise and a fall that end 17 mV off their rails count as settled} -body {
    set log [string map {"-1e-7 1.8" "-1e-7 1.817" "-2e-7 0.0" "-2e-7 0.017"} $energy_log]
    lmap value [cross::energies $log 1.8 0.01] {format %.4f [expr {$value * 1e3}]}
} -result {9.0000 14.4000}

test energies-missing {a case missing from the log fails} -body {
    cross::energies [regsub -line {^cross: fall.*$} $energy_log {}] 1.8 0.01
} -returnCodes error -result {no fall figures in the log}

test energies-garbled {a garbled figure fails} -body {
    cross::energies [string map {-2.5e-14 -2.5e-1x4} $energy_log] 1.8 0.01
} -returnCodes error -match glob -result {*cannot read '-2.5e-1x4' as a number}

test energies-empty-measure {a measure that ngspice left empty fails} -body {
    cross::energies [string map {"-2e-7 0.0" "0.0"} $energy_log] 1.8 0.01
} -returnCodes error -match glob -result {garbled line*}

test energies-no-end {a log that stops early fails} -body {
    cross::energies [string map {"cross: done" ""} $energy_log] 1.8 0.01
} -returnCodes error -result {the log stops before its end}

test energies-error {an ngspice error fails} -body {
    cross::energies "Error: measure charge_rise failed\n$energy_log" 1.8 0.01
} -returnCodes error -match glob -result {ngspice: Error*}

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

finish
