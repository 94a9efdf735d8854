#!/usr/bin/env tclsh
# Liberty cross-checks

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
source [file join $here charlib.tcl]
source [file join $here liberty.tcl]

namespace eval cross {
    variable corner $flow::typical

    # Energy: one grid point away from the lightest corner of the table, checked by a
    # second simulation of each A arc from rest, with leakage from static copies
    variable slew_entry 5
    variable load_entry 4
    variable energy_tolerance 5.0
    variable settle 20.0
    variable step 2p

    # Pin capacitance against the drawn gate area times the oxide capacitance. The
    # charge also fills overlap, fringe and wire capacitance, so the measured value
    # must lie above the hand figure, and below 1.6 times it.
    variable cap_low 1.0
    variable cap_high 1.6
    variable epsilon0 8.854e-12
    variable oxide_k 3.9
    variable toxe {
        sky130_fd_pr__nfet_01v8 4.148e-9
        sky130_fd_pr__special_nfet_01v8 4.148e-9
        sky130_fd_pr__pfet_01v8 4.23e-9
    }
}

# Second simulation of the A arcs of one cell: rise from both low with B first, fall
# from both high with B first, and two static copies for the end states' leakage
proc cross::energy_deck {cell corner netlist models slew load {kind c2}} {
    variable settle
    variable step
    lassign [flow::condition $corner] process temperature vdd
    set ramp [char::ramp $slew]
    set lines {}
    lappend lines "bacelle energy cross-check: $cell at $corner"
    lappend lines "* Written by char/cross.tcl"
    lappend lines ".lib \"$models\" $process" ".temp $temperature" ".option klu" ".include \"$netlist\""
    set edge_b 1.0
    set edge_a 6.0
    foreach case {rise fall} {
        set start [expr {$case eq "rise" ? 0 : $vdd}]
        set end [expr {$case eq "rise" ? $vdd : 0}]
        foreach pin {a b} time [list $edge_a $edge_b] {
            lappend lines "V${pin}_$case ${pin}_$case 0 pwl(0 $start ${time}n $start [format %.6g [expr {$time + $ramp}]]n $end)"
        }
        lappend lines "Vpwr_$case vpwr_$case 0 $vdd" \
            [char::instance $case $cell $kind [list a a_$case b b_$case q q_$case] vpwr_$case] \
            "C$case q_$case 0 [format %.6g [expr {$load * 1e-12}]]"
    }
    foreach state {high low} level [list $vdd 0] {
        lappend lines "Vpwr_$state vpwr_$state 0 $vdd" \
            [char::instance $state $cell $kind [list a in_$state b in_$state q q_$state] vpwr_$state] \
            "Vin_$state in_$state 0 $level"
    }
    set stop [expr {$edge_a + $settle}]
    lappend lines "" ".control" "tran $step ${stop}n 0 $step"
    foreach case {rise fall} state {high low} {
        lappend lines "meas tran charge_$case integ i(vpwr_$case) from=${edge_a}n to=${stop}n" \
            "meas tran leak_$case find i(vpwr_$state) at=${stop}n" \
            "meas tran q_$case find v(q_$case) at=${stop}n" \
            "echo \"cross: $case \$&charge_$case \$&leak_$case \$&q_$case\""
    }
    lappend lines "echo \"cross: done\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Energies in pJ from the cross-check log: {rise fall}
proc cross::energies {text vdd load} {
    variable settle
    set found [dict create]
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\y|\yerror:|failed|aborted|fatal} $line]} {
            error "ngspice: $line"
        }
        if {$line eq "cross: done"} {
            set done 1
            continue
        }
        if {![string match "cross:*" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} [string range $line 6 end]]
        if {[llength $fields] != 4 || [lindex $fields 0] ni {rise fall}} {
            error "garbled line '$line'"
        }
        lassign $fields case charge leak level
        foreach value [list $charge $leak $level] {
            flow::number $value "$case energy"
        }
        dict set found $case [list $charge $leak $level]
    }
    if {!$done} {
        error "the log stops before its end"
    }
    set result {}
    foreach case {rise fall} {
        if {![dict exists $found $case]} {
            error "no $case figures in the log"
        }
        lassign [dict get $found $case] charge leak level
        set target [expr {$case eq "rise" ? $vdd : 0}]
        if {abs($level - $target) > 0.01 * $vdd} {
            error "$case: Q at [format %.3f $level] V at the end, not settled"
        }
        set joules [expr {-$vdd * ($charge - $leak * $settle * 1e-9)}]
        if {$case eq "rise"} {
            set joules [expr {$joules - $load * 1e-12 * $vdd * $vdd}]
        }
        lappend result [expr {$joules * 1e12}]
    }
    return $result
}

# The Liberty entry of one internal power table of Q: related pin, when, kind, entries
proc cross::power_entry {library cell pin when kind slew_entry load_entry} {
    set cell_group [liberty::single [liberty::find [lindex $library 3] group cell $cell] library "cell $cell"]
    set output [liberty::single [liberty::find [lindex $cell_group 3] group pin Q] $cell "pin Q"]
    set group [liberty::related [lindex $output 3] internal_power Q $pin $when $cell]
    lassign [liberty::table $library $group $kind "$cell $pin $kind"] rows slews loads
    return [list [lindex $rows $slew_entry $load_entry] [lindex $slews $slew_entry] [lindex $loads $load_entry]]
}

# Pin capacitance of one input in pF
proc cross::pin_capacitance {library cell pin} {
    set cell_group [liberty::single [liberty::find [lindex $library 3] group cell $cell] library "cell $cell"]
    set input [liberty::single [liberty::find [lindex $cell_group 3] group pin $pin] $cell "pin $pin"]
    set value [liberty::attribute [lindex $input 3] capacitance]
    if {![string is double -strict $value] || $value <= 0} {
        error "$cell pin $pin: capacitance '$value' is not a positive number"
    }
    return $value
}

# Hand figure in pF: every drawn gate on the pin, area times the oxide's capacitance
proc cross::gate_capacitance {text cell pin} {
    variable epsilon0
    variable oxide_k
    variable toxe
    set farads 0.0
    set gates 0
    foreach device [flow::spice_devices [flow::subckt_text $text $cell]] {
        set nodes [dict get $device nodes]
        if {[string toupper [lindex $nodes 1]] ne [string toupper $pin]} {
            continue
        }
        set model [dict get $device model]
        if {![dict exists $toxe $model]} {
            error "$cell: no oxide thickness for $model"
        }
        set params [dict get $device params]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "$cell: device [dict get $device name] has no $key"
            }
        }
        set area [expr {[flow::plain_number [dict get $params w]] * [flow::plain_number [dict get $params l]] * 1e-12}]
        set farads [expr {$farads + $area * $oxide_k * $epsilon0 / [dict get $toxe $model]}]
        incr gates
    }
    if {!$gates} {
        error "$cell: no gate on $pin"
    }
    return [list [expr {$farads * 1e12}] $gates]
}

# Judge a ratio against its bounds: a list of pass or fail and the line to print
proc cross::judge {name value reference low high} {
    if {![string is double -strict $value] || ![string is double -strict $reference] || $reference == 0} {
        error "$name: cannot compare '$value' with '$reference'"
    }
    set ratio [expr {$value / $reference}]
    set verdict [expr {$ratio >= $low && $ratio <= $high ? "pass" : "fail"}]
    return [list $verdict [format "%s %s: %.5g against %.5g, ratio %.4f (allowed %.3f to %.3f)" \
                               $verdict $name $value $reference $ratio $low $high]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    proc fail {message} {
        puts stderr "cross: $message"
        exit 1
    }
    if {[catch {flow::options $argv [dict create liberty [file join $top lib bacelle__$cross::corner.lib] \
            build [file join $top build lib cross] netlists [file join $top build extracted] \
            layouts [file join $top build lvs] cells $char::cells]} option]} {
        fail "$option\nusage: tclsh char/cross.tcl \[--liberty FILE\] \[--build DIR\] \[--netlists DIR\] \[--layouts DIR\] \[--cells LIST\]"
    }
    if {[catch {flow::models} models]} {
        fail $models
    }
    if {[catch {liberty::load [file normalize [dict get $option liberty]]} library]} {
        fail $library
    }
    set vdd [lindex [flow::condition $cross::corner] 2]
    set results {}

    # Energy of each A arc against a second simulation
    set runs {}
    foreach cell [dict get $option cells] {
        if {[catch {
            set kind [char::kind $cell]
            lassign [cross::power_entry $library $cell A [char::arc_when $kind a_rise] rise_power \
                         $cross::slew_entry $cross::load_entry] rise slew load
            lassign [cross::power_entry $library $cell A [char::arc_when $kind a_fall] fall_power \
                         $cross::slew_entry $cross::load_entry] fall
            dict set kinds $cell $kind
        } message]} {
            fail $message
        }
        set netlist [file normalize [file join [dict get $option netlists] $cell.spice]]
        if {![file readable $netlist]} {
            fail "cannot read $netlist"
        }
        set folder [file join [dict get $option build] $cell]
        file delete -force $folder
        flow::write_text [file join $folder energy.sp] \
            [cross::energy_deck $cell $cross::corner $netlist $models $slew $load [dict get $kinds $cell]]
        lappend runs [dict create name $cell folder $folder command {ngspice -b energy.sp} \
                          log energy.log statuses {}]
        dict set liberty_energy $cell [list $rise $fall $slew $load]
    }
    set problems [flow::run_all $runs 2 cross]
    if {[dict size $problems]} {
        fail "[join [dict values $problems] {; }]"
    }
    foreach cell [dict get $option cells] {
        lassign [dict get $liberty_energy $cell] rise fall slew load
        set path [file join [dict get $option build] $cell energy.log]
        if {[catch {cross::energies [flow::read_file $path] $vdd $load} simulated]} {
            fail "$path: $simulated"
        }
        set low [expr {1 - $cross::energy_tolerance / 100}]
        set high [expr {1 + $cross::energy_tolerance / 100}]
        foreach kind {rise fall} liberty_value [list $rise $fall] simulated_value $simulated {
            lappend results [cross::judge "$cell A $kind energy (pJ) at $slew ns, $load pF" \
                                 $liberty_value $simulated_value $low $high]
        }
    }

    # Pin capacitance of A against the drawn gates
    foreach cell [dict get $option cells] {
        set path [file join [dict get $option layouts] $cell.spice]
        if {[catch {
            lassign [cross::gate_capacitance [flow::read_file $path] $cell A] hand gates
            set measured [cross::pin_capacitance $library $cell A]
        } message]} {
            fail "$cell: $message"
        }
        lappend results [cross::judge "$cell A capacitance (pF) against $gates drawn gates" \
                             $measured $hand $cross::cap_low $cross::cap_high]
    }

    set failed 0
    foreach result $results {
        lassign $result verdict line
        puts "cross: $line"
        if {$verdict ne "pass"} {
            incr failed
        }
    }
    puts "[expr {[llength $results] - $failed}] passed, $failed failed"
    exit [expr {$failed > 0}]
}
