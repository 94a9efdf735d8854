# C2 study deck and figures

source [file join [file dirname [file normalize [info script]]] .. flow corners.tcl]
source [file join [file dirname [file normalize [info script]]] .. flow jobs.tcl]

namespace eval study {
    # The three C2 styles that the study compares, by column, and the kit's reference
    variable rivals {
        c2_weak bacelle__c2_weak_1
        c2_conv bacelle__c2_conv_1
        c2_sym bacelle__c2_sym_1
    }

    # Benches: deck title, the kit's reference and the kit cells that its wrapper
    # adds, the wrapper and its body ({CELL} stands for a kit cell's renamed RC
    # subcircuit), deck and build folder. A bench with its own columns lists them as
    # name, subcircuit, inner node, parts and load as a multiple of the base load,
    # and its ratios as figure, column, and the column whose same arc it is divided
    # by. Held wrappers tie a cell's other inputs to the supply.
    variable benches {
        study {
            title "bacelle C2 study bench"
            reference sky130_fd_sc_hd__maj3_1
            wrapper study_maj3_rc_fed
            about "maj3_1 with X fed back to C"
            body {"X0 A B Q VGND VNB VPB VPWR Q {sky130_fd_sc_hd__maj3_1}"}
            deck build/study/study.sp
            build build/study
        }
        release {
            title "bacelle C2 release bench"
            reference sky130_fd_sc_hd__maj3_2
            wrapper study_maj3_2_rc_fed
            about "maj3_2 with X fed back to C"
            body {"X0 A B Q VGND VNB VPB VPWR Q {sky130_fd_sc_hd__maj3_2}"}
            deck build/release/release.sp
            build build/release
            columns {
                c2_conv bacelle__c2_conv_1 qn delay 1
                c2_conv2 bacelle__c2_conv_2 qn {delay write hold} 2
                maj3_2 study_maj3_2_rc_fed x0.a_47_47# delay 2
            }
            ratios {
                c2_conv2_size_ratio c2_conv2 c2_conv
                c2_conv2_maj3_ratio c2_conv2 maj3_2
            }
        }
        reset {
            title "bacelle C2 reset bench"
            reference sky130_fd_sc_hd__maj3_1
            kit {sky130_fd_sc_hd__and2_1}
            wrapper study_maj3_and2_rc_held
            about "maj3_1 with X fed back to C through and2_1, RESET_B on the supply"
            body {
                "X0 A B Q VGND VNB VPB VPWR X {sky130_fd_sc_hd__maj3_1}"
                "X1 X VPWR VGND VNB VPB VPWR Q {sky130_fd_sc_hd__and2_1}"
            }
            held {
                study_c2_reset_held {"X0 A B VPWR Q VPWR VGND VPB VNB bacelle__c2_conv_reset_1"}
            }
            deck build/reset/reset.sp
            build build/reset
            columns {
                c2_conv bacelle__c2_conv_1 qn delay 1
                c2_reset study_c2_reset_held x0.qn {delay hold} 1
                maj3_and2 study_maj3_and2_rc_held x0.a_27_47# delay 1
            }
            ratios {
                c2_reset_conv_ratio c2_reset c2_conv
                c2_reset_maj3_ratio c2_reset maj3_and2
            }
        }
    }
    variable reference [dict get $benches study reference]

    # Hold cases: held Q and the disagreeing inputs. Each case's instance goes on after
    # the hold window to measure delays or writes, so that every run holds as few
    # instances as it can.
    variable holds {q1_a1b0 q1_a0b1 q0_a1b0 q0_a0b1}
    variable roles {q1_a1b0 delay q1_a0b1 write_a q0_a1b0 write_b q0_a0b1 {}}

    # Hold timing in ns: inputs part, charge, then Q is judged over the window
    variable hold_part 0.2
    variable inject 0.7
    variable hold_from 1.7
    variable hold_to 2.7
    variable hold_step 20p
    variable hold_grid 0.005
    variable hold_grid_span 0.3

    # Both inputs fall at the reset time, and the timed part starts at the offset (ns)
    variable reset 3
    variable offset 4

    # Delay and energy arcs: name, moving input, its edge, start after the offset (ns)
    variable arcs {
        a_rise a rise 5
        a_fall a fall 13
        b_rise b rise 21
        b_fall b fall 29
    }
    variable edges_a {5 1 13 0 17 1 25 0}
    variable edges_b {1 1 9 0 21 1 29 0}
    variable energy_window 3.5
    variable leak_window 0.5

    # Write cases: Q edge and the input that moves last. One instance per last input
    # writes Q high, then low; the edges are the other input's start after the offset (ns).
    variable writes {rise_a rise_b fall_a fall_b}
    variable write_edges {rise 1 fall 16}
    variable write_lag 5

    # Timed part length and steps
    variable stop 33
    variable timed_step 20p
    variable fast_ramp 0.125
    variable slow_ramp 1.875

    # Charge search in fC
    variable charge_low 0.05
    variable charge_high 50.0
    variable charge_step 0.01
    variable rise_tau 10e-12
    variable fall_tau 50e-12
}

# Build a column: figure prefix, subcircuit, inner node below the instance, load multiple
proc study::column {name subckt inner {parts {delay write hold}} {load_factor 1}} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "column name '$name' must be lower case letters, digits and _"
    }
    foreach part $parts {
        if {$part ni {delay write hold}} {
            error "unknown part '$part' (known: delay write hold)"
        }
    }
    if {![string is double -strict $load_factor] || $load_factor <= 0} {
        error "$name: load factor '$load_factor' must be a positive number"
    }
    return [dict create name $name subckt $subckt inner $inner parts $parts load_factor $load_factor]
}

# Load on a column's output. The base load's own text is kept at a factor of 1.
proc study::column_load {column load} {
    set factor [dict get $column load_factor]
    if {$factor == 1} {
        return $load
    }
    return [expr {$load * $factor}]
}

# A bench's entry, or an error naming the known ones
proc study::bench {name} {
    variable benches
    if {![dict exists $benches $name]} {
        error "unknown bench '$name' (known: [dict keys $benches])"
    }
    return [dict get $benches $name]
}

# Ratios that a bench reports: figure, column, divisor column
proc study::ratios {bench} {
    variable rivals
    set entry [bench $bench]
    if {[dict exists $entry ratios]} {
        return [dict get $entry ratios]
    }
    set ratios {}
    foreach name [dict keys $rivals] {
        lappend ratios ${name}_delay_ratio $name maj3
    }
    return $ratios
}

# The columns of a bench for one netlist set
proc study::columns {set {bench study}} {
    variable rivals
    set entry [bench $bench]
    set columns {}
    if {[dict exists $entry columns]} {
        if {$set ne "signoff"} {
            error "unknown netlist set '$set' for the $bench bench (known: signoff)"
        }
        foreach {name subckt inner parts factor} [dict get $entry columns] {
            lappend columns [column $name $subckt $inner $parts $factor]
        }
        return $columns
    }
    dict for {name cell} $rivals {
        lappend columns [column $name $cell qn]
    }
    switch -- $set {
        signoff {
            lappend columns [column maj3 study_maj3_rc_fed x0.a_27_47#]
            lappend columns [column maj3_conly study_maj3_fed x0.a_27_47 delay]
        }
        pex {
            lappend columns [column maj3 study_maj3_rc_fed x0.a_27_47#]
        }
        default {
            error "unknown netlist set '$set' (known: signoff pex)"
        }
    }
    return $columns
}

# A kit cell's name without the library prefix (maj3_1)
proc study::short_name {cell} {
    regsub {^sky130_fd_sc_hd__} $cell {} short
    return $short
}

# The reference's renamed subcircuit
proc study::reference_subckt {cell} {
    return study_[short_name $cell]_rc
}

# Rename the reference's subcircuit so that it cannot clash with a supplied cell
proc study::reference_text {text {cell sky130_fd_sc_hd__maj3_1}} {
    if {![regexp {^sky130_fd_sc_hd__[a-z0-9_]+$} $cell]} {
        error "reference '$cell' is not a kit cell name"
    }
    set renamed [reference_subckt $cell]
    set subckts [regsub -all -nocase -line "^(\\s*\\.subckt\\s+)$cell\\y" $text "\\1$renamed" text]
    regsub -all -nocase -line "^(\\s*\\.ends\\s+)$cell\\y" $text "\\1$renamed" text
    set ends [regexp -all -nocase -line {^\s*\.ends\y} $text]
    if {$subckts != 1 || $ends != 1} {
        error "reference netlist must hold one $cell and one .ends"
    }
    set resistors [regexp -all -nocase -line {^\s*R\S*\s} $text]
    if {$resistors == 0} {
        error "reference netlist holds no resistor, so it is not an RC extraction"
    }
    return $text
}

# Format a time in ns for the deck
proc study::ns {value} {
    return [format %.6gn $value]
}


# Plan a column's instances: tag, hold case or empty, and role
proc study::instances {column} {
    variable holds
    variable roles
    set parts [dict get $column parts]
    set name [dict get $column name]
    set wanted {}
    if {"delay" in $parts} {
        lappend wanted delay
    }
    if {"write" in $parts} {
        lappend wanted write_a write_b
    }
    set planned {}
    if {"hold" in $parts} {
        foreach case $holds {
            set role [dict get $roles $case]
            lappend planned [list ${name}_$case $case [expr {$role in $wanted ? $role : ""}]]
        }
    } else {
        foreach role $wanted {
            lappend planned [list ${name}_$role "" $role]
        }
    }
    return $planned
}

# Find the instance tag that plays a role in a column
proc study::role_tag {column role} {
    foreach entry [instances $column] {
        lassign $entry tag case played
        if {$played eq $role} {
            return $tag
        }
    }
    error "[dict get $column name]: no instance plays $role"
}

# Levels of one input over the whole run, as {time level} pairs
proc study::input_steps {pin case role} {
    variable hold_part
    variable reset
    variable offset
    variable edges_a
    variable edges_b
    variable write_edges
    variable write_lag

    # Hold part: agree, then part
    if {$case ne ""} {
        regexp {^q([01])_a([01])b([01])$} $case -> held a b
        set level [expr {$pin eq "a" ? $a : $b}]
        set steps [list 0 $held]
        if {$level != $held} {
            lappend steps $hold_part $level
        }
        lappend steps $reset 0
    } else {
        set steps {0 0}
    }

    # Timed part
    switch -glob -- $role {
        delay {
            foreach {time level} [expr {$pin eq "a" ? $edges_a : $edges_b}] {
                lappend steps [expr {$offset + $time}] $level
            }
        }
        write_* {
            set last [string index $role end]
            foreach {edge time} $write_edges {
                lappend steps [expr {$offset + $time + ($pin eq $last ? $write_lag : 0)}] \
                    [expr {$edge eq "rise"}]
            }
        }
    }
    return $steps
}

# Write a piecewise-linear input from {time level} pairs, with a ramp into each change
proc study::pwl {name node steps ramps} {
    set level [lindex $steps 1]
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    foreach {time next} [lrange $steps 2 end] {
        if {$next == $level} {
            continue
        }
        set ramp [dict get $ramps $time]
        lappend points [ns $time] [expr {$level ? "{vdd}" : 0}]
        lappend points [ns [expr {$time + $ramp}]] [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return "V$name $node 0 pwl([join $points])"
}

# Write the netlist part of the deck
proc study::circuit {columns load} {
    variable fast_ramp
    variable slow_ramp
    variable inject
    variable rise_tau
    variable fall_tau
    variable hold_grid
    variable hold_grid_span
    variable offset
    variable write_edges
    variable write_lag
    variable reset

    set switched 0
    set lines {}
    set saves {v(vpwr)}
    lappend lines "Vpwr vpwr 0 {vdd}"
    foreach column $columns {
        set name [dict get $column name]
        set subckt [dict get $column subckt]
        set inner [dict get $column inner]
        lappend lines "" "* $name"
        foreach entry [instances $column] {
            lassign $entry tag case role

            # Writes ramp slowly; every other edge is fast
            set pins {}
            foreach pin {a b} {
                set steps [input_steps $pin $case $role]
                set ramps [dict create]
                foreach {time level} [lrange $steps 2 end] {
                    dict set ramps $time $fast_ramp
                }
                if {[string match write_* $role]} {
                    foreach {edge time} $write_edges {
                        dict set ramps [expr {$offset + $time}] $slow_ramp
                        dict set ramps [expr {$offset + $time + $write_lag}] $slow_ramp
                    }
                }
                lappend lines [pwl ${pin}_$tag ${pin}_$tag $steps $ramps]
                lappend saves v(${pin}_$tag)
            }

            # Delay instance has its own supply, for its energy
            set supply vpwr
            if {$role eq "delay"} {
                set supply vdd_$name
                lappend lines "Vdd_$name vdd_$name 0 {vdd}"
                lappend saves i(vdd_$name)
            }
            lappend lines "X$tag a_$tag b_$tag q_$tag $supply 0 $supply 0 $subckt"
            lappend saves v(q_$tag)

            # Load for the timed part only: a held Q is judged unloaded, its worst case
            if {$role ne ""} {
                set capacitance [column_load $column $load]
                if {$case eq ""} {
                    lappend lines "C$tag q_$tag 0 $capacitance"
                } else {
                    lappend lines "S$tag q_$tag l_$tag load_on 0 study_switch" "C$tag l_$tag 0 $capacitance"
                    set switched 1
                }
            }

            # Charge into the inverted node, with the sign that flips the held state
            if {$case ne ""} {
                set exp "exp(0 0 [ns $inject] $rise_tau [ns $inject] $fall_tau)"
                if {[string index $case 1]} {
                    lappend lines "Ih_$tag 0 hi_$tag $exp" "Vs_$tag hi_$tag x$tag.$inner 0"
                } else {
                    lappend lines "Ih_$tag hi_$tag 0 $exp" "Vs_$tag x$tag.$inner hi_$tag 0"
                }
                lappend saves i(vs_$tag)
            }
        }
    }

    # Close the load switches as the inputs reset
    if {$switched} {
        lappend lines "" "Vload_on load_on 0 pwl(0 0 [ns $reset] 0 [ns [expr {$reset + 0.01}]] 1)" \
            ".model study_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)"
    }

    # Force fine steps through the charge pulses only, so that the rest of the run can take long steps
    if {$hold_grid > 0} {
        set points {0 0}
        for {set index 0} {$index <= $hold_grid_span / $hold_grid + 1e-9} {incr index} {
            lappend points [ns [expr {$inject + $index * $hold_grid}]] 0
        }
        lappend lines "" "Vgrid hold_grid 0 pwl([join $points])"
    }
    lappend lines "" ".save [join $saves]"
    return [join $lines \n]
}

# Write one charge source's amplitude for a charge vector in fC
proc study::alter_charge {tag vector} {
    variable inject
    variable rise_tau
    variable fall_tau
    set scale [expr {1e-15 / ($fall_tau - $rise_tau)}]
    return [list \
        "let amp_$tag = $vector * $scale" \
        "alter @ih_$tag\[exp\] = \[ 0 \$&amp_$tag [expr {$inject * 1e-9}] $rise_tau [expr {$inject * 1e-9}] $fall_tau \]"]
}

# Test the hold window of one case into flip_<tag> (1 when Q has flipped)
proc study::flip_test {tag held} {
    variable hold_from
    variable hold_to
    if {$held} {
        return [list \
            "meas tran hx_$tag max v(q_$tag) from=[ns $hold_from] to=[ns $hold_to]" \
            "let flip_$tag = hx_$tag lt vmid"]
    }
    return [list \
        "meas tran hx_$tag min v(q_$tag) from=[ns $hold_from] to=[ns $hold_to]" \
        "let flip_$tag = hx_$tag gt vmid"]
}

# Write the control part of the deck
proc study::control {columns load} {
    variable arcs
    variable writes
    variable holds
    variable write_edges
    variable write_lag
    variable offset
    variable stop
    variable timed_step
    variable energy_window
    variable leak_window
    variable inject
    variable hold_to
    variable hold_step
    variable charge_low
    variable charge_high
    variable charge_step

    set steps [flow::bisection_steps $charge_low $charge_high $charge_step]
    set tags {}
    set timed 0
    foreach column $columns {
        foreach entry [instances $column] {
            lassign $entry tag case role
            if {$case ne ""} {
                lappend tags [list [dict get $column name] $case [string index $case 1] $tag]
            }
            if {$role ne ""} {
                set timed 1
            }
        }
    }

    set lines {}
    lappend lines ".control"

    # Create every vector that the searches change before the first run, in the constant plot
    lappend lines "let vmid = 0" "let vhigh = 0" "let vlow = 0" "let vrun = 0"
    foreach entry $tags {
        set tag [lindex $entry 3]
        lappend lines "let lo_$tag = $charge_low" "let hi_$tag = $charge_high" "let mid_$tag = 0" \
            "let st_$tag = 0" "let flip_$tag = 0" "let amp_$tag = 0"
    }

    # Run delays, energy and writes; a deck of searches alone takes its supply from an operating point
    set end [expr {$offset + $stop}]
    lappend lines "" [expr {$timed ? "tran 1p [ns $end] 0 $timed_step" : "op"}]
    lappend lines "let vrun = vecmax(vpwr)" "let vmid = vrun / 2" "let vhigh = 0.9 * vrun" "let vlow = 0.1 * vrun"
    lappend lines "echo \"study: setup vdd \$&vrun load $load window [expr {$energy_window * 1e-9}]\""
    foreach column $columns {
        if {[dict get $column load_factor] != 1} {
            lappend lines "echo \"study: [dict get $column name] load [column_load $column $load]\""
        }
    }
    foreach column $columns {
        set name [dict get $column name]
        set parts [dict get $column parts]
        if {"delay" in $parts} {
            set tag [role_tag $column delay]
            foreach {arc pin edge start} $arcs {
                set begin [expr {$offset + $start}]
                set from [ns [expr {$begin - 0.5}]]
                set measure ${name}_$arc
                lappend lines "meas tran d_$measure trig v(${pin}_$tag) val=\$&vmid $edge=1 td=$from targ v(q_$tag) val=\$&vmid $edge=1 td=$from"
                lappend lines "meas tran e_$measure integ i(vdd_$name) from=[ns $begin] to=[ns [expr {$begin + $energy_window}]]"
                lappend lines "meas tran l_$measure avg i(vdd_$name) from=[ns [expr {$begin + $energy_window - $leak_window}]] to=[ns [expr {$begin + $energy_window}]]"
                lappend lines "echo \"study: $name delay $arc \$&d_$measure\""
                lappend lines "echo \"study: $name supply $arc \$&e_$measure \$&l_$measure\""
            }
        }
        if {"write" in $parts} {
            foreach case $writes {
                lassign [split $case _] edge last
                set tag [role_tag $column write_$last]
                set measure ${name}_$case
                set begin [dict get $write_edges $edge]
                set from [ns [expr {$offset + $begin + $write_lag - 0.5}]]

                # Q must reach its rail before the other edge starts, or by the stop
                set check $stop
                dict for {other time} $write_edges {
                    if {$time > $begin && $time < $check} {
                        set check $time
                    }
                }
                lappend lines "meas tran we_$measure find v(q_$tag) at=[ns [expr {$offset + $check - 0.1}]]"
                if {$edge eq "rise"} {
                    lappend lines "if we_$measure gt vhigh"
                    set target vhigh
                } else {
                    lappend lines "if we_$measure lt vlow"
                    set target vlow
                }
                lappend lines "  meas tran w_$measure trig v(${last}_$tag) val=\$&vmid $edge=1 td=$from targ v(q_$tag) val=\$&$target $edge=1 td=$from"
                lappend lines "  echo \"study: $name write $case \$&w_$measure\""
                lappend lines "else" "  echo \"study: $name write $case never\"" "end"
            }
        }
    }
    lappend lines "destroy all"
    if {![llength $tags]} {
        lappend lines "echo \"study: done\"" ".endc"
        return [join $lines \n]
    }

    # Bracket every charge search at both ends
    set hold_run "tran 1p [ns $hold_to] 0 $hold_step"
    foreach {limit value outcome} [list high $charge_high 2 low $charge_low 1] {
        lappend lines "" "* search bracket, $limit end"
        foreach entry $tags {
            lappend lines {*}[alter_charge [lindex $entry 3] $value]
        }
        lappend lines $hold_run
        foreach entry $tags {
            lassign $entry name case held tag
            lappend lines {*}[flip_test $tag $held]
            if {$limit eq "high"} {
                lappend lines "if flip_$tag eq 0" "  let st_$tag = $outcome" "end"
            } else {
                lappend lines "if flip_$tag eq 1" "  let st_$tag = $outcome" "end"
            }
        }
        lappend lines "destroy all"
    }

    # Bisect every search at once
    lappend lines "" "* bisection, $steps steps" "repeat $steps"
    foreach entry $tags {
        set tag [lindex $entry 3]
        lappend lines "let mid_$tag = (lo_$tag + hi_$tag) / 2"
        lappend lines {*}[alter_charge $tag mid_$tag]
    }
    lappend lines $hold_run
    foreach entry $tags {
        lassign $entry name case held tag
        lappend lines {*}[flip_test $tag $held]
        lappend lines "if flip_$tag eq 1" "  let hi_$tag = mid_$tag" "else" "  let lo_$tag = mid_$tag" "end"
    }
    lappend lines "destroy all" "end"

    # Run the found charges once more and integrate what each source gave
    lappend lines "" "* charge check at the upper bound"
    foreach entry $tags {
        set tag [lindex $entry 3]
        lappend lines {*}[alter_charge $tag hi_$tag]
    }
    lappend lines $hold_run
    foreach entry $tags {
        lassign $entry name case held tag
        lappend lines {*}[flip_test $tag $held]
        lappend lines "meas tran q_$tag integ i(vs_$tag) from=[ns [expr {$inject - 0.1}]] to=[ns $hold_to]"
        lappend lines "echo \"study: $name hold $case \$&st_$tag \$&lo_$tag \$&hi_$tag \$&flip_$tag\""
        lappend lines "echo \"study: $name charge $case \$&hi_$tag \$&q_$tag\""
    }
    lappend lines "echo \"study: done\"" ".endc"
    return [join $lines \n]
}

# Deck setup outside signoff: models at a condition's process, its temperature and
# supply, and the netlists
proc study::setup {models condition includes} {
    lassign [flow::condition $condition] process temperature vdd
    set lines [list ".lib \"$models\" $process" ".temp $temperature" ".param vdd=$vdd"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    return [join $lines \n]
}

# Kit cells of a bench's wrapper: its reference, then any others
proc study::kit {bench} {
    set entry [bench $bench]
    set cells [list [dict get $entry reference]]
    if {[dict exists $entry kit]} {
        lappend cells {*}[dict get $entry kit]
    }
    return $cells
}

# The RC netlists of a bench's kit cells, each renamed, from one path for each kit cell
proc study::kit_text {bench paths} {
    set kit [kit $bench]
    if {[llength $paths] != [llength $kit]} {
        error "the reference lists [llength $paths] netlists for the [llength $kit] kit cells [join $kit {, }]"
    }
    set texts {}
    foreach path $paths cell $kit {
        if {[catch {reference_text [flow::read_file $path] $cell} text]} {
            error "[flow::shown $path]: $text"
        }
        lappend texts [string trim $text]
    }
    return [join $texts \n\n]
}

# Cells that a bench's held wrappers place
proc study::held_cells {bench} {
    set entry [bench $bench]
    set cells {}
    if {[dict exists $entry held]} {
        foreach body [dict values [dict get $entry held]] {
            foreach line $body {
                lappend cells [lindex $line end]
            }
        }
    }
    return $cells
}

# Write a whole deck; setup holds models, corner and netlists, empty under signoff.
# The reference is the bench's kit cells as reference_text renamed them, or empty.
proc study::deck {columns setup reference load {bench study}} {
    set entry [bench $bench]
    set cell [dict get $entry reference]
    set parts {}
    lappend parts [dict get $entry title]
    lappend parts "* Written by bench/study.tcl; the reference is the flow's RC extraction of the kit's layout"
    lappend parts ".option klu"
    if {$setup ne ""} {
        lappend parts $setup
    }
    if {$reference ne ""} {
        set kit [kit $bench]
        set names [lmap kit_cell $kit {short_name $kit_cell}]
        set renames [concat {*}[lmap kit_cell $kit {list "{$kit_cell}" [reference_subckt $kit_cell]}]]
        lappend parts "" "* kit [join $names {, }], RC, renamed" [string trim $reference]
        lappend parts "" "* [dict get $entry about]"
        lappend parts ".subckt [dict get $entry wrapper] A B Q VPWR VGND VPB VNB" \
            {*}[lmap line [dict get $entry body] {string map $renames $line}] ".ends"
    }
    if {[dict exists $entry held]} {
        dict for {name body} [dict get $entry held] {
            lappend parts "" "* $name: other inputs on the supply" \
                ".subckt $name A B Q VPWR VGND VPB VNB" {*}$body ".ends"
        }
    }
    set names {}
    foreach column $columns {
        lappend names [dict get $column subckt]
    }
    if {"study_maj3_fed" in $names} {
        lappend parts ".subckt study_maj3_fed A B Q VPWR VGND VPB VNB" \
            "X0 A B Q VGND VNB VPB VPWR Q $cell" ".ends"
    }
    lappend parts "" [circuit $columns $load] "" [control $columns $load] ".end" ""
    return [join $parts \n]
}

# Sort the study lines of an ngspice log by column and kind
proc study::read_log {text} {
    set log [dict create setup {} loads {} columns {} errors {} done 0]
    foreach line [split [string map {\r \n} $text] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\y|\yerror:|too small|aborted|fatal|no such vector} $line]} {
            dict lappend log errors $line
            continue
        }
        if {![string match "study:*" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} [string range $line 6 end]]
        if {$fields eq "done"} {
            if {[dict get $log done]} {
                error "log ends twice"
            }
            dict set log done 1
            continue
        }
        if {[lindex $fields 0] eq "setup"} {
            dict set log setup [setup_line $fields $line]
            continue
        }
        lassign $fields name kind case
        if {$kind eq "load"} {
            if {[llength $fields] != 3} {
                error "garbled load line '$line'"
            }
            if {[dict exists $log loads $name]} {
                error "$name load is reported twice"
            }
            dict set log loads $name [flow::number $case "$name load"]
            continue
        }
        set values [lrange $fields 3 end]
        set counts {delay 1 supply 2 write 1 hold 4 charge 2}
        if {![dict exists $counts $kind] || [llength $values] != [dict get $counts $kind]} {
            error "garbled study line '$line'"
        }
        foreach value $values {
            if {!($kind eq "write" && $value eq "never")} {
                flow::number $value "$name $kind $case"
            }
        }
        if {[dict exists $log columns $name $kind $case]} {
            error "$name $kind $case is reported twice"
        }
        dict set log columns $name $kind $case $values
    }
    return $log
}

# Supply, load and energy window of a setup line's fields, as a dict
proc study::setup_line {fields line} {
    if {[llength $fields] != 7 || [lindex $fields 1] ne "vdd" || [lindex $fields 3] ne "load"
            || [lindex $fields 5] ne "window"} {
        error "garbled setup line '$line'"
    }
    return [dict create \
        vdd [flow::number [lindex $fields 2] "supply"] \
        load [flow::number [lindex $fields 4] "load"] \
        window [flow::number [lindex $fields 6] "energy window"]]
}

# Energy in J that a supply gave over a setup's window, less its leakage: the charge
# integrated over the window and the current at its end, both as the source reports them
proc study::supply_joules {setup charge leak} {
    return [expr {-[dict get $setup vdd] * ($charge - $leak * [dict get $setup window])}]
}

# Take one entry of a read log, failing when it is missing
proc study::entry {log name kind case} {
    if {![dict exists $log columns $name $kind $case]} {
        error "$name: no $kind figure for $case in the log"
    }
    return [dict get $log columns $name $kind $case]
}

# Least of a list of numbers
proc study::least {values} {
    if {![llength $values]} {
        error "nothing to take the least of"
    }
    return [tcl::mathfunc::min {*}$values]
}

# Greatest of a list, where "never" beats every number
proc study::greatest {values} {
    if {![llength $values]} {
        error "nothing to take the greatest of"
    }
    if {"never" in $values} {
        return never
    }
    return [tcl::mathfunc::max {*}$values]
}

# Greatest ratio of a column's delay arc to the same arc of a reference, as {ratio key}
proc study::delay_ratio {figures reference} {
    variable arcs
    set greatest {}
    foreach {arc pin edge start} $arcs {
        set key ${arc}_ps
        set ratio [expr {[dict get $figures $key] / double([dict get $reference $key])}]
        if {![llength $greatest] || $ratio > [lindex $greatest 0]} {
            set greatest [list $ratio $key]
        }
    }
    return $greatest
}

# Load of one column in a read log: its own load line, or else the base load
proc study::log_load {log name} {
    if {[dict exists $log loads $name]} {
        return [dict get $log loads $name]
    }
    return [dict get $log setup load]
}

# Energy of one arc in fJ: supply charge less leakage, and the load's C V^2 off a rising output
proc study::energy {log name arc} {
    set setup [dict get $log setup]
    lassign [entry $log $name supply $arc] charge leak
    set vdd [dict get $setup vdd]
    set joules [supply_joules $setup $charge $leak]
    if {[string match *_rise $arc]} {
        set joules [expr {$joules - [log_load $log $name] * $vdd * $vdd}]
    }
    return [expr {$joules * 1e15}]
}

# Critical charge of one case in fC; a search that never flipped Q fails
proc study::qcrit {log name case} {
    variable charge_low
    variable charge_high
    lassign [entry $log $name hold $case] state low high flipped
    switch -- [expr {int($state)}] {
        0 {
            if {$flipped != 1} {
                error "$name $case: Q did not flip again at the found charge [format %.3f $high] fC"
            }
            return $high
        }
        1 {
            return $charge_low
        }
        2 {
            error "$name $case: no flip up to $charge_high fC, so the search has no bracket"
        }
        default {
            error "$name $case: unknown search state '$state'"
        }
    }
}

# Every figure of one column, after checking that the log ran it at its own load
proc study::column_figures {log column} {
    set name [dict get $column name]
    set figures [figures $log $name]
    set found [log_load $log $name]
    set wanted [column_load $column [dict get $log setup load]]
    if {abs($found - $wanted) > 1e-6 * $wanted} {
        error "$name: the log's load is $found F, not the column's $wanted F"
    }

    # Every part of the column must have left its figure
    foreach part [dict get $column parts] {
        set key [dict get {delay a_rise_ps write write_ns hold hold_qcrit_fC} $part]
        if {![dict exists $figures $key]} {
            error "$name: no $part figures in the log"
        }
    }
    return $figures
}

# Every figure of one column
proc study::figures {log name} {
    variable arcs
    variable writes
    variable holds
    if {![dict get $log done]} {
        error "the log stops before the end of the study"
    }
    if {[llength [dict get $log errors]]} {
        error "ngspice: [lindex [dict get $log errors] 0]"
    }
    if {![dict size [dict get $log setup]]} {
        error "the log has no setup line"
    }
    if {![dict exists $log columns $name]} {
        error "$name: not in the log"
    }
    set kinds [dict keys [dict get $log columns $name]]
    set figures [dict create]
    if {"delay" in $kinds} {
        set rises {}
        set falls {}
        foreach {arc pin edge start} $arcs {
            dict set figures ${arc}_ps [expr {[lindex [entry $log $name delay $arc] 0] * 1e12}]
            if {[dict get $figures ${arc}_ps] <= 0} {
                error "$name $arc: delay is not positive"
            }
            lappend [expr {$edge eq "rise" ? "rises" : "falls"}] [energy $log $name $arc]
        }
        dict set figures energy_rise_fJ [greatest $rises]
        dict set figures energy_fall_fJ [greatest $falls]
    }
    if {"write" in $kinds} {
        set times {}
        foreach case $writes {
            set value [lindex [entry $log $name write $case] 0]
            if {$value ne "never" && $value <= 0} {
                error "$name $case: write time is not positive"
            }
            lappend times [expr {$value eq "never" ? "never" : $value * 1e9}]
        }
        dict set figures write_ns [greatest $times]
    }
    if {"hold" in $kinds} {
        set charges {}
        set errors {}
        foreach case $holds {
            lappend charges [qcrit $log $name $case]
            lassign [entry $log $name charge $case] wanted given
            lappend errors [expr {abs($given * 1e15 - $wanted) / $wanted * 100}]
        }
        dict set figures hold_qcrit_fC [least $charges]
        dict set figures charge_error_pct [greatest $errors]
    }
    return $figures
}
