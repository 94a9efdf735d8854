# C2 characterisation decks and tables

source [file join [file dirname [file normalize [info script]]] .. flow corners.tcl]
source [file join [file dirname [file normalize [info script]]] .. flow jobs.tcl]
source [file join [file dirname [file normalize [info script]]] .. flow pulse.tcl]

namespace eval char {
    variable cells [flow::cells]
    variable corners $flow::liberty_corners
    variable lef_folder [file join $flow::root build lef]

    # Grid per corner: input transition (ns, 20 to 80 %) and output load (pF), the index
    # values of the kit's drive-1 maj3_1 at the nearest kit corner
    variable grids {
        tt_027C_1v80 {
            kit sky130_fd_sc_hd__tt_025C_1v80
            slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
            loads {0.0005 0.001301666 0.003388671 0.008821836 0.02296618 0.05978859 0.1556496}
        }
        ss_n40C_1v60 {
            kit sky130_fd_sc_hd__ss_n40C_1v60
            slews {0.01 0.0281727 0.0793701 0.223607 0.629961 1.77477 5.0}
            loads {0.0005 0.001406717 0.003957707 0.01113475 0.03132689 0.08813616 0.2479653}
        }
    }

    # Thresholds as fractions of the supply, and the ramp's share between the slew points
    variable delay_level 0.5
    variable slew_low 0.2
    variable slew_high 0.8
    variable ramp_share 0.6

    # Edge timing in ns: the first edge, the settling time before each next edge
    # (a base and a part per fF of load), and how long before the first edge the
    # supply current is taken as the leakage of every edge's window.
    #
    # Leakage comes from the quiet rest state. At ss into 0.25 pF an output edge
    # has not ended when its window closes, so the current then is no leakage. The
    # rest state's leakage differs from other states' by nW, far below the edges.
    variable first 1.0
    variable settle_base 1.5
    variable settle_per_fF 0.06
    variable leak_margin 0.05

    # Steps: the maximum step is this share of the input ramp, within the bounds (ns).
    # A tight truncation tolerance (trtol) keeps the output edges accurate at these
    # steps, which with trtol left at its default put output slews 5 % off. An edge's
    # energy into a heavy load is the small difference of the supply's charge and the
    # load's (7 fJ of 640 fJ at ss into 0.25 pF), so the step stays at 0.1 ns or
    # under. At 4.2 ns, the supply charge came out 0.25 % low and that energy 30 % low.
    variable step_share 0.5
    variable step_min 0.02
    variable step_max 0.1
    variable options "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09"

    # Pulse search at the grid's lightest load. Q is set high with every input high, then
    # the inputs low in the entry fall at pulse_part (ns) with the first slew's ramp, and
    # each pulse starts at the first edge time. Widths run 50 % to 50 % from pulse_low (ps)
    # to pulse_reach (ps) plus a share of the ramp, and Q is judged over a window that
    # starts pulse_judge (ns) after the longest pulse has ended. Levels are shares of the
    # supply.
    variable pulse_part 0.2
    variable pulse_low 10
    variable pulse_reach 500
    variable pulse_share 0.6
    variable pulse_step 1
    variable pulse_judge 2
    variable pulse_span 1
    variable pulse_tolerance 1
    variable pulse_low_level 0.1
    variable pulse_high_level 0.9

    # The width reported and checked is the search's upper bound plus pulse_guard (ps).
    # Every search shares one transient, whose time steps follow all the instances, so a
    # width right on the bound can flip between runs. At tt and 0.282311 ns one check on
    # its bound failed, and the same check 0.25 ps above the bound cleared.
    variable pulse_guard 1

    # The pulse search keeps trtol at its default. The timing deck's trtol=0.15 moved the
    # widths at tt by at most 0.53 ps and made the session a third slower.
    variable pulse_options "klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1.8e-09"

    # Cell kinds, found by the signal ports of a cell's symbol. Each kind gives its
    # inputs and their levels at rest, its statetable, the arcs of Q as arc, related
    # pin, timing type and when, the when of each input's energy while Q holds, its
    # sequences of input edges, and its leakage states.
    #
    # A sequence entry is the input that moves, its new level, and the arc when Q
    # switches. An edge that leaves Q as it is gives its pin's energy and charge,
    # unless its arc is "-", which only settles the cell for the next arc. Every
    # sequence starts from rest with Q low. The plain sequence times each arc once,
    # and the histories sequence after each of the two ways that Q can have reached
    # its old level. The slowest of several timings of one arc is kept.
    #
    # A leakage state lists the input levels in order, then Q.
    #
    # A pulse entry is the input that pulses, the edge that starts the pulse, and the
    # levels of the other inputs while Q is high. The least pulse that clears Q is searched
    # from every entry, and the greatest of a pin's entries is kept.
    variable kinds {
        c2 {
            ports {A B Q}
            inputs {a b}
            rest {a 0 b 0}
            statetable {"A B" "L L : - : L, H H : - : H, L H : - : N, H L : - : N"}
            timings {
                a_rise A combinational B
                a_fall A combinational !B
                b_rise B combinational A
                b_fall B combinational !A
            }
            holding {
                a rise !B  a fall B
                b rise !A  b fall A
            }
            sequences {
                plain {
                    b 1 {}    a 1 a_rise
                    b 0 {}    a 0 a_fall
                    a 1 {}    b 1 b_rise
                    a 0 {}    b 0 b_fall
                }
                histories {
                    b 1 {}    a 1 a_rise
                    b 0 {}    a 0 a_fall
                    a 1 {}    b 1 b_rise
                    a 0 {}    b 0 b_fall
                    b 1 {}    a 1 a_rise
                    a 0 {}    b 0 b_fall
                    a 1 {}    b 1 b_rise
                    b 0 {}    a 0 a_fall
                    b 1 {}    a 1 a_rise
                }
            }
            states {
                a0b0 {0 0 0}
                a1b1 {1 1 1}
                a1b0_q0 {1 0 0}
                a1b0_q1 {1 0 1}
                a0b1_q0 {0 1 0}
                a0b1_q1 {0 1 1}
            }
        }
        c2_reset {
            ports {A B RESET_B Q}
            inputs {a b reset_b}
            rest {a 0 b 0 reset_b 1}
            statetable {"A B RESET_B" "- - L : - : L, L L H : - : L, H H H : - : H, L H H : - : N, H L H : - : N"}
            timings {
                a_rise A combinational B&RESET_B
                a_fall A combinational !B&RESET_B
                b_rise B combinational A&RESET_B
                b_fall B combinational !A&RESET_B
                reset_b_fall RESET_B clear {}
                reset_b_rise RESET_B combinational A&B
            }
            holding {
                a rise !B&RESET_B  a fall B&RESET_B
                b rise !A&RESET_B  b fall A&RESET_B
                reset_b rise !A&!B  reset_b fall !A&!B
            }
            states {
                a0b0 {0 0 1 0}
                a1b1 {1 1 1 1}
                a1b0_q0 {1 0 1 0}
                a1b0_q1 {1 0 1 1}
                a0b1_q0 {0 1 1 0}
                a0b1_q1 {0 1 1 1}
                a0b0_r0 {0 0 0 0}
                a1b1_r0 {1 1 0 0}
                a1b0_r0 {1 0 0 0}
                a0b1_r0 {0 1 0 0}
            }
            pulses {
                reset_b fall {a 1 b 0}
                reset_b fall {a 0 b 1}
            }
        }
    }

    # The reset kind runs each C2 sequence, brought back to rest where it ends
    # elsewhere, then clears Q from every state that holds it high and releases
    # once into both inputs high
    variable clear_tail {
        reset_b 0 {}    reset_b 1 {}
        a 1 {}    b 1 b_rise    reset_b 0 reset_b_fall    reset_b 1 reset_b_rise
        b 0 {}    reset_b 0 reset_b_fall    reset_b 1 -
        b 1 b_rise    a 0 {}    reset_b 0 reset_b_fall    reset_b 1 -
        b 0 -
    }
    dict set kinds c2_reset sequences [dict create \
        plain [concat [dict get $kinds c2 sequences plain] $clear_tail] \
        histories [concat [dict get $kinds c2 sequences histories] {b 0 {} a 0 a_fall} $clear_tail]]

    variable sequence plain
    variable symbols [file join $flow::root cells]
}

# One kind's entry, or an error naming the known kinds
proc char::kind_entry {kind} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "unknown cell kind '$kind' (known: [join [dict keys $kinds] {, }])"
    }
    return [dict get $kinds $kind]
}

# Kind of a cell from the signal pins of its symbol, in their order
proc char::kind {cell} {
    variable kinds
    variable symbols
    set text [flow::read_file [file join $symbols $cell $cell.sym]]
    set ports {}
    foreach {all name} [regexp -all -inline -line {^B 5 [^\{]*\{name=(\S+) dir=} $text] {
        if {$name ni {VPWR VGND VPB VNB}} {
            lappend ports $name
        }
    }
    dict for {kind entry} $kinds {
        if {[dict get $entry ports] eq $ports} {
            return $kind
        }
    }
    error "$cell: no cell kind has the signal pins [join $ports {, }]"
}

# Instance line of a cell: nets maps lower-case signal ports to nets, and an input
# left out sits at its rest level, on the supply or on ground
proc char::instance {name cell kind nets supply} {
    set entry [kind_entry $kind]
    set connections {}
    foreach port [dict get $entry ports] {
        set port [string tolower $port]
        if {[dict exists $nets $port]} {
            lappend connections [dict get $nets $port]
        } elseif {[dict exists $entry rest $port]} {
            lappend connections [expr {[dict get $entry rest $port] ? $supply : 0}]
        } else {
            error "$name: no net for $port"
        }
    }
    return "X$name [join $connections] $supply 0 $supply 0 $cell"
}

# The when of one arc of a kind
proc char::arc_when {kind arc} {
    foreach {name pin type when} [dict get [kind_entry $kind] timings] {
        if {$name eq $arc} {
            return $when
        }
    }
    error "kind $kind has no arc $arc"
}

# Q after an input change: low under reset, else the inputs' level where they agree
proc char::next_q {levels q} {
    if {[dict exists $levels reset_b] && ![dict get $levels reset_b]} {
        return 0
    }
    if {[dict get $levels a] == [dict get $levels b]} {
        return [dict get $levels a]
    }
    return $q
}

# Grid of one corner as a dict of slews and loads
proc char::grid {corner} {
    variable grids
    if {![dict exists $grids $corner]} {
        error "no grid for corner '$corner' (known: [join [dict keys $grids] {, }])"
    }
    return [dict get $grids $corner]
}

# Full input ramp in ns for a slew between the slew thresholds
proc char::ramp {slew} {
    variable ramp_share
    return [expr {$slew / $ramp_share}]
}

# Time from one edge's start to the next, in ns
proc char::period {slew load} {
    variable settle_base
    variable settle_per_fF
    return [expr {[ramp $slew] + $settle_base + $settle_per_fF * $load * 1e3}]
}

proc char::max_step {slew} {
    variable step_share
    variable step_min
    variable step_max
    return [expr {min($step_max, max($step_min, $step_share * [ramp $slew]))}]
}

# Edges of the sequence as dicts: index, pin, level, arc, Q before and after, start time (ns)
proc char::edges {slew load {kind c2}} {
    variable sequence
    variable first
    set entry [kind_entry $kind]
    set sequences [dict get $entry sequences]
    if {![dict exists $sequences $sequence]} {
        error "unknown sequence '$sequence'"
    }
    set inputs [dict get $entry inputs]
    set levels [dict get $entry rest]
    set q 0
    set time $first
    set period [period $slew $load]
    set edges {}
    set index 0
    foreach {pin level arc} [dict get $sequences $sequence] {
        if {$pin ni $inputs || $level ni {0 1}} {
            error "bad sequence entry '$pin $level'"
        }
        if {[dict get $levels $pin] == $level} {
            error "sequence entry $index does not move $pin"
        }
        dict set levels $pin $level
        set before $q
        set q [next_q $levels $q]
        set switches [expr {$q != $before}]
        set expected [expr {$switches ? "${pin}_[expr {$q ? "rise" : "fall"}]" : ""}]
        if {$arc ne $expected && !($arc eq "-" && !$switches)} {
            error "sequence entry $index: arc '$arc' where the cell gives '$expected'"
        }
        lappend edges [dict create index $index pin $pin level $level arc $arc \
                           before $before after $q start $time]
        set time [expr {$time + $period}]
        incr index
    }
    return $edges
}

# PWL points of one input over the sequence from its rest level, as a list for alter
proc char::pwl_points {edges pin slew vdd stop {rest 0}} {
    set ramp [ramp $slew]
    set level $rest
    set points [list 0 [format %.6g [expr {$level * $vdd}]]]
    foreach edge $edges {
        if {[dict get $edge pin] ne $pin} {
            continue
        }
        set start [dict get $edge start]
        lappend points [format %.6g [expr {$start * 1e-9}]] [format %.6g [expr {$level * $vdd}]]
        set level [dict get $edge level]
        lappend points [format %.6g [expr {($start + $ramp) * 1e-9}]] [format %.6g [expr {$level * $vdd}]]
    }
    lappend points [format %.6g [expr {$stop * 1e-9}]] [format %.6g [expr {$level * $vdd}]]
    return $points
}

# Control lines that measure one edge at one grid point
proc char::measures {edge point slew load vdd} {
    variable delay_level
    variable slew_low
    variable slew_high
    set index [dict get $edge index]
    set pin [dict get $edge pin]
    set start [dict get $edge start]
    set end [expr {$start + [period $slew $load]}]
    set tag ${point}_$index
    set from [format %.6gn $start]
    set to [format %.6gn $end]
    set lines {}
    lappend lines "meas tran e_$tag integ i(vpwr) from=$from to=$to"
    lappend lines "meas tran v_$tag find v(q) at=$to"
    set names {e v}
    if {[dict get $edge arc] ni {"" -}} {
        set edge_word [expr {[dict get $edge after] ? "rise" : "fall"}]
        set in_edge [expr {[dict get $edge level] ? "rise" : "fall"}]
        set middle [format %.6g [expr {$delay_level * $vdd}]]
        set low [format %.6g [expr {$slew_low * $vdd}]]
        set high [format %.6g [expr {$slew_high * $vdd}]]
        lappend lines "meas tran d_$tag trig v($pin) val=$middle $in_edge=1 td=$from targ v(q) val=$middle $edge_word=1 td=$from"
        if {$edge_word eq "rise"} {
            lappend lines "meas tran s_$tag trig v(q) val=$low rise=1 td=$from targ v(q) val=$high rise=1 td=$from"
        } else {
            lappend lines "meas tran s_$tag trig v(q) val=$high fall=1 td=$from targ v(q) val=$low fall=1 td=$from"
        }

        # Q at the window's start, for the charge that a rise puts on the load
        lappend lines "meas tran b_$tag find v(q) at=$from"
        lappend names d s b
    } elseif {[dict get $edge arc] eq ""} {
        lappend lines "meas tran c_$tag integ i(v$pin) from=$from to=$to"
        lappend names c
    }
    foreach name $names {
        lappend lines "echo \"char: $point $index $name \$&${name}_$tag\""
    }
    return $lines
}

# One deck for a cell at a corner: every grid point in one session
proc char::timing_deck {cell corner netlist models {kind c2}} {
    variable first
    variable leak_margin
    lassign [flow::condition $corner] process temperature vdd
    set grid [grid $corner]
    set lines {}
    lappend lines "bacelle characterisation: $cell at $corner"
    lappend lines "* Written by char/characterise.tcl"
    variable options
    lappend lines ".lib \"$models\" $process" ".temp $temperature" ".option $options"
    lappend lines ".include \"$netlist\""
    set entry [kind_entry $kind]
    set inputs [dict get $entry inputs]
    set nets [dict create q q]
    foreach pin $inputs {
        dict set nets $pin $pin
    }
    lappend lines "" [instance dut $cell $kind $nets vpwr] "Vpwr vpwr 0 $vdd"
    foreach pin $inputs {
        set level [expr {[dict get $entry rest $pin] * $vdd}]
        lappend lines "V$pin $pin 0 pwl(0 $level 1 $level)"
    }
    lappend lines "Cload q 0 1f"
    lappend lines "" ".control" "set noaskquit"
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    foreach slew $slews slew_index [range [llength $slews]] {
        foreach load $loads load_index [range [llength $loads]] {
            set point p${slew_index}_$load_index
            set edges [edges $slew $load $kind]
            set stop [expr {[dict get [lindex $edges end] start] + [period $slew $load]}]
            lappend lines "" "* slew $slew ns, load $load pF"
            foreach pin $inputs {
                set points [pwl_points $edges $pin $slew $vdd [expr {$stop + 1}] [dict get $entry rest $pin]]
                lappend lines "alter @v$pin\[pwl\] = \[ $points \]"
            }
            lappend lines "alter cload = [format %.6g [expr {$load * 1e-12}]]"
            set step [max_step $slew]
            lappend lines "tran [format %.6gn $step] [format %.6gn [expr {$stop + 0.1}]] 0 [format %.6gn $step]"
            lappend lines "echo \"char: $point point $slew $load [format %.6g $stop]\"" \
                "meas tran l_$point find i(vpwr) at=[format %.6gn [expr {$first - $leak_margin}]]" \
                "echo \"char: $point quiet \$&l_$point\""
            foreach edge $edges {
                lappend lines {*}[measures $edge $point $slew $load $vdd]
            }
            lappend lines "destroy all"
        }
    }
    lappend lines "echo \"char: done\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Leakage deck for a corner: every cell in every stable state, one operating point
proc char::leakage_deck {cells corner netlists models {kinds {}}} {
    lassign [flow::condition $corner] process temperature vdd
    set lines {}
    lappend lines "bacelle leakage: $corner"
    lappend lines "* Written by char/characterise.tcl"
    lappend lines ".lib \"$models\" $process" ".temp $temperature" ".option klu gmin=1e-15"
    foreach netlist $netlists {
        lappend lines ".include \"$netlist\""
    }
    set names {}
    foreach cell $cells {
        set kind [expr {[dict exists $kinds $cell] ? [dict get $kinds $cell] : "c2"}]
        set inputs [dict get [kind_entry $kind] inputs]
        dict for {state levels} [dict get [kind_entry $kind] states] {
            set tag ${cell}_$state
            set nets [dict create q q_$tag]
            set sources {}
            foreach pin $inputs level [lrange $levels 0 end-1] {
                dict set nets $pin ${pin}_$tag
                lappend sources "V${pin}_$tag ${pin}_$tag 0 [expr {$level * $vdd}]"
            }
            set q [lindex $levels end]
            lappend lines "" [instance l_$tag $cell $kind $nets vpwr_$tag] "Vpwr_$tag vpwr_$tag 0 $vdd" \
                {*}$sources ".nodeset v(q_$tag)=[expr {$q * $vdd}] v(xl_$tag.qn)=[expr {(1 - $q) * $vdd}]"
            lappend names $tag $inputs
        }
    }
    lappend lines "" ".control" "op"
    foreach {tag inputs} $names {
        set echo "char: leak $tag \$&lq \$&lp"
        lappend lines "let lq = v(q_$tag)" "let lp = i(vpwr_$tag)"
        foreach pin $inputs {
            lappend lines "let l_$pin = i(v${pin}_$tag)"
            append echo " \$&l_$pin"
        }
        lappend lines "echo \"$echo\""
    }
    lappend lines "echo \"char: done\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Tag of the held levels of a pulse entry, as a1b0
proc char::levels_tag {levels} {
    set tag ""
    dict for {pin level} $levels {
        append tag $pin$level
    }
    return $tag
}

# Pulse entries of a kind as pin, edge and held levels, each checked
proc char::pulse_entries {kind} {
    set entry [kind_entry $kind]
    if {![dict exists $entry pulses]} {
        return {}
    }
    set inputs [dict get $entry inputs]
    foreach {pin edge levels} [dict get $entry pulses] {
        if {$pin ni $inputs} {
            error "kind $kind: a pulse on '$pin', which is no input"
        }
        if {$edge ne "fall"} {
            error "kind $kind: only low pulses are searched, not a $edge pulse on $pin"
        }
        dict for {other level} $levels {
            if {$other ni $inputs || $other eq $pin || $level ni {0 1}} {
                error "kind $kind: bad held level '$other $level' for the pulse on $pin"
            }
        }
    }
    return [dict get $entry pulses]
}

# Pins and edges of a kind's pulses, each once, in the order of its entries
proc char::pulse_keys {kind} {
    set keys {}
    foreach {pin edge levels} [pulse_entries $kind] {
        if {"$pin $edge" ni $keys} {
            lappend keys "$pin $edge"
        }
    }
    return $keys
}

# Longest pulse of a search at one slew, in ps
proc char::pulse_high {slew} {
    variable pulse_reach
    variable pulse_share
    return [expr {$pulse_reach + $pulse_share * [ramp $slew] * 1000}]
}

# Pulse searches of a kind at one corner as a dict of search name and its settings for
# pulse::search, with its pin, edge, held levels and their tag, slew and slew index
proc char::pulse_searches {corner kind} {
    variable first
    variable pulse_guard
    variable pulse_low
    variable pulse_judge
    variable pulse_span
    set slews [dict get [grid $corner] slews]
    set searches [dict create]
    foreach {pin edge levels} [pulse_entries $kind] {
        set tag [levels_tag $levels]
        foreach slew $slews slew_index [range [llength $slews]] {
            set name ${pin}_${slew_index}_$tag
            set ramp [ramp $slew]
            set high [pulse_high $slew]
            set from [expr {$first + $high / 1000.0 + $ramp + $pulse_judge}]
            dict set searches $name [dict create pin $pin edge $edge levels $levels tag $tag \
                slew $slew index $slew_index source v$name node $name output q_$name \
                start $first ramp $ramp low [expr {$pulse_low * 1e-12}] high [format %.6g [expr {$high * 1e-12}]] \
                window [list $from [expr {$from + $pulse_span}]] guard [expr {$pulse_guard * 1e-12}]]
        }
    }
    return $searches
}

# Pulse deck for a cell at a corner: every search at every slew in one session
proc char::pulse_deck {cell corner netlist models {kind c2}} {
    variable pulse_options
    variable pulse_part
    variable pulse_low
    variable pulse_step
    variable pulse_low_level
    lassign [flow::condition $corner] process temperature vdd
    set grid [grid $corner]
    set searches [pulse_searches $corner $kind]
    if {![dict size $searches]} {
        error "kind $kind has no pulse to search"
    }
    set slews [dict get $grid slews]
    set load [lindex [dict get $grid loads] 0]
    set lines {}
    lappend lines "bacelle pulse search: $cell at $corner"
    lappend lines "* Written by char/characterise.tcl"
    lappend lines ".lib \"$models\" $process" ".temp $temperature" ".option $pulse_options"
    lappend lines ".include \"$netlist\""

    # Start with every input high, so that Q is high, then part the inputs
    set parted [expr {$pulse_part + [ramp [lindex $slews 0]]}]
    lappend lines "" "Vpwr vpwr 0 $vdd" "Vhigh high 0 $vdd" \
        "Vpart part 0 pwl(0 $vdd [format %.6gn $pulse_part] $vdd [format %.6gn $parted] 0)"

    # Add one instance for each search, whose pulse source the search alters
    set stop 0
    set highest 0
    dict for {name search} $searches {
        set nets [dict create q [dict get $search output] [dict get $search pin] [dict get $search node]]
        dict for {pin level} [dict get $search levels] {
            dict set nets $pin [expr {$level ? "high" : "part"}]
        }
        lappend lines "" "V$name $name 0 pwl(0 $vdd 1 $vdd)" [instance $name $cell $kind $nets vpwr] \
            "C$name [dict get $search output] 0 [format %.6g [expr {$load * 1e-12}]]"
        set stop [expr {max($stop, [lindex [dict get $search window] 1])}]
        set highest [expr {max($highest, [pulse_high [dict get $search slew]])}]
    }

    set step [max_step [lindex $slews 0]]
    set run "tran 1p [format %.6gn [expr {$stop + 0.1}]] 0 [format %.6gn $step]"
    lappend lines "" ".control" "set noaskquit" "let vrun = $vdd" "let vmid = [expr {$vdd / 2.0}]" \
        "let vlow = [expr {$pulse_low_level * $vdd}]" {*}[pulse::declare $searches]
    lappend lines {*}[pulse::search $searches [flow::bisection_steps $pulse_low $highest $pulse_step] $run {vrun vmid vlow}]
    lappend lines ""
    dict for {name search} $searches {
        set where "[dict get $search pin] [dict get $search index] [dict get $search slew] [dict get $search tag]"
        lappend lines "echo \"char: pulse $where \$&st_$name \$&lo_$name \$&hi_$name \$&pw_$name \$&qb_$name \$&qa_$name\""
    }
    lappend lines "echo \"char: done\"" ".endc" ".end" ""
    return [join $lines \n]
}

proc char::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# Read the char lines of a log into a dict; errors, a garbled line or a missing end fail
proc char::read_log {text} {
    set log [dict create points {} leak {} pulses {}]
    foreach entry [flow::tagged_lines $text char] {
        lassign $entry line fields
        switch -regexp -matchvar match -- [lindex $fields 0] {
            {^p(\d+)_(\d+)$} {
                set point [lindex $fields 0]
                if {[lindex $fields 1] eq "quiet"} {
                    if {[llength $fields] != 3} {
                        error "garbled quiet line '$line'"
                    }
                    if {[dict exists $log points $point quiet]} {
                        error "$point quiet current is reported twice"
                    }
                    dict set log points $point quiet [flow::number [lindex $fields 2] "$point quiet current"]
                    continue
                }
                if {[lindex $fields 1] eq "point"} {
                    if {[llength $fields] != 5} {
                        error "garbled point line '$line'"
                    }
                    lassign [lrange $fields 2 end] slew load stop
                    dict set log points $point setup [list \
                        [flow::number $slew "$point slew"] [flow::number $load "$point load"] \
                        [flow::number $stop "$point stop"]]
                    continue
                }
                if {[llength $fields] != 4 || ![string is digit -strict [lindex $fields 1]]
                        || [lindex $fields 2] ni {e v d s c b}} {
                    error "garbled measure line '$line'"
                }
                lassign $fields point index name value
                if {[dict exists $log points $point edges $index $name]} {
                    error "$point edge $index $name is reported twice"
                }
                dict set log points $point edges $index $name \
                    [flow::number $value "$point edge $index $name"]
            }
            {^leak$} {
                if {[llength $fields] < 5} {
                    error "garbled leakage line '$line'"
                }
                set values {}
                foreach value [lrange $fields 2 end] {
                    lappend values [flow::number $value "leakage of [lindex $fields 1]"]
                }
                dict set log leak [lindex $fields 1] $values
            }
            {^pulse$} {
                if {[llength $fields] != 11 || ![string is digit -strict [lindex $fields 2]]} {
                    error "garbled pulse line '$line'"
                }
                lassign $fields kind pin index slew tag
                set what "$pin pulse at slew $index from $tag"
                if {[dict exists $log pulses $pin $index $tag]} {
                    error "$what is reported twice"
                }
                set values [list [flow::number $slew "$what, slew"]]
                foreach value [lrange $fields 5 end] {
                    lappend values [flow::number $value $what]
                }
                dict set log pulses $pin $index $tag $values
            }
            default {
                error "garbled line '$line'"
            }
        }
    }
    return $log
}

# Take one edge measure, failing when it is missing
proc char::measure {log point index name} {
    if {![dict exists $log points $point edges $index $name]} {
        error "$point: no measure $name for edge $index"
    }
    return [dict get $log points $point edges $index $name]
}

# Slowest of several side-state candidates, as a dict of value and the candidate's name
proc char::slowest {candidates} {
    if {![dict size $candidates]} {
        error "no side state to pick from"
    }
    set best ""
    dict for {name value} $candidates {
        if {$best eq "" || $value > [dict get $best value]} {
            set best [dict create name $name value $value]
        }
    }
    return $best
}

# Figures of one grid point from its edges: per arc the slowest candidate's delay and
# slew (ns), the energy of each arc (pJ), the input pin charges and energies
proc char::point_figures {log point vdd {kind c2}} {
    if {![dict exists $log points $point setup]} {
        error "$point: not in the log"
    }
    lassign [dict get $log points $point setup] slew load stop
    if {![dict exists $log points $point quiet]} {
        error "$point: no quiet current in the log"
    }
    set leak [dict get $log points $point quiet]
    set period [period $slew $load]
    set edges [edges $slew $load $kind]
    set candidates [dict create]
    set figures [dict create]
    foreach edge $edges {
        set index [dict get $edge index]
        set arc [dict get $edge arc]
        set settled [measure $log $point $index v]
        set target [expr {[dict get $edge after] * $vdd}]
        if {abs($settled - $target) > 0.1 * $vdd} {
            error "$point edge $index: Q at [format %.3f $settled] V at the edge's end, not settled at $target V"
        }
        set charge [measure $log $point $index e]
        set energy [expr {-$vdd * ($charge - $leak * $period * 1e-9)}]
        if {$arc ni {"" -}} {
            set delay [measure $log $point $index d]
            set transition [measure $log $point $index s]
            if {$delay <= 0 || $transition <= 0} {
                error "$point edge $index: delay or transition not positive"
            }

            # Take off the charge that a rise put on the load by the window's end. At ss
            # into 0.25 pF, Q is still 2 mV short of the rail then, which is a tenth of
            # the edge's own energy.
            if {[string match *_rise $arc]} {
                set swing [expr {$settled - [measure $log $point $index b]}]
                set energy [expr {$energy - $load * 1e-12 * $vdd * $swing}]
            }
            dict set candidates $arc delay "edge$index" [expr {$delay * 1e9}]
            dict set candidates $arc transition "edge$index" [expr {$transition * 1e9}]
            dict lappend figures energy_$arc [expr {$energy * 1e12}]
        } elseif {$arc eq ""} {
            set pin [dict get $edge pin]
            set word [expr {[dict get $edge level] ? "rise" : "fall"}]
            set input [measure $log $point $index c]
            dict lappend figures cap_${pin}_$word [expr {abs($input) / $vdd * 1e12}]
            dict lappend figures input_${pin}_$word [expr {$energy * 1e12}]
        }
    }
    foreach {arc pin type when} [dict get [kind_entry $kind] timings] {
        if {![dict exists $candidates $arc]} {
            error "$point: the sequence has no $arc"
        }
        dict set figures delay_$arc [dict get [slowest [dict get $candidates $arc delay]] value]
        dict set figures transition_$arc [dict get [slowest [dict get $candidates $arc transition]] value]
    }

    # Energies and pin figures: mean over the sequence's repeats
    foreach key [dict keys $figures] {
        if {[regexp {^(energy|cap|input)_} $key]} {
            set values [dict get $figures $key]
            dict set figures $key [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        }
    }
    return $figures
}

# Least pulses of one cell at one corner from its pulse log, in ns by slew for each pin
# and edge. At each slew the greatest over the pin's entries is kept.
proc char::pulse_tables {log corner {kind c2}} {
    variable pulse_low
    variable pulse_step
    variable pulse_tolerance
    variable pulse_guard
    variable pulse_low_level
    variable pulse_high_level
    set vdd [lindex [flow::condition $corner] 2]
    set slews [dict get [grid $corner] slews]
    set entries [pulse_entries $kind]
    set tables [dict create]
    foreach slew $slews slew_index [range [llength $slews]] {
        set candidates [dict create]
        foreach {pin edge levels} $entries {
            set tag [levels_tag $levels]
            set what "$pin pulse at slew $slew ns from $tag"
            if {![dict exists $log pulses $pin $slew_index $tag]} {
                error "$what: not in the log"
            }
            set fields [lassign [dict get $log pulses $pin $slew_index $tag] logged]
            if {abs($logged - $slew) > 1e-9 * $slew} {
                error "$what: the log's slew $logged is not the grid's"
            }
            set limits [dict create range_low $pulse_low range_high [format %.6g [pulse_high $slew]] \
                            step $pulse_step tolerance $pulse_tolerance guard $pulse_guard \
                            high_level $pulse_high_level low_level $pulse_low_level]
            dict set candidates "$pin $edge" $tag [pulse::width_ps $what $fields $vdd $limits]
        }
        dict for {key widths} $candidates {
            dict lappend tables $key [expr {[dict get [slowest $widths] value] / 1000.0}]
        }
    }
    return $tables
}

# Tables of one cell at one corner from its timing log: a dict of table name and its
# rows (one per slew), plus pin capacitances and input energies
proc char::cell_tables {log corner {kind c2}} {
    set entry [kind_entry $kind]
    set vdd [lindex [flow::condition $corner] 2]
    set grid [grid $corner]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set middle [expr {[llength $slews] / 2}]
    set tables [dict create]
    set pins [dict create]
    foreach slew $slews slew_index [range [llength $slews]] {
        foreach load $loads load_index [range [llength $loads]] {
            set point p${slew_index}_$load_index
            set figures [point_figures $log $point $vdd $kind]
            lassign [dict get $log points $point setup] logged_slew logged_load
            if {abs($logged_slew - $slew) > 1e-9 * $slew || abs($logged_load - $load) > 1e-9 * $load} {
                error "$point: the log's slew $logged_slew and load $logged_load are not the grid's"
            }
            foreach {arc pin type when} [dict get $entry timings] {
                foreach table {delay transition energy} {
                    dict lappend tables ${table}_$arc [dict get $figures ${table}_$arc]
                }
            }

            # Input pins: energies at the lightest load, capacitance at the middle slew too
            if {$load_index == 0} {
                foreach pin [dict get $entry inputs] {
                    foreach word {rise fall} {
                        dict lappend pins input_${pin}_$word [dict get $figures input_${pin}_$word]
                        if {$slew_index == $middle} {
                            dict set pins cap_${pin}_$word [dict get $figures cap_${pin}_$word]
                        }
                    }
                }
            }
        }
    }
    return [dict create kind $kind tables $tables pins $pins]
}

# Rows of a table from its flat list in slew-major order
proc char::rows {values count} {
    if {[llength $values] != $count * $count} {
        error "a table holds [llength $values] values, not [expr {$count * $count}]"
    }
    set rows {}
    for {set index 0} {$index < [llength $values]} {incr index $count} {
        lappend rows [lrange $values $index [expr {$index + $count - 1}]]
    }
    return $rows
}

# Format a number for Liberty; a hole or a non-number fails
proc char::value {number what} {
    if {![string is double -strict $number] || [string match -nocase *nan* $number]
            || [string match -nocase *inf* $number]} {
        error "$what: '$number' is not a number"
    }
    return [format %.7g $number]
}

# Liberty lines of one table group
proc char::table_text {indent kind template rows what} {
    set lines [list "$indent$kind ($template) \{"]
    set texts {}
    foreach row $rows {
        set values {}
        foreach number $row {
            lappend values [value $number "$what $kind"]
        }
        lappend texts "\"[join $values {, }]\""
    }
    if {[llength $texts] == 1} {
        lappend lines "$indent    values ([lindex $texts 0]);"
    } else {
        lappend lines "$indent    values ([join $texts ", \\\n$indent            "]);"
    }
    lappend lines "$indent\}"
    return $lines
}

# Leakage of each state in nW from the leakage log: the power of every source
proc char::leakage {log cell corner {kind c2}} {
    set entry [kind_entry $kind]
    set vdd [lindex [flow::condition $corner] 2]
    set result [dict create]
    dict for {state levels} [dict get $entry states] {
        set q [lindex $levels end]
        set tag ${cell}_$state
        if {![dict exists $log leak $tag]} {
            error "$tag: no leakage in the log"
        }
        set currents [lassign [dict get $log leak $tag] level supply]
        if {[llength $currents] != [llength $levels] - 1} {
            error "$tag: [llength $currents] input currents in the log, not [expr {[llength $levels] - 1}]"
        }
        if {abs($level - $q * $vdd) > 0.1 * $vdd} {
            error "$tag: Q settled at [format %.3f $level] V, not in its held state"
        }

        # Add the current into each high input to the supply's
        set current $supply
        foreach input $currents high [lrange $levels 0 end-1] {
            set current [expr {$current + $high * $input}]
        }
        set watts [expr {-$vdd * $current}]
        if {$watts <= 0} {
            error "$tag: leakage is not positive"
        }
        dict set result $state [expr {$watts * 1e9}]
    }
    return $result
}

# Liberty condition of a leakage state
proc char::state_when {state {kind c2}} {
    set entry [kind_entry $kind]
    set levels [dict get $entry states $state]
    set when {}
    foreach pin [dict get $entry inputs] level [lrange $levels 0 end-1] {
        set name [string toupper $pin]
        lappend when [expr {$level ? $name : "!$name"}]
    }
    if {[string match *_q* $state]} {
        lappend when [expr {[lindex $levels end] ? "Q" : "!Q"}]
    }
    return [join $when &]
}

# Area of a cell in um2 from its built LEF
proc char::area {cell} {
    variable lef_folder
    return [dict get [flow::lef_area [file join $lef_folder $cell.lef] $cell] area]
}

# One cell's Liberty group
proc char::cell_text {cell corner figures leakage} {
    set grid [grid $corner]
    set slews [dict get $grid slews]
    set count [llength $slews]
    set tables [dict get $figures tables]
    set pins [dict get $figures pins]
    set kind [expr {[dict exists $figures kind] ? [dict get $figures kind] : "c2"}]
    set entry [kind_entry $kind]
    regsub {_\d+$} $cell {} footprint

    set lines [list "  cell ($cell) \{"]
    lappend lines "    area : [format %.4f [area $cell]];" "    cell_footprint : \"$footprint\";"
    set total 0.0
    dict for {state power} $leakage {
        set total [expr {$total + $power}]
    }
    lappend lines "    cell_leakage_power : [value [expr {$total / [dict size $leakage]}] "$cell leakage"];"
    dict for {state power} $leakage {
        lappend lines "    leakage_power () \{" "      when : \"[state_when $state $kind]\";" \
            "      value : [value $power "$cell leakage $state"];" "    \}"
    }
    lappend lines "    pg_pin (VPWR) \{" "      pg_type : primary_power;" "      voltage_name : VPWR;" "    \}"
    lappend lines "    pg_pin (VGND) \{" "      pg_type : primary_ground;" "      voltage_name : VGND;" "    \}"
    lappend lines "    pg_pin (VPB) \{" "      pg_type : nwell;" "      physical_connection : device_layer;" \
        "      voltage_name : VPB;" "    \}"
    lappend lines "    pg_pin (VNB) \{" "      pg_type : pwell;" "      physical_connection : device_layer;" \
        "      voltage_name : VNB;" "    \}"

    # Q follows A and B when they agree and holds while they differ
    lassign [dict get $entry statetable] table_inputs table
    lappend lines "    statetable (\"$table_inputs\", \"IQ\") \{" "      table : \"$table\";" "    \}"

    foreach low [dict get $entry inputs] {
        set pin [string toupper $low]
        set rise [dict get $pins cap_${low}_rise]
        set fall [dict get $pins cap_${low}_fall]
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      capacitance : [value [expr {($rise + $fall) / 2}] "$cell $pin capacitance"];" \
            "      rise_capacitance : [value $rise "$cell $pin rise capacitance"];" \
            "      fall_capacitance : [value $fall "$cell $pin fall capacitance"];" \
            "      max_transition : [value [lindex $slews end] "$cell max transition"];" \
            "      related_power_pin : VPWR;" "      related_ground_pin : VGND;"

        # Input energy while Q holds
        foreach {input edge when} [dict get $entry holding] {
            if {$input eq $low} {
                lappend lines "      internal_power () \{" "        when : \"$when\";" \
                    {*}[table_text "        " ${edge}_power input_energy_7 [list [dict get $pins input_${low}_$edge]] "$cell $pin"] \
                    "      \}"
            }
        }

        # Least pulse that clears Q
        foreach key [pulse_keys $kind] {
            lassign $key pulsed edge
            if {$pulsed ne $low} {
                continue
            }
            if {![dict exists $figures pulses $key]} {
                error "$cell: no least $edge pulse of $pin"
            }
            set widths [dict get $figures pulses $key]
            if {[llength $widths] != $count} {
                error "$cell: the least $edge pulse of $pin holds [llength $widths] values, not $count"
            }
            lappend lines "      timing () \{" "        related_pin : \"$pin\";" "        timing_type : min_pulse_width;" \
                {*}[table_text "        " ${edge}_constraint pulse_width_7 [list $widths] "$cell $pin"] "      \}"
        }
        lappend lines "    \}"
    }

    lappend lines "    pin (Q) \{" "      direction : output;" "      internal_node : \"IQ\";" \
        "      max_capacitance : [value [lindex [dict get $grid loads] end] "$cell max capacitance"];" \
        "      related_power_pin : VPWR;" "      related_ground_pin : VGND;"
    foreach low [dict get $entry inputs] {
        set pin [string toupper $low]
        foreach {arc related type when} [dict get $entry timings] {
            if {$related ne $pin} {
                continue
            }
            set edge [lindex [split $arc _] end]
            set condition [expr {$when eq "" ? {} : [list "        when : \"$when\";"]}]
            set timing_type [expr {$type eq "combinational" ? {} : [list "        timing_type : $type;"]}]
            lappend lines "      timing () \{" "        related_pin : \"$pin\";" \
                "        timing_sense : positive_unate;" {*}$timing_type {*}$condition \
                {*}[table_text "        " cell_$edge delay_7x7 [rows [dict get $tables delay_$arc] $count] "$cell $pin"] \
                {*}[table_text "        " ${edge}_transition delay_7x7 [rows [dict get $tables transition_$arc] $count] "$cell $pin"] \
                "      \}"
        }
        foreach {arc related type when} [dict get $entry timings] {
            if {$related ne $pin} {
                continue
            }
            set edge [lindex [split $arc _] end]
            set condition [expr {$when eq "" ? {} : [list "        when : \"$when\";"]}]
            lappend lines "      internal_power () \{" "        related_pin : \"$pin\";" {*}$condition \
                {*}[table_text "        " ${edge}_power energy_7x7 [rows [dict get $tables energy_$arc] $count] "$cell $pin"] \
                "      \}"
        }
    }
    lappend lines "    \}" "  \}"
    return $lines
}

# A whole library for one corner; cells is a dict of cell and {figures leakage}
proc char::library_text {corner cells} {
    lassign [flow::condition $corner] process temperature vdd
    set grid [grid $corner]
    set slews [join [lmap number [dict get $grid slews] {value $number slew}] {, }]
    set loads [join [lmap number [dict get $grid loads] {value $number load}] {, }]
    set lines {}
    lappend lines "/* bacelle__$corner: generated by char/characterise.tcl from ngspice runs on the"
    lappend lines "   RC netlists of signoff extract (build/extracted); do not edit. */"
    lappend lines "library (bacelle__$corner) \{"
    lappend lines "  technology (cmos);" "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" "  voltage_unit : \"1V\";" "  current_unit : \"1mA\";" \
        "  leakage_power_unit : \"1nW\";" "  pulling_resistance_unit : \"1kohm\";" \
        "  capacitive_load_unit (1, pf);"
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : 50;" "  output_threshold_pct_$edge : 50;" \
            "  slew_lower_threshold_pct_$edge : 20;" "  slew_upper_threshold_pct_$edge : 80;"
    }
    lappend lines "  slew_derate_from_library : 1;" "  default_max_transition : [lindex [dict get $grid slews] end];"
    lappend lines "  nom_process : 1;" "  nom_temperature : $temperature;" "  nom_voltage : $vdd;"
    lappend lines "  voltage_map (VPWR, $vdd);" "  voltage_map (VGND, 0);" "  voltage_map (VPB, $vdd);" \
        "  voltage_map (VNB, 0);"
    lappend lines "  operating_conditions ($corner) \{" "    process : 1;" "    temperature : $temperature;" \
        "    voltage : $vdd;" "  \}" "  default_operating_conditions : $corner;"
    lappend lines "  lu_table_template (delay_7x7) \{" "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 (\"$slews\");" "    index_2 (\"$loads\");" "  \}"
    lappend lines "  power_lut_template (energy_7x7) \{" "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 (\"$slews\");" "    index_2 (\"$loads\");" "  \}"
    lappend lines "  power_lut_template (input_energy_7) \{" "    variable_1 : input_transition_time;" \
        "    index_1 (\"$slews\");" "  \}"
    lappend lines "  lu_table_template (pulse_width_7) \{" "    variable_1 : related_pin_transition;" \
        "    index_1 (\"$slews\");" "  \}"
    dict for {cell parts} $cells {
        lassign $parts figures leakage
        lappend lines {*}[cell_text $cell $corner $figures $leakage]
    }
    lappend lines "\}" ""
    return [join $lines \n]
}
