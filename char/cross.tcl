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

    # Heaviest load at the slow corner: every output arc at the middle and the last slew, each from
    # quiet rest, in a window that closes on a quiet supply. Setup edges start at
    # heavy_first (ns), the edge of the arc heavy_setup after their ramp has ended,
    # and its window runs heavy_settle on. The current still flowing when the window closes, over the
    # whole window, may carry at most heavy_quiet (%) of the energy.
    variable heavy_corner $flow::slow
    variable heavy_slew_entries {3 6}
    variable heavy_first 1.0
    variable heavy_setup 3.0
    variable heavy_settle 60.0
    variable heavy_step 10p
    variable heavy_quiet 1.0

    # Cases of each kind: name, arc, input levels at the start, then the input edges,
    # the last of which is the arc's. The clear's entry is the mean over the three
    # states that hold Q high, as the characteriser takes it.
    variable heavy_cases {
        c2 {
            a_rise a_rise {a 0 b 0} {b 1 a 1}
            a_fall a_fall {a 1 b 1} {b 0 a 0}
            b_rise b_rise {a 0 b 0} {a 1 b 1}
            b_fall b_fall {a 1 b 1} {a 0 b 0}
        }
        c2_reset {
            a_rise a_rise {a 0 b 0 reset_b 1} {b 1 a 1}
            a_fall a_fall {a 1 b 1 reset_b 1} {b 0 a 0}
            b_rise b_rise {a 0 b 0 reset_b 1} {a 1 b 1}
            b_fall b_fall {a 1 b 1 reset_b 1} {a 0 b 0}
            release reset_b_rise {a 1 b 1 reset_b 0} {reset_b 1}
            clear_11 reset_b_fall {a 1 b 1 reset_b 1} {reset_b 0}
            clear_10 reset_b_fall {a 1 b 1 reset_b 1} {b 0 reset_b 0}
            clear_01 reset_b_fall {a 1 b 1 reset_b 1} {a 0 reset_b 0}
        }
    }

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

# Heavy cases of a kind as dicts of name, arc, start levels, edges and the levels at
# the end. Fail unless Q starts in a known state, only the last edge moves it, and it
# moves as the arc says.
proc cross::heavy_case_list {kind} {
    variable heavy_cases
    if {![dict exists $heavy_cases $kind]} {
        error "no heavy cases for kind $kind"
    }
    set inputs [dict get [char::kind_entry $kind] inputs]
    set cases {}
    foreach {name arc start edges} [dict get $heavy_cases $kind] {
        if {[lsort [dict keys $start]] ne [lsort $inputs]} {
            error "$name: start levels of [dict keys $start], not of $inputs"
        }
        if {[dict exists $start reset_b] && ![dict get $start reset_b]} {
            set q 0
        } elseif {[dict get $start a] == [dict get $start b]} {
            set q [dict get $start a]
        } else {
            error "$name: Q is not known at the start"
        }
        set levels $start
        set count 0
        foreach {pin level} $edges {
            incr count
            dict set levels $pin $level
            set next [char::next_q $levels $q]
            if {$count < [llength $edges] / 2} {
                if {$next != $q} {
                    error "$name: a setup edge on $pin moves Q"
                }
                continue
            }
            set word [expr {$next > $q ? "rise" : $next < $q ? "fall" : "none"}]
            if {"${pin}_$word" ne $arc} {
                error "$name: the last edge gives ${pin}_$word, not $arc"
            }
            set q $next
        }
        lappend cases [dict create name $name arc $arc start $start edges $edges end $levels q $q]
    }
    return $cases
}

# Second simulation of every output arc of one cell at one slew and load, each case
# from quiet rest with its own supply, and a static copy at its end levels for leakage
proc cross::heavy_deck {cell corner netlist models slew load kind} {
    variable heavy_first
    variable heavy_setup
    variable heavy_settle
    variable heavy_step
    lassign [flow::condition $corner] process temperature vdd
    set ramp [char::ramp $slew]
    set active [expr {$heavy_first + $ramp + $heavy_setup}]
    set stop [expr {$active + $heavy_settle}]
    set lines [list "bacelle heavy-load energy cross-check: $cell at $corner" "* Written by char/cross.tcl"                    ".lib \"$models\" $process" ".temp $temperature" ".option klu" ".include \"$netlist\""]
    set measures {}
    foreach case [heavy_case_list $kind] {
        set name [dict get $case name]
        set edges [dict get $case edges]
        set nets [dict create q q_$name]
        set static [dict create q q_s$name]
        dict for {pin level} [dict get $case start] {
            set points [list 0 [expr {$level * $vdd}]]
            set count 0
            foreach {moved new} $edges {
                incr count
                if {$moved ne $pin} {
                    continue
                }
                set time [expr {$count == [llength $edges] / 2 ? $active : $heavy_first}]
                lappend points [format %.6gn $time] [expr {$level * $vdd}] \
                    [format %.6gn [expr {$time + $ramp}]] [expr {$new * $vdd}]
                set level $new
            }
            lappend points [format %.6gn [expr {$stop + 1}]] [expr {$level * $vdd}]
            lappend lines "V${pin}_$name ${pin}_$name 0 pwl([join $points])"
            dict set nets $pin ${pin}_$name
            dict set static $pin [expr {[dict get $case end $pin] ? "vpwr_s$name" : 0}]
        }
        lappend lines "Vpwr_$name vpwr_$name 0 $vdd" [char::instance $name $cell $kind $nets vpwr_$name] \
            "C$name q_$name 0 [format %.6g [expr {$load * 1e-12}]]" \
            "Vpwr_s$name vpwr_s$name 0 $vdd" [char::instance s$name $cell $kind $static vpwr_s$name] \
            "Cs$name q_s$name 0 [format %.6g [expr {$load * 1e-12}]]" ""
        lappend measures "meas tran e_$name integ i(vpwr_$name) from=[format %.6gn $active] to=[format %.6gn $stop]" \
            "meas tran i_$name find i(vpwr_$name) at=[format %.6gn $stop]" \
            "meas tran l_$name find i(vpwr_s$name) at=[format %.6gn $stop]" \
            "meas tran b_$name find v(q_$name) at=[format %.6gn $active]" \
            "meas tran v_$name find v(q_$name) at=[format %.6gn $stop]" \
            "echo \"cross: heavy $name \$&e_$name \$&i_$name \$&l_$name \$&b_$name \$&v_$name\""
    }
    lappend lines ".control" "tran $heavy_step [format %.6gn [expr {$stop + 0.1}]] 0 $heavy_step" {*}$measures \
        "echo \"cross: done\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Energy in pJ of every arc of a kind from a heavy deck's log: each case's supply
# energy less its static copy's leakage and the charge that its rising Q took from the
# supply, then the mean of each arc's cases. A case whose Q has not settled at its rail,
# or whose supply is not quiet when its window closes, fails.
proc cross::heavy_energies {text kind vdd load} {
    variable heavy_settle
    variable heavy_quiet
    set found [dict create]
    foreach entry [flow::tagged_lines $text cross] {
        lassign $entry line fields
        if {[lindex $fields 0] ne "heavy" || [llength $fields] != 7} {
            error "garbled line '$line'"
        }
        set values [lassign $fields word name]
        if {[dict exists $found $name]} {
            error "case $name is reported twice"
        }
        dict set found $name [lmap value $values {flow::number $value "case $name"}]
    }
    set energies [dict create]
    foreach case [heavy_case_list $kind] {
        set name [dict get $case name]
        if {![dict exists $found $name]} {
            error "no figures for case $name in the log"
        }
        lassign [dict get $found $name] charge current leak before after
        set target [expr {[dict get $case q] * $vdd}]
        if {abs($after - $target) > 0.01 * $vdd} {
            error "$name: Q at [format %.4f $after] V when the window closes, not settled at [format %.4g $target] V"
        }
        set joules [expr {-$vdd * ($charge - $leak * $heavy_settle * 1e-9) \
                              - $load * 1e-12 * $vdd * max(0.0, $after - $before)}]
        set left [expr {abs($current - $leak) * $heavy_settle * 1e-9 * $vdd}]
        if {$left > $heavy_quiet / 100.0 * abs($joules)} {
            error [format "%s: %.3g A still flows when the window closes, %.3g J over the window against %.3g J" \
                       $name [expr {$current - $leak}] $left $joules]
        }
        dict lappend energies [dict get $case arc] [expr {$joules * 1e12}]
    }
    dict for {arc values} $energies {
        dict set energies $arc [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    return $energies
}

# Negative entries of every output energy table of the given cells, as a dict of cell
# and arc to {count least}; arcs with none are left out
proc cross::negative_energies {library cells} {
    set found [dict create]
    foreach cell $cells {
        set group [liberty::single [liberty::find [lindex $library 3] group cell $cell] library "cell $cell"]
        set output [liberty::single [liberty::find [lindex $group 3] group pin Q] $cell "pin Q"]
        set powers [liberty::find [lindex $output 3] group internal_power]
        if {![llength $powers]} {
            error "$cell pin Q: no internal_power group"
        }
        foreach power $powers {
            set inner [lindex $power 3]
            set arc "[liberty::attribute $inner related_pin] when [liberty::attribute $inner when]"
            foreach kind {rise_power fall_power} {
                if {![llength [liberty::find $inner group $kind]]} {
                    continue
                }
                set rows [lindex [liberty::table $library $power $kind "$cell Q $arc"] 0]
                set negative [lmap value [concat {*}$rows] {expr {$value < 0 ? $value : [continue]}}]
                if {[llength $negative]} {
                    dict set found $cell "$arc $kind" [list [llength $negative] [tcl::mathfunc::min {*}$negative]]
                }
            }
        }
    }
    return $found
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
            slow-liberty [file join $top lib bacelle__$cross::heavy_corner.lib] \
            build [file join $top build lib cross] netlists [file join $top build extracted] \
            layouts [file join $top build lvs] cells $char::cells]} option]} {
        fail "$option\nusage: tclsh char/cross.tcl \[--liberty FILE\] \[--slow-liberty FILE\] \[--build DIR\] \[--netlists DIR\] \[--layouts DIR\] \[--cells LIST\]"
    }
    if {[catch {flow::models} models]} {
        fail $models
    }
    if {[catch {liberty::load [file normalize [dict get $option liberty]]} library]} {
        fail $library
    }
    if {[catch {liberty::load [file normalize [dict get $option slow-liberty]]} slow_library]} {
        fail $slow_library
    }
    set vdd [lindex [flow::condition $cross::corner] 2]
    set results {}

    # Negative output energies in both Liberty files
    foreach corner [list $cross::corner $cross::heavy_corner] lib [list $library $slow_library] {
        if {[catch {cross::negative_energies $lib [dict get $option cells]} negative]} {
            fail "$corner: $negative"
        }
        set count 0
        set least 0
        dict for {cell arcs} $negative {
            dict for {arc figures} $arcs {
                lassign $figures number lowest
                incr count $number
                set least [expr {min($least, $lowest)}]
                puts "cross: $corner $cell Q $arc: $number negative, least $lowest pJ"
            }
        }
        lappend results [list [expr {$count ? "fail" : "pass"}] \
            [format "%s %s Liberty: %d negative output energies, least %.4g pJ" \
                 [expr {$count ? "fail" : "pass"}] $corner $count $least]]
    }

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

        # Every output arc at the slow Liberty's heaviest load
        foreach entry $cross::heavy_slew_entries {
            if {[catch {cross::power_entry $slow_library $cell A [char::arc_when [dict get $kinds $cell] a_rise] \
                            rise_power $entry end} point]} {
                fail $point
            }
            lassign $point - slew load
            dict set heavy_point $cell $entry [list $slew $load]
            set folder [file join [dict get $option build] $cell heavy_$entry]
            file delete -force $folder
            flow::write_text [file join $folder heavy.sp] [cross::heavy_deck $cell $cross::heavy_corner $netlist \
                $models $slew $load [dict get $kinds $cell]]
            lappend runs [dict create name $cell/heavy_$entry folder $folder command {ngspice -b heavy.sp} \
                              log heavy.log statuses {}]
        }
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

    # Heaviest-load energies at the slow corner against the second simulation
    set slow_vdd [lindex [flow::condition $cross::heavy_corner] 2]
    foreach cell [dict get $option cells] {
        set kind [dict get $kinds $cell]
        foreach entry $cross::heavy_slew_entries {
            set path [file join [dict get $option build] $cell heavy_$entry heavy.log]
            if {[catch {
                lassign [dict get $heavy_point $cell $entry] deck_slew deck_load
                set simulated [cross::heavy_energies [flow::read_file $path] $kind $slow_vdd $deck_load]
                set entries {}
                foreach {arc pin type when} [dict get [char::kind_entry $kind] timings] {
                    set table [expr {[string match *_rise $arc] ? "rise_power" : "fall_power"}]
                    lassign [cross::power_entry $slow_library $cell $pin $when $table $entry end] value slew load
                    if {$slew != $deck_slew || $load != $deck_load} {
                        error "$arc: the table's point $slew ns, $load pF is not the deck's"
                    }
                    lappend entries $arc $value $slew $load
                }
            } message]} {
                fail "$path: $message"
            }
            set low [expr {1 - $cross::energy_tolerance / 100}]
            set high [expr {1 + $cross::energy_tolerance / 100}]
            foreach {arc value slew load} $entries {
                lappend results [cross::judge "$cell $arc energy (pJ) at $cross::heavy_corner, $slew ns, $load pF" \
                                     $value [dict get $simulated $arc] $low $high]
            }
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
