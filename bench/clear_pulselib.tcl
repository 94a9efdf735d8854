# RESET_B pulse width bench

source [file join [file dirname [file normalize [info script]]] .. char charlib.tcl]
source [file join [file dirname [file normalize [info script]]] .. char liberty.tcl]
source [file join [file dirname [file normalize [info script]]] studylib.tcl]
source [file join [file dirname [file normalize [info script]]] fightlib.tcl]

namespace eval clear_pulse {
    variable title "bacelle RESET_B pulse width bench"
    variable cell bacelle__c2_conv_reset_1
    variable kind c2_reset
    variable build build/clear_pulse
    variable figure c2_reset_pulse_fails

    # Held inputs while Q is high and the pulse comes
    variable states {{a 1 b 0} {a 0 b 1}}

    # Margin over the table's width: a share of it, but never less than the floor (ns)
    variable margin_share 0.05
    variable margin_floor 0.002

    # Times in ns, in the order of events
    # Both inputs start to rise with the fast ramp, so that Q rises
    variable rise 0.2
    variable ramp $study::fast_ramp
    # Q reaches 90 % about 8 ns after the inputs at ss into 0.25 pF (4.1 ns delay, 5.4 ns transition)
    variable part 15
    # Let the keeper take over from the parted input before the pulses start
    variable pulse_start 17
    # Judge Q this long after the longest pulse has ended. A keeper that wins pulls a
    # heavy load back up as slowly as the inputs did, so the wait covers that rise too.
    variable judge_delay 10
    variable judge_span 2
    variable step 20p

    # Levels as shares of the supply, and how far the deck's supply and pulse widths
    # may stray from the asked ones (V, ps)
    variable low_level 0.1
    variable high_level 0.9
    variable supply_tolerance 0.001
    variable width_tolerance 0.5

    # Search: bracket from search_low (ps) up to the characteriser's longest pulse at the
    # transition plus search_per_fF (ps) for each fF of load, in steps of search_step (ps).
    # The check run adds the characteriser's guard.
    variable search_low 10
    variable search_per_fF 20
    variable search_step 1

    # Fields after the kind on each kind of log line
    variable counts {setup 1 pulse 2 case 5 search 9}
}

# Reset cell figures of a Liberty file: RESET_B's min_pulse_width transitions and widths
# (ns), Q's max_capacitance, its delay load index and the loads up to max_capacitance (pF),
# and the nominal supply and temperature. A missing group, a garbled table or a load index
# that stops below max_capacitance fails.
proc clear_pulse::liberty_figures {path} {
    variable cell
    set library [liberty::load $path]
    set where [flow::shown $path]
    if {[catch {
        set body [lindex $library 3]
        set group [liberty::single [liberty::find $body group cell $cell] $where "cell ($cell)"]
        set pins [lindex $group 3]
        set figures [dict create path $path]

        # Read the pulse table on RESET_B
        set reset [lindex [liberty::single [liberty::find $pins group pin RESET_B] $cell "pin (RESET_B)"] 3]
        set found {}
        foreach timing [liberty::find $reset group timing] {
            set inner [lindex $timing 3]
            if {[liberty::attribute $inner timing_type] eq "min_pulse_width"
                    && [liberty::attribute $inner related_pin] eq "RESET_B"} {
                lappend found $timing
            }
        }
        set timing [liberty::single $found $cell "min_pulse_width timing group on RESET_B"]
        set what "$cell RESET_B min_pulse_width"
        set table [liberty::single [liberty::find [lindex $timing 3] group fall_constraint] $what fall_constraint]
        set template [lindex $table 2 0]
        set found [liberty::find $body group lu_table_template $template]
        set variable [liberty::attribute [lindex [liberty::single $found $what "lu_table_template ($template)"] 3] variable_1]
        if {$variable ne "related_pin_transition"} {
            error "$what: template $template indexes '$variable', not related_pin_transition"
        }
        set transitions [liberty::index $library $table index_1 $what]
        set values [lindex [liberty::single [liberty::find [lindex $table 3] complex values] $what values] 2]
        if {[llength $values] != 1} {
            error "$what: values is not one quoted list"
        }
        set widths [liberty::entries [lindex $values 0] [llength $transitions] "$what values"]
        rising $transitions "$what index_1"
        foreach width $widths {
            if {!($width > 0)} {
                error "$what: width $width is not positive"
            }
        }
        dict set figures transitions $transitions
        dict set figures widths $widths

        # Read max_capacitance and the delay load index on Q
        set q [lindex [liberty::single [liberty::find $pins group pin Q] $cell "pin (Q)"] 3]
        set limit [liberty::attribute $q max_capacitance]
        if {$limit eq ""} {
            error "$cell pin (Q): no max_capacitance"
        }
        set limit [flow::number $limit "$cell pin (Q) max_capacitance"]
        if {!($limit > 0)} {
            error "$cell pin (Q): max_capacitance $limit is not positive"
        }
        set loads {}
        foreach timing [liberty::find $q group timing] {
            foreach kind {cell_rise cell_fall} {
                foreach delay [liberty::find [lindex $timing 3] group $kind] {
                    set index [liberty::index $library $delay index_2 "$cell pin (Q) $kind"]
                    if {[llength $loads] && $index ne $loads} {
                        error "$cell pin (Q): delay tables with different load indexes"
                    }
                    set loads $index
                }
            }
        }
        if {![llength $loads]} {
            error "$cell pin (Q): no cell_rise or cell_fall table"
        }
        rising $loads "$cell pin (Q) load index"
        if {[lindex $loads end] < $limit * (1 - 1e-6)} {
            error "$cell pin (Q): the load index stops at [lindex $loads end] pF, below max_capacitance $limit pF"
        }
        dict set figures max_capacitance $limit
        dict set figures loads $loads
        dict set figures used_loads [lmap load $loads {expr {$load <= $limit * (1 + 1e-6) ? $load : [continue]}}]

        foreach {key name} {vdd nom_voltage temperature nom_temperature} {
            set value [liberty::attribute $body $name]
            if {$value eq ""} {
                error "no $name"
            }
            dict set figures $key [flow::number $value $name]
        }
    } message]} {
        error "$where: $message"
    }
    return $figures
}

# Fail unless an index holds positive numbers that rise
proc clear_pulse::rising {index what} {
    if {![llength $index]} {
        error "$what is empty"
    }
    set last 0
    foreach value $index {
        if {!($value > $last)} {
            error "$what does not rise from 0 at $value"
        }
        set last $value
    }
}

# Fail unless a Liberty's nominal supply and temperature are the condition's
proc clear_pulse::check_condition {figures vdd temperature} {
    if {abs([dict get $figures vdd] - $vdd) > 1e-6 || abs([dict get $figures temperature] - $temperature) > 1e-6} {
        error "[flow::shown [dict get $figures path]] is for [dict get $figures vdd] V and\
            [dict get $figures temperature] C, not $vdd V and $temperature C"
    }
}

# Width in ns that the bench applies for a table width: the width plus its margin
proc clear_pulse::applied {width} {
    variable margin_share
    variable margin_floor
    return [expr {$width + max($margin_share * $width, $margin_floor)}]
}

# Points of a low pulse as {time share} pairs, in ns and shares of the supply, in the
# convention of pulse::alter: 50 % to 50 % width and full ramps, and below the ramp a
# triangle with the same slopes. pulse::alter pads the flat bottom by 0.1 ps because
# echo rounds its points; these are written whole, so a triangle's tip is one point.
proc clear_pulse::pulse_points {start ramp width} {
    if {!($ramp > 0 && $width > 0)} {
        error "a pulse needs a positive ramp and width"
    }
    set half [expr {($width + $ramp) / 2.0}]
    set edge [expr {min($ramp, $half)}]
    set flat [expr {max($width - $ramp, 0.0)}]
    set floor [expr {1.0 - $edge / $ramp}]
    set points [list 0 1 $start 1 [expr {$start + $edge}] $floor]
    if {$flat > 0} {
        lappend points [expr {$start + $edge + $flat}] $floor
    }
    lappend points [expr {$start + 2 * $edge + $flat}] 1
    return $points
}

# Width between the first falling and the next rising crossing of a share, from points
proc clear_pulse::crossing_width {points share} {
    set times {}
    set edge fall
    foreach {time level} [lrange $points 2 end] {previous_time previous} [lrange $points 0 end-2] {
        set crosses [expr {$edge eq "fall" ? $previous > $share && $level <= $share
                           : $previous < $share && $level >= $share}]
        if {$crosses} {
            lappend times [expr {$previous_time + ($time - $previous_time) * ($share - $previous) / ($level - $previous)}]
            if {$edge eq "rise"} {
                break
            }
            set edge rise
        }
    }
    if {[llength $times] != 2} {
        error "the points do not cross $share down and back up"
    }
    return [expr {[lindex $times 1] - [lindex $times 0]}]
}

# Piecewise-linear source from {time share} points, with levels written from {vdd}
proc clear_pulse::pwl {name node points} {
    set values {}
    foreach {time share} $points {
        if {$share == 1} {
            set level "{vdd}"
        } elseif {$share == 0} {
            set level 0
        } else {
            set level [format "{vdd*%.9g}" $share]
        }
        lappend values [format %.9gn $time] $level
    }
    return "V$name $node 0 pwl([join $values])"
}

# Time in ns formatted for the deck
proc clear_pulse::ns {value} {
    return [format %.9gn $value]
}

# Instance tag of a case: its state, transition index and load index
proc clear_pulse::tag {levels transition load} {
    return [char::levels_tag $levels]_k${transition}_l$load
}

# Cases of the check at one corner: every state, every transition index and every load
# up to max_capacitance, each a dict of its indexes, transition, table and applied width
# (ns), full ramp (ns) and load (pF)
proc clear_pulse::plan {figures} {
    variable states
    set cases {}
    foreach levels $states {
        set index 0
        foreach transition [dict get $figures transitions] width [dict get $figures widths] {
            set load_index 0
            foreach load [dict get $figures used_loads] {
                lappend cases [dict create tag [tag $levels $index $load_index] state [char::levels_tag $levels] \
                    levels $levels k $index l $load_index transition $transition table $width \
                    width [applied $width] ramp [char::ramp $transition] load $load]
                incr load_index
            }
            incr index
        }
    }
    return $cases
}

# Judging window {from to} in ns after the longest pulse of a set of cases has ended
proc clear_pulse::window {cases} {
    variable pulse_start
    variable judge_delay
    variable judge_span
    set end 0
    foreach case $cases {
        set end [expr {max($end, [dict get $case width] + [dict get $case ramp])}]
    }
    set from [expr {$pulse_start + $end + $judge_delay}]
    return [list $from [expr {$from + $judge_span}]]
}

# Input sources shared by every instance: one input rises and holds, the other rises and
# is parted
proc clear_pulse::input_lines {} {
    variable rise
    variable ramp
    variable part
    set up [expr {$rise + $ramp}]
    return [list \
        [pwl hold hold [list 0 0 $rise 0 $up 1]] \
        [pwl part part [list 0 0 $rise 0 $up 1 $part 1 [expr {$part + $ramp}] 0]]]
}

# Instance and load of one case, with its RESET_B on a node
proc clear_pulse::instance_lines {case node} {
    variable cell
    variable kind
    set tag [dict get $case tag]
    set nets [dict create reset_b $node q q_$tag]
    dict for {pin level} [dict get $case levels] {
        dict set nets $pin [expr {$level ? "hold" : "part"}]
    }
    return [list [char::instance $tag $cell $kind $nets vpwr] \
                "C$tag q_$tag 0 [format %.9g [expr {[dict get $case load] * 1e-12}]]"]
}

# Opening lines of a deck. Setup holds the models, corner and netlist lines.
proc clear_pulse::head {title setup} {
    return [list $title "* Written by bench/clear_pulse.tcl" ".option $char::pulse_options" $setup ""]
}

# Whole check deck for a set of cases: one RESET_B source for each transition index,
# shared by its states and loads, and every case in one transient
proc clear_pulse::deck {cases setup} {
    variable title
    variable pulse_start
    variable step
    if {![llength $cases]} {
        error "no case to simulate"
    }
    lassign [window $cases] from to
    set lines [head $title $setup]
    lappend lines "Vpwr vpwr 0 {vdd}" {*}[input_lines]

    # Write each transition's pulse once
    set pulses [dict create]
    foreach case $cases {
        set k [dict get $case k]
        if {![dict exists $pulses $k]} {
            dict set pulses $k $case
            lappend lines "" [pwl rb_k$k rb_k$k [pulse_points $pulse_start [dict get $case ramp] [dict get $case width]]]
        } elseif {[dict get $pulses $k width] != [dict get $case width] || [dict get $pulses $k ramp] != [dict get $case ramp]} {
            error "cases at transition index $k ask for different pulses"
        }
    }

    set saves {v(vpwr)}
    foreach case $cases {
        lappend lines {*}[instance_lines $case rb_k[dict get $case k]]
        lappend saves v(q_[dict get $case tag])
    }
    dict for {k case} $pulses {
        lappend saves v(rb_k$k)
    }
    lappend lines "" ".save [join $saves]" ""

    # Run once, then report the supply, each pulse's width and each case's Q
    set before [ns [expr {$pulse_start - $pulse::before}]]
    lappend lines ".control" "tran 1p [ns [expr {$to + 0.1}]] 0 $step" \
        "let vrun = vecmax(v(vpwr))" "let vmid = vrun / 2" "echo \"clear_pulse: setup \$&vrun\""
    dict for {k case} $pulses {
        lappend lines "meas tran pw_k$k trig v(rb_k$k) val=\$&vmid fall=1 targ v(rb_k$k) val=\$&vmid rise=1" \
            "echo \"clear_pulse: pulse $k \$&pw_k$k\""
    }
    foreach case $cases {
        set tag [dict get $case tag]
        lappend lines "meas tran qb_$tag find v(q_$tag) at=$before" \
            "meas tran qa_$tag max v(q_$tag) from=[ns $from] to=[ns $to]" \
            "echo \"clear_pulse: case [dict get $case state] [dict get $case k] [dict get $case l] \$&qb_$tag \$&qa_$tag\""
    }
    lappend lines "echo \"clear_pulse: done\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Sort the clear_pulse lines of a log: the supply, pulse widths by transition index, and
# cases and searches by their keys
proc clear_pulse::read_log {text} {
    variable counts
    set log [dict create]
    foreach entry [flow::tagged_lines $text clear_pulse] {
        lassign $entry line fields
        set values [lassign $fields kind]
        if {![dict exists $counts $kind] || [llength $values] != [dict get $counts $kind]} {
            error "garbled clear_pulse line '$line'"
        }
        switch -- $kind {
            setup {
                set key {}
            }
            pulse {
                set values [lassign $values key]
            }
            case {
                set values [lassign $values state k l]
                set key [list $state $k $l]
            }
            search {
                set values [lassign $values state k l]
                set key [list $state $k $l]
            }
        }
        set values [lmap value $values {flow::number $value "$kind $key"}]
        if {[dict exists $log $kind $key]} {
            error "$kind $key is reported twice"
        }
        dict set log $kind $key $values
    }
    if {![dict exists $log setup]} {
        error "the log has no setup line"
    }
    return $log
}

# Supply of a read log, which must be the condition's
proc clear_pulse::supply {log vdd} {
    variable supply_tolerance
    set logged [lindex [dict get $log setup {}] 0]
    if {abs($logged - $vdd) > $supply_tolerance} {
        error "the deck ran at $logged V, not $vdd V"
    }
    return $logged
}

# Results of a check log for its cases: each case's dict with its Q before the pulse and
# its highest Q in the window (V), and failed set where Q stayed at or above the low
# level. A missing case or pulse, a pulse of another width, and Q not high before the
# pulse all fail.
proc clear_pulse::judge {log cases vdd} {
    variable low_level
    variable high_level
    variable width_tolerance
    supply $log $vdd
    set low [expr {$low_level * $vdd}]
    set high [expr {$high_level * $vdd}]
    set results {}
    foreach case $cases {
        set k [dict get $case k]
        if {![dict exists $log pulse $k]} {
            error "no pulse width for transition index $k in the log"
        }
        set measured [expr {[lindex [dict get $log pulse $k] 0] * 1e12}]
        set asked [expr {[dict get $case width] * 1e3}]
        if {abs($measured - $asked) > $width_tolerance} {
            error [format "the pulse at transition index %d is %.3f ps wide, not %.3f ps" $k $measured $asked]
        }
        set key [list [dict get $case state] $k [dict get $case l]]
        set what [describe $case]
        if {![dict exists $log case $key]} {
            error "$what: not in the log"
        }
        lassign [dict get $log case $key] before after
        if {!($before > $high)} {
            error [format "%s: Q is at %.4f V before the pulse, not above %.4f V, so the case is void" $what $before $high]
        }
        dict set case before $before
        dict set case after $after
        dict set case failed [expr {!($after < $low)}]
        lappend results $case
    }
    return $results
}

# A case as messages name it
proc clear_pulse::describe {case} {
    return [format "%s transition %d (%g ns) load %g fF" [dict get $case state] [dict get $case k] \
                [dict get $case transition] [expr {[dict get $case load] * 1e3}]]
}

# Failed results, and their count
proc clear_pulse::failed {results} {
    return [lmap result $results {expr {[dict get $result failed] ? $result : [continue]}}]
}

# Line that names one failed case
proc clear_pulse::fail_line {result} {
    return [format "clear_pulse: fail %s, width %.1f ps (table %.1f ps), Q at %.3f V after the pulse" \
                [describe $result] [expr {[dict get $result width] * 1e3}] \
                [expr {[dict get $result table] * 1e3}] [dict get $result after]]
}

# Searches at one corner: every state and transition index at each load (pF), as a dict of
# search name and its settings for pulse::search, with its state, indexes, transition and load
proc clear_pulse::searches {figures loads} {
    variable states
    variable pulse_start
    variable judge_delay
    variable judge_span
    variable search_low
    variable search_per_fF
    set searches [dict create]
    foreach levels $states {
        set k 0
        foreach transition [dict get $figures transitions] {
            set l 0
            foreach load $loads {
                set name [tag $levels $k $l]
                set ramp [char::ramp $transition]
                set high [expr {[char::pulse_high $transition] + $search_per_fF * $load * 1e3}]
                set from [expr {$pulse_start + $high / 1000.0 + $ramp + $judge_delay}]
                dict set searches $name [dict create tag $name state [char::levels_tag $levels] levels $levels \
                    k $k l $l transition $transition load $load \
                    source vrb_$name node rb_$name output q_$name start $pulse_start ramp $ramp \
                    low [expr {$search_low * 1e-12}] high [format %.6g [expr {$high * 1e-12}]] \
                    window [list $from [expr {$from + $judge_span}]] guard [expr {$char::pulse_guard * 1e-12}]]
                incr l
            }
            incr k
        }
    }
    return $searches
}

# Search deck: each search's instance with its own RESET_B source, which the search alters
proc clear_pulse::search_deck {searches setup vdd} {
    variable title
    variable step
    variable low_level
    variable search_low
    variable search_step
    set lines [head "$title, pulse search" $setup]
    lappend lines "Vpwr vpwr 0 {vdd}" {*}[input_lines]
    set stop 0
    set highest 0
    set saves {v(vpwr)}
    dict for {name search} $searches {
        lappend lines "" "Vrb_$name rb_$name 0 pwl(0 {vdd} 1 {vdd})" {*}[instance_lines $search rb_$name]
        lappend saves v(rb_$name) v(q_$name)
        set stop [expr {max($stop, [lindex [dict get $search window] 1])}]
        set highest [expr {max($highest, [dict get $search high] * 1e12)}]
    }
    lappend lines "" ".save [join $saves]" ""
    set run "tran 1p [ns [expr {$stop + 0.1}]] 0 $step"
    lappend lines ".control" "let vrun = $vdd" "let vmid = [expr {$vdd / 2.0}]" \
        "let vlow = [expr {$low_level * $vdd}]" {*}[pulse::declare $searches] \
        {*}[pulse::search $searches [flow::bisection_steps $search_low $highest $search_step] $run {vrun vmid vlow}] \
        "" "echo \"clear_pulse: setup \$&vrun\""
    dict for {name search} $searches {
        lappend lines "echo \"clear_pulse: search [dict get $search state] [dict get $search k] [dict get $search l]\
            \$&st_$name \$&lo_$name \$&hi_$name \$&pw_$name \$&qb_$name \$&qa_$name\""
    }
    lappend lines "echo \"clear_pulse: done\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Least width in ps of each search from its log, checked as the characteriser checks its own
proc clear_pulse::search_widths {log searches vdd} {
    variable search_low
    variable search_step
    variable low_level
    variable high_level
    supply $log $vdd
    set widths [dict create]
    dict for {name search} $searches {
        set key [list [dict get $search state] [dict get $search k] [dict get $search l]]
        set what "search [describe $search]"
        if {![dict exists $log search $key]} {
            error "$what: not in the log"
        }
        set limits [dict create range_low $search_low range_high [expr {[dict get $search high] * 1e12}] \
                        step $search_step tolerance $char::pulse_tolerance guard $char::pulse_guard \
                        high_level $high_level low_level $low_level]
        dict set widths $name [pulse::width_ps $what [dict get $log search $key] $vdd $limits]
    }
    return $widths
}

# Ports of the cell in a netlist, which must be the order that char::instance writes
proc clear_pulse::check_ports {path} {
    variable cell
    variable kind
    set ports [fight::subckt_ports [flow::read_file $path] $cell]
    set wanted [concat [dict get [char::kind_entry $kind] ports] VPWR VGND VPB VNB]
    if {[string toupper $ports] ne $wanted} {
        error "[flow::shown $path]: $cell has the ports '$ports', not '$wanted'"
    }
}
