# Reset bench deck and figures

source [file join [file dirname [file normalize [info script]]] studylib.tcl]
source [file join [file dirname [file normalize [info script]]] .. flow pulse.tcl]

namespace eval clear {
    variable title "bacelle reset bench"
    variable deck build/clear/clear.sp
    variable build build/clear
    variable cell bacelle__c2_conv_reset_1
    variable wrapper clear_maj3_and2_rc
    variable references [study::kit reset]

    # Columns by figure prefix
    variable columns [dict create c2_reset $cell maj3_and2 $wrapper]

    # Entry states with RESET_B high, and the inputs each one is released with
    variable entries {
        q0_a0b0 00
        q0_a1b0 10
        q0_a0b1 01
        q1_a1b1 00
        q1_a1b0 10
        q1_a0b1 01
    }
    variable handshake q0_a0b0
    variable energy q1_a1b0

    # Main run times in ns, in the order of events, and the windows that judge them
    variable part 1
    variable reset_fall 3
    variable settle 1
    variable inputs_high 6
    variable inputs_release 8
    variable reset_rise 10
    variable release_window 5
    variable handshake_rise 15
    variable handshake_fall 20
    variable stop 25
    variable energy_window 2.5
    variable leak_window 0.5
    variable step 20p
    variable load 1e-14
    variable ramp $study::fast_ramp

    # Levels as shares of the supply
    variable low_level 0.1
    variable high_level 0.9

    # Pulse search from Q high with A high and B low. Widths run 50 % to 50 % in ps,
    # and Q is judged over a window that starts after the longest pulse has ended.
    variable pulse_entry q1_a1b0
    variable pulse_part 0.2
    variable pulse_start 1
    variable pulse_low 10
    variable pulse_high 2000
    variable pulse_step 1
    variable pulse_judge 2
    variable pulse_span 1
    variable width_tolerance 1

    # Fields after the case on each kind of log line
    variable counts {state 1 low 1 release 1 delay 1 handshake 2 supply 2 pulse 6}
}

# Instance tag of one entry or part in a column
proc clear::tag {name what} {
    return ${name}_$what
}

# Levels of one input of an entry instance, as {time level} pairs
proc clear::input_steps {pin entry} {
    variable entries
    variable handshake
    variable part
    variable inputs_high
    variable inputs_release
    variable handshake_rise
    variable handshake_fall
    if {![regexp {^q([01])_a([01])b([01])$} $entry -> held a b] || ![dict exists $entries $entry]} {
        error "unknown entry '$entry'"
    }
    set index [expr {$pin eq "a" ? 0 : 1}]
    set steps [list 0 $held $part [expr {$pin eq "a" ? $a : $b}] $inputs_high 1]
    lappend steps $inputs_release [string index [dict get $entries $entry] $index]
    if {$entry eq $handshake} {
        lappend steps $handshake_rise 1 $handshake_fall 0
    }
    return $steps
}

# Piecewise-linear source with the fast ramp into every change
proc clear::pwl_source {name node steps} {
    variable ramp
    set ramps [dict create]
    foreach {time level} [lrange $steps 2 end] {
        dict set ramps $time $ramp
    }
    return [study::pwl $name $node $steps $ramps]
}

# Time in ns at which the search judges Q, and the end of its runs
proc clear::pulse_window {} {
    variable pulse_start
    variable pulse_high
    variable pulse_judge
    variable pulse_span
    variable ramp
    set from [expr {$pulse_start + $pulse_high / 1000.0 + $ramp + $pulse_judge}]
    return [list $from [expr {$from + $pulse_span}]]
}

# Write the netlist part of the deck
proc clear::circuit {columns} {
    variable entries
    variable energy
    variable reset_fall
    variable reset_rise
    variable load
    variable pulse_part
    variable pulse_start
    variable pulse_high

    set lines [list "Vpwr vpwr 0 {vdd}"]
    set saves {v(vpwr)}
    dict for {name subckt} $columns {
        lappend lines "" "* $name"
        set instances {}
        foreach entry [dict keys $entries] {
            lappend instances [tag $name $entry] \
                [input_steps a $entry] [input_steps b $entry] [list 0 1 $reset_fall 0 $reset_rise 1]
        }

        # Add the pulse instance, whose RESET_B the search alters
        lappend instances [tag $name pulse] {0 1} [list 0 1 $pulse_part 0] \
            [list 0 1 $pulse_start 0 [expr {$pulse_start + $pulse_high / 1000.0}] 1]

        foreach {tag a b reset} $instances {
            lappend lines [pwl_source a_$tag a_$tag $a] [pwl_source b_$tag b_$tag $b] [pwl_source rb_$tag rb_$tag $reset]

            # Give the energy instance its own supply
            set supply vpwr
            if {$tag eq [tag $name $energy]} {
                set supply vdd_$name
                lappend lines "Vdd_$name vdd_$name 0 {vdd}"
                lappend saves i(vdd_$name)
            }
            lappend lines "X$tag a_$tag b_$tag rb_$tag q_$tag $supply 0 $supply 0 $subckt" \
                "C$tag q_$tag 0 $load"
            lappend saves v(a_$tag) v(rb_$tag) v(q_$tag)
        }
    }
    lappend lines "" ".save [join $saves]"
    return [join $lines \n]
}

# Alter one column's pulse to the width in a vector (s)
proc clear::alter_pulse {name vector} {
    variable ramp
    variable pulse_start
    return [pulse::alter $name $vector vrb_[tag $name pulse] $pulse_start $ramp vrun]
}

# Pulse search of one column: its source, nodes, times and bracket
proc clear::pulse_search {name} {
    variable ramp
    variable pulse_start
    variable pulse_low
    variable pulse_high
    set tag [tag $name pulse]
    return [dict create source vrb_$tag node rb_$tag output q_$tag start $pulse_start ramp $ramp \
                low [expr {$pulse_low * 1e-12}] high [expr {$pulse_high * 1e-12}] window [pulse_window]]
}

# Control lines of the main run for one column
proc clear::measures {name} {
    variable entries
    variable handshake
    variable energy
    variable reset_fall
    variable settle
    variable reset_rise
    variable release_window
    variable handshake_rise
    variable handshake_fall
    variable stop
    variable energy_window
    variable leak_window
    set ns study::ns
    set lines {}

    # Report entry, low window and release of every entry
    foreach entry [dict keys $entries] {
        set tag [tag $name $entry]
        set held [string index $entry 1]
        set from [expr {$reset_fall + ($held ? $settle : 0)}]
        lappend lines "meas tran s_$tag find v(q_$tag) at=[$ns [expr {$reset_fall - 0.1}]]" \
            "meas tran l_$tag max v(q_$tag) from=[$ns $from] to=[$ns $reset_rise]" \
            "meas tran r_$tag max v(q_$tag) from=[$ns $reset_rise] to=[$ns [expr {$reset_rise + $release_window}]]" \
            "echo \"clear: $name state $entry \$&s_$tag\"" \
            "echo \"clear: $name low $entry \$&l_$tag\"" \
            "echo \"clear: $name release $entry \$&r_$tag\""

        # Time the clear only where Q was high and then stayed low
        if {$held} {
            set td [$ns [expr {$reset_fall - 0.5}]]
            lappend lines "if s_$tag gt vhigh and l_$tag lt vlow" \
                "  meas tran d_$tag trig v(rb_$tag) val=\$&vmid fall=1 td=$td targ v(q_$tag) val=\$&vmid fall=1 td=$td" \
                "  echo \"clear: $name delay $entry \$&d_$tag\"" \
                "else" "  echo \"clear: $name delay $entry never\"" "end"
        }
    }

    # Time the first handshake after the release with both inputs low
    set tag [tag $name $handshake]
    set up [$ns [expr {$handshake_fall - 0.1}]]
    set down [$ns [expr {$stop - 0.1}]]
    set rise_td [$ns [expr {$handshake_rise - 0.5}]]
    set fall_td [$ns [expr {$handshake_fall - 0.5}]]
    lappend lines "meas tran hu_$name find v(q_$tag) at=$up" "meas tran hd_$name find v(q_$tag) at=$down" \
        "if r_$tag lt vlow and hu_$name gt vhigh" \
        "  meas tran du_$name trig v(a_$tag) val=\$&vmid rise=1 td=$rise_td targ v(q_$tag) val=\$&vmid rise=1 td=$rise_td" \
        "  echo \"clear: $name handshake rise \$&hu_$name \$&du_$name\"" \
        "else" "  echo \"clear: $name handshake rise \$&hu_$name never\"" "end" \
        "if hu_$name gt vhigh and hd_$name lt vlow" \
        "  meas tran dd_$name trig v(a_$tag) val=\$&vmid fall=1 td=$fall_td targ v(q_$tag) val=\$&vmid fall=1 td=$fall_td" \
        "  echo \"clear: $name handshake fall \$&hd_$name \$&dd_$name\"" \
        "else" "  echo \"clear: $name handshake fall \$&hd_$name never\"" "end"

    # Integrate the supply over one clear, and average its leakage after it
    set end [expr {$reset_fall + $energy_window}]
    lappend lines "meas tran e_$name integ i(vdd_$name) from=[$ns $reset_fall] to=[$ns $end]" \
        "meas tran k_$name avg i(vdd_$name) from=[$ns [expr {$end - $leak_window}]] to=[$ns $end]" \
        "echo \"clear: $name supply $energy \$&e_$name \$&k_$name\""
    return $lines
}

# Write the control part of the deck
proc clear::control {columns} {
    variable stop
    variable step
    variable load
    variable energy_window
    variable pulse_entry
    variable pulse_low
    variable pulse_high
    variable pulse_step
    variable low_level
    variable high_level

    set names [dict keys $columns]
    set searches [dict create]
    foreach name $names {
        dict set searches $name [pulse_search $name]
    }
    set steps [flow::bisection_steps $pulse_low $pulse_high $pulse_step]
    lassign [pulse_window] from to
    set search "tran 1p [study::ns $to] 0 $step"

    # Create every vector that the searches change before the first run, in the constant plot
    set lines [list ".control" "let vmid = 0" "let vhigh = 0" "let vlow = 0" "let vrun = 0" \
                   {*}[pulse::declare $searches]]

    # Run entries, releases, handshake and energy
    lappend lines "" "tran 1p [study::ns $stop] 0 $step" \
        "let vrun = vecmax(vpwr)" "let vmid = vrun / 2" \
        "let vhigh = $high_level * vrun" "let vlow = $low_level * vrun" \
        "echo \"clear: setup vdd \$&vrun load $load window [expr {$energy_window * 1e-9}]\""
    foreach name $names {
        lappend lines {*}[measures $name]
    }
    lappend lines "destroy all"

    # Search every pulse at once, then report each check run
    lappend lines {*}[pulse::search $searches $steps $search {vrun vmid vlow}]
    foreach name $names {
        lappend lines "echo \"clear: $name pulse $pulse_entry \$&st_$name \$&lo_$name \$&hi_$name \$&pw_$name \$&qb_$name \$&qa_$name\""
    }
    lappend lines "echo \"clear: done\"" ".endc"
    return [join $lines \n]
}

# Renamed RC netlists of the kit construction, from a folder of the flow's pex step
proc clear::reference_text {folder} {
    variable references
    return [study::kit_text reset [lmap cell $references {file join $folder $cell.spice}]]
}

# Write a whole deck. Setup holds models, corner and netlists, and is empty under signoff.
proc clear::deck {columns setup references} {
    variable title
    variable wrapper
    set parts [list $title "* Written by bench/clear.tcl; maj3_1 and and2_1 are the flow's RC extractions of the kit's layouts" \
                   ".option klu"]
    if {$setup ne ""} {
        lappend parts $setup
    }
    if {$wrapper in [dict values $columns]} {
        if {$references eq ""} {
            error "the $wrapper column needs the kit's RC netlists"
        }
        lappend parts "" "* kit maj3_1 and and2_1, RC, renamed" $references \
            "" "* maj3_1 fed back through and2_1 on RESET_B" \
            ".subckt $wrapper A B RESET_B Q VPWR VGND VPB VNB" \
            "X0 A B Q VGND VNB VPB VPWR x [study::reference_subckt sky130_fd_sc_hd__maj3_1]" \
            "X1 x RESET_B VGND VNB VPB VPWR Q [study::reference_subckt sky130_fd_sc_hd__and2_1]" ".ends"
    }
    lappend parts "" [circuit $columns] "" [control $columns] ".end" ""
    return [join $parts \n]
}

# Sort the clear lines of an ngspice log by column, kind and case
proc clear::read_log {text} {
    variable counts
    set log [dict create setup {} columns {}]
    foreach entry [flow::tagged_lines $text clear] {
        lassign $entry line fields
        if {[lindex $fields 0] eq "setup"} {
            set setup [study::setup_line $fields $line]
            if {[dict size [dict get $log setup]]} {
                error "the setup line is reported twice"
            }
            dict set log setup $setup
            continue
        }
        set values [lassign $fields name kind case]
        if {![dict exists $counts $kind] || [llength $values] != [dict get $counts $kind]} {
            error "garbled clear line '$line'"
        }

        # Accept never for a delay, where the deck found that Q did not get there
        set index 0
        foreach value $values {
            set timed [expr {$kind eq "delay" || ($kind eq "handshake" && $index == 1)}]
            if {!($timed && $value eq "never")} {
                flow::number $value "$name $kind $case"
            }
            incr index
        }
        if {[dict exists $log columns $name $kind $case]} {
            error "$name $kind $case is reported twice"
        }
        dict set log columns $name $kind $case $values
    }
    if {![dict size [dict get $log setup]]} {
        error "the log has no setup line"
    }
    return $log
}

# One entry of a read log, failing when it is missing
proc clear::entry {log name kind case} {
    if {![dict exists $log columns $name]} {
        error "$name: not in the log"
    }
    if {![dict exists $log columns $name $kind $case]} {
        error "$name: no $kind figure for $case in the log"
    }
    return [dict get $log columns $name $kind $case]
}

# Behaviour checks of one column as {key what value limit passed}, levels in V.
# The key is the log's kind and case.
proc clear::checks {log name} {
    variable entries
    variable low_level
    variable high_level
    set vdd [dict get $log setup vdd]
    set low [expr {$low_level * $vdd}]
    set high [expr {$high_level * $vdd}]
    set checks {}
    foreach entry [dict keys $entries] {
        set value [lindex [entry $log $name state $entry] 0]
        if {[string index $entry 1]} {
            lappend checks [list "state $entry" "Q above, $entry reached" $value $high [expr {$value > $high}]]
        } else {
            lappend checks [list "state $entry" "Q below, $entry reached" $value $low [expr {$value < $low}]]
        }
        set value [lindex [entry $log $name low $entry] 0]
        lappend checks [list "low $entry" "Q below under reset from $entry" $value $low [expr {$value < $low}]]
        set value [lindex [entry $log $name release $entry] 0]
        lappend checks [list "release $entry" "Q below, released from $entry with inputs at [dict get $entries $entry]" \
                            $value $low [expr {$value < $low}]]
    }
    foreach edge {rise fall} {
        set value [lindex [entry $log $name handshake $edge] 0]
        if {$edge eq "rise"} {
            lappend checks [list "handshake rise" "Q above after the handshake rise" $value $high [expr {$value > $high}]]
        } else {
            lappend checks [list "handshake fall" "Q below after the handshake fall" $value $low [expr {$value < $low}]]
        }
    }
    return $checks
}

# Failed checks of one column, as messages
proc clear::failures {log name} {
    set failed {}
    foreach check [checks $log $name] {
        lassign $check key what value limit passed
        if {!$passed} {
            lappend failed [format "%s: %s: %.4g V against %.4g V" $name $what $value $limit]
        }
    }
    return $failed
}

# Greatest of {value case} pairs, where never beats every number
proc clear::greatest {pairs} {
    if {![llength $pairs]} {
        error "nothing to take the greatest of"
    }
    set best {}
    foreach {value case} $pairs {
        if {![llength $best]} {
            set best [list $value $case]
        } elseif {[lindex $best 0] eq "never"} {
            continue
        } elseif {$value eq "never" || $value > [lindex $best 0]} {
            set best [list $value $case]
        }
    }
    return $best
}

# A delay in ps, or never. Where the deck saw Q get there it must be a positive number.
proc clear::delay_ps {value passed what} {
    if {$value eq "never"} {
        if {$passed} {
            error "$what: no delay in the log, although Q got there"
        }
        return never
    }
    if {$value <= 0} {
        error "$what: delay is not positive"
    }
    return [expr {$value * 1e12}]
}

# Least pulse width in ps, the search's upper bound, after checking its bracket and check run
proc clear::pulse_ps {log name} {
    variable pulse_entry
    variable pulse_low
    variable pulse_high
    variable pulse_step
    variable width_tolerance
    variable low_level
    variable high_level
    set limits [dict create range_low $pulse_low range_high $pulse_high step $pulse_step \
                    tolerance $width_tolerance high_level $high_level low_level $low_level]
    return [pulse::width_ps $name [entry $log $name pulse $pulse_entry] [dict get $log setup vdd] $limits]
}

# Energy of one clear in fJ, the supply charge less leakage over the window
proc clear::energy_fJ {log name} {
    variable energy
    set setup [dict get $log setup]
    lassign [entry $log $name supply $energy] charge leak
    set joules [study::supply_joules $setup $charge $leak]
    if {$joules <= 0} {
        error "$name: clear energy [format %.4g [expr {$joules * 1e15}]] fJ is not positive"
    }
    return [expr {$joules * 1e15}]
}

# Every figure of one column, with clear_from naming the entry of the slowest clear
proc clear::figures {log name} {
    variable entries
    variable handshake
    set passed [dict create]
    set fails 0
    foreach check [checks $log $name] {
        lassign $check key what value limit ok
        dict set passed $key $ok
        incr fails [expr {!$ok}]
    }
    set figures [dict create fails $fails]

    # Take the slowest clear over the entries with Q high
    set delays {}
    foreach entry [dict keys $entries] {
        if {![string index $entry 1]} {
            continue
        }
        set cleared [expr {[dict get $passed "state $entry"] && [dict get $passed "low $entry"]}]
        lappend delays [delay_ps [lindex [entry $log $name delay $entry] 0] $cleared "$name clear from $entry"] $entry
    }
    lassign [greatest $delays] value from
    dict set figures clear_ps $value
    dict set figures clear_from $from

    dict set figures pulse_ps [pulse_ps $log $name]
    dict set figures clear_energy_fJ [energy_fJ $log $name]

    # Take each handshake delay where the deck saw Q get there
    set up [expr {[dict get $passed "release $handshake"] && [dict get $passed "handshake rise"]}]
    set down [expr {[dict get $passed "handshake rise"] && [dict get $passed "handshake fall"]}]
    dict set figures handshake_rise_ps \
        [delay_ps [lindex [entry $log $name handshake rise] 1] $up "$name handshake rise"]
    dict set figures handshake_fall_ps \
        [delay_ps [lindex [entry $log $name handshake fall] 1] $down "$name handshake fall"]
    return $figures
}

# Figure names that post prints, in order
proc clear::figure_names {} {
    return {fails clear_ps pulse_ps clear_energy_fJ handshake_rise_ps handshake_fall_ps}
}
