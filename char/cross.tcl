#!/usr/bin/env tclsh
# Liberty cross-checks

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
source [file join $here charlib.tcl]
source [file join $here liberty.tcl]

namespace eval cross {
    variable corner $flow::typical

    # Energy: a second simulation of every output arc, each case from quiet rest
    # with its own supply. It runs at the typical Liberty's point one grid step in
    # from its lightest corner, and at the slow Liberty's heaviest load at its
    # middle and its last slew. Setup edges start at first (ns), the arc's edge
    # comes setup after their ramp has ended, and its window runs settle on. The
    # supply current when the window closes is the leakage. The change of that
    # current over the window's last span, over the whole window, may carry at
    # most quiet (%) of the energy.
    variable slew_entry 5
    variable load_entry 4
    variable heavy_corner $flow::slow
    variable heavy_slew_entries {3 6}
    variable energy_tolerance 5.0
    variable first 1.0
    variable setup 3.0
    variable settle 60.0
    variable span 10.0
    variable step 10p
    variable quiet 1.0

    # Cases of each kind: name, arc, input levels at the start, then the input edges,
    # the last of which is the arc's. The clear's entry is the mean over the three
    # states that hold Q high, as the characteriser takes it.
    variable cases {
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

# Cases of a kind as dicts of name, arc, start levels, edges and the levels at
# the end. Fail unless Q starts in a known state, only the last edge moves it, and it
# moves as the arc says.
proc cross::arc_cases {kind} {
    variable cases
    if {![dict exists $cases $kind]} {
        error "no energy cases for kind $kind"
    }
    set inputs [dict get [char::kind_entry $kind] inputs]
    set found {}
    foreach {name arc start edges} [dict get $cases $kind] {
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
        lappend found [dict create name $name arc $arc start $start edges $edges end $levels q $q]
    }
    return $found
}

# Second simulation of every output arc of one cell at one slew and load, each case
# from quiet rest with its own supply
proc cross::arc_deck {cell corner netlist models slew load kind} {
    variable first
    variable setup
    variable settle
    variable span
    variable step
    lassign [flow::condition $corner] process temperature vdd
    set ramp [char::ramp $slew]
    set active [expr {$first + $ramp + $setup}]
    set stop [expr {$active + $settle}]
    set lines [list "bacelle energy cross-check: $cell at $corner" "* Written by char/cross.tcl" \
                   ".lib \"$models\" $process" ".temp $temperature" ".option klu" ".include \"$netlist\""]
    set measures {}
    foreach case [arc_cases $kind] {
        set name [dict get $case name]
        set edges [dict get $case edges]
        set nets [dict create q q_$name]
        dict for {pin level} [dict get $case start] {
            set points [list 0 [expr {$level * $vdd}]]
            set count 0
            foreach {moved new} $edges {
                incr count
                if {$moved ne $pin} {
                    continue
                }
                set time [expr {$count == [llength $edges] / 2 ? $active : $first}]
                lappend points [format %.6gn $time] [expr {$level * $vdd}] \
                    [format %.6gn [expr {$time + $ramp}]] [expr {$new * $vdd}]
                set level $new
            }
            lappend points [format %.6gn [expr {$stop + 1}]] [expr {$level * $vdd}]
            lappend lines "V${pin}_$name ${pin}_$name 0 pwl([join $points])"
            dict set nets $pin ${pin}_$name
        }
        lappend lines "Vpwr_$name vpwr_$name 0 $vdd" [char::instance $name $cell $kind $nets vpwr_$name] \
            "C$name q_$name 0 [format %.6g [expr {$load * 1e-12}]]" ""
        lappend measures "meas tran e_$name integ i(vpwr_$name) from=[format %.6gn $active] to=[format %.6gn $stop]" \
            "meas tran i_$name find i(vpwr_$name) at=[format %.6gn $stop]" \
            "meas tran j_$name find i(vpwr_$name) at=[format %.6gn [expr {$stop - $span}]]" \
            "meas tran b_$name find v(q_$name) at=[format %.6gn $active]" \
            "meas tran v_$name find v(q_$name) at=[format %.6gn $stop]" \
            "echo \"cross: arc $name \$&e_$name \$&i_$name \$&j_$name \$&b_$name \$&v_$name\""
    }
    lappend lines ".control" "tran $step [format %.6gn [expr {$stop + 0.1}]] 0 $step" {*}$measures \
        "echo \"cross: done\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Energy in pJ of every arc of a kind from an energy deck's log: each case's supply
# energy less its leakage, which is its supply current when the window closes, and
# less the charge that its rising Q took from the supply, then the mean of each arc's
# cases. A case whose Q has not settled at its rail, or whose supply current still
# moves over the window's last span, fails.
proc cross::arc_energies {text kind vdd load} {
    variable settle
    variable span
    variable quiet
    set found [dict create]
    foreach entry [flow::tagged_lines $text cross] {
        lassign $entry line fields
        if {[lindex $fields 0] ne "arc" || [llength $fields] != 7} {
            error "garbled line '$line'"
        }
        set values [lassign $fields word name]
        if {[dict exists $found $name]} {
            error "case $name is reported twice"
        }
        dict set found $name [lmap value $values {flow::number $value "case $name"}]
    }
    set energies [dict create]
    foreach case [arc_cases $kind] {
        set name [dict get $case name]
        if {![dict exists $found $name]} {
            error "no figures for case $name in the log"
        }
        lassign [dict get $found $name] charge leak earlier before after
        set target [expr {[dict get $case q] * $vdd}]
        if {abs($after - $target) > 0.01 * $vdd} {
            error "$name: Q at [format %.4f $after] V when the window closes, not settled at [format %.4g $target] V"
        }
        set joules [expr {-$vdd * ($charge - $leak * $settle * 1e-9) \
                              - $load * 1e-12 * $vdd * max(0.0, $after - $before)}]
        set left [expr {abs($leak - $earlier) * $settle * 1e-9 * $vdd}]
        if {$left > $quiet / 100.0 * abs($joules)} {
            error [format "%s: the supply current moved by %.3g A over the window's last %g ns, %.3g J over the window against %.3g J" \
                       $name [expr {$leak - $earlier}] $span $left $joules]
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
        if {$count} {
            lappend results [list fail [format "fail %s Liberty: %d negative output energies, least %.4g pJ" \
                                            $corner $count $least]]
        } else {
            lappend results [list pass "pass $corner Liberty: no negative output energy"]
        }
    }

    # Energy points: the typical one, and the slow Liberty's heaviest load at each slew entry
    set points [list [list $cross::corner $library $cross::slew_entry $cross::load_entry]]
    foreach entry $cross::heavy_slew_entries {
        lappend points [list $cross::heavy_corner $slow_library $entry end]
    }

    # Simulate every output arc of each cell at each point
    set runs {}
    foreach cell [dict get $option cells] {
        if {[catch {char::kind $cell} kind]} {
            fail $kind
        }
        dict set kinds $cell $kind
        set netlist [file normalize [file join [dict get $option netlists] $cell.spice]]
        if {![file readable $netlist]} {
            fail "cannot read $netlist"
        }
        foreach point $points index [char::range [llength $points]] {
            lassign $point corner lib slew_entry load_entry
            if {[catch {cross::power_entry $lib $cell A [char::arc_when $kind a_rise] rise_power \
                            $slew_entry $load_entry} entry]} {
                fail $entry
            }
            lassign $entry - slew load
            dict set decks $cell $index [list $slew $load]
            set folder [file join [dict get $option build] $cell energy_$index]
            file delete -force $folder
            flow::write_text [file join $folder energy.sp] \
                [cross::arc_deck $cell $corner $netlist $models $slew $load $kind]
            lappend runs [dict create name $cell/energy_$index folder $folder command {ngspice -b energy.sp} \
                              log energy.log statuses {}]
        }
    }
    set problems [flow::run_all $runs 2 cross]
    if {[dict size $problems]} {
        fail "[join [dict values $problems] {; }]"
    }

    # Judge each Liberty entry against its simulation
    set low [expr {1 - $cross::energy_tolerance / 100}]
    set high [expr {1 + $cross::energy_tolerance / 100}]
    foreach cell [dict get $option cells] {
        set kind [dict get $kinds $cell]
        foreach point $points index [char::range [llength $points]] {
            lassign $point corner lib slew_entry load_entry
            set path [file join [dict get $option build] $cell energy_$index energy.log]
            if {[catch {
                lassign [dict get $decks $cell $index] deck_slew deck_load
                set simulated [cross::arc_energies [flow::read_file $path] $kind \
                                   [lindex [flow::condition $corner] 2] $deck_load]
                set entries {}
                foreach {arc pin type when} [dict get [char::kind_entry $kind] timings] {
                    set table [expr {[string match *_rise $arc] ? "rise_power" : "fall_power"}]
                    lassign [cross::power_entry $lib $cell $pin $when $table $slew_entry $load_entry] value slew load
                    if {$slew != $deck_slew || $load != $deck_load} {
                        error "$arc: the table's point $slew ns, $load pF is not the deck's"
                    }
                    lappend entries $arc $value $slew $load
                }
            } message]} {
                fail "$path: $message"
            }
            foreach {arc value slew load} $entries {
                lappend results [cross::judge "$cell $arc energy (pJ) at $corner, $slew ns, $load pF" \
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
