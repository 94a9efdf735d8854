#!/usr/bin/env tclsh
# C2 study pages

source [file join [file dirname [file normalize [info script]]] studylib.tcl]

namespace eval report {
    variable bench [file dirname [file normalize [info script]]]
    variable top [file dirname $bench]

    variable rivals $study::rivals
    variable reference $study::reference
    variable planned {c2_weak 8 c2_conv 12 c2_sym 12 maj3 14}

    # Columns of each netlist set: every figure, or delay and energy only
    variable sets {
        signoff {c2_weak all c2_conv all c2_sym all maj3 all maj3_conly timing}
        pex {c2_weak all c2_conv all c2_sym all maj3 all}
    }
    variable all_keys {a_rise_ps a_fall_ps b_rise_ps b_fall_ps energy_rise_fJ energy_fall_fJ
        write_ns hold_qcrit_fC charge_error_pct}
    variable timing_keys {a_rise_ps a_fall_ps b_rise_ps b_fall_ps energy_rise_fJ energy_fall_fJ}
    variable delay_keys {a_rise_ps a_fall_ps b_rise_ps b_fall_ps}
    variable arc_names {a_rise_ps {A rise} a_fall_ps {A fall} b_rise_ps {B rise} b_fall_ps {B fall}}

    # Conditions, as the study bench runs them
    variable typical $flow::typical
    variable slow $flow::slow
    variable ss_hot ss_125C_1v60
    variable ss_cold ss_n40C_1v60
    variable write_conditions $flow::write_conditions
    variable study_conditions $flow::signoff_conditions
    variable pex_conditions $flow::liberty_corners
    variable sweep_conditions $flow::sweep_conditions

    # Limits from the plan's Study benches section
    variable hold_limit 2.0
    variable write_limit 5.0
    variable delay_bound 1.0
    variable citation "architecture plan, Study benches"

    variable cross_checks {energy write delay extraction charge}
}


# Read a whole file, or fail with its name
proc report::read_text {path} {
    return [flow::read_file $path]
}

# Show a path from the repository root where it lies inside it
proc report::shown {path} {
    variable top
    set path [file normalize $path]
    if {[string first $top/ $path] == 0} {
        return [string range $path [string length $top/] end]
    }
    return $path
}

# Skip the leading comment lines and read the rest as one dict
proc report::read_dict {path} {
    set lines [split [read_text $path] \n]
    while {[llength $lines] && [regexp {^\s*(#|$)} [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    set body [join $lines \n]
    if {[catch {dict size $body}] || [string trim $body] eq ""} {
        error "$path: the text after the comment line is not a Tcl dict"
    }
    return $body
}

# Check the run keys that every record carries
proc report::check_run {run where} {
    foreach key {command commit dirty} {
        if {![dict exists $run $key]} {
            error "$where: no $key key"
        }
    }
    if {[dict get $run dirty] ni {0 1}} {
        error "$where: dirty is '[dict get $run dirty]', not 0 or 1"
    }
    if {[string trim [dict get $run commit]] eq ""} {
        error "$where: the commit is empty"
    }
}

# Read one figures file and check that it holds every figure the pages use
proc report::read_figures {path set conditions} {
    variable sets
    variable all_keys
    variable timing_keys
    set record [read_dict $path]
    check_run $record $path
    foreach key {set load results} {
        if {![dict exists $record $key]} {
            error "$path: no $key key"
        }
    }
    if {[dict get $record set] ne $set} {
        error "$path: holds the [dict get $record set] set, not $set"
    }
    set load [dict get $record load]
    if {![string is double -strict $load] || $load <= 0} {
        error "$path: load '$load' is not a positive number of farads"
    }
    set results [dict get $record results]
    foreach condition $conditions {
        if {![dict exists $results $condition]} {
            error "$path: no condition $condition"
        }
        foreach {column kind} [dict get $sets $set] {
            if {![dict exists $results $condition $column]} {
                error "$path: no column $column at $condition"
            }
            foreach key [expr {$kind eq "all" ? $all_keys : $timing_keys}] {
                if {![dict exists $results $condition $column $key]} {
                    error "$path: no $key for $column at $condition"
                }
                set value [dict get $results $condition $column $key]
                if {!([string is double -strict $value] || ($key eq "write_ns" && $value eq "never"))} {
                    error "$path: $key for $column at $condition is '$value', not a number"
                }
            }
        }
    }
    dict set record path $path
    return $record
}

# Read the cross-check file: every check with figures, limit, verdict and its run
proc report::read_cross {path} {
    variable cross_checks
    set checks [read_dict $path]
    foreach check $cross_checks {
        if {![dict exists $checks $check]} {
            error "$path: no $check check"
        }
    }
    dict for {check entry} $checks {
        set where "$path: check $check"
        if {[catch {dict size $entry}]} {
            error "$where is not a dict"
        }
        foreach key {figures limit verdict} {
            if {![dict exists $entry $key]} {
                error "$where: no $key key"
            }
        }
        if {[catch {dict size [dict get $entry figures]}] || ![dict size [dict get $entry figures]]} {
            error "$where: figures must be key and value pairs"
        }
        if {[string trim [dict get $entry limit]] eq ""} {
            error "$where: the limit is empty"
        }
        if {[dict get $entry verdict] ni {pass fail}} {
            error "$where: verdict is '[dict get $entry verdict]', not pass or fail"
        }
        check_run $entry $where
    }
    return $checks
}

# Count the device lines that call sky130_fd_pr__ models, and each model
proc report::count_devices {text} {
    set lines {}
    foreach line [split [string map {\r ""} $text] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set count 0
    set models [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^[xm]} [lindex $words 0]]} {
            continue
        }
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                set model $word
            }
        }
        if {[string match sky130_fd_pr__* $model]} {
            incr count
            dict incr models [string range $model 14 end]
        }
    }
    if {$count == 0} {
        error "no device calls a sky130_fd_pr__ model"
    }
    return [dict create count $count models $models]
}

# Slowest delay arc of one column's figures, as {key value}
proc report::slowest {figures} {
    variable delay_keys
    set worst {}
    foreach key $delay_keys {
        set value [dict get $figures $key]
        if {![llength $worst] || $value > [lindex $worst 1]} {
            set worst [list $key $value]
        }
    }
    return $worst
}

# Greater of the two transition energies
proc report::energy {figures} {
    return [expr {max([dict get $figures energy_rise_fJ], [dict get $figures energy_fall_fJ])}]
}

# What one column misses of the hold and write limits; each judged set is a dict of
# label (may be empty), results, hold (conditions) and write (conditions)
proc report::misses {column judged} {
    variable hold_limit
    variable write_limit
    set missed {}
    foreach set $judged {
        set label [expr {[dict get $set label] eq "" ? "" : " ([dict get $set label])"}]
        set results [dict get $set results]
        foreach condition [dict get $set hold] {
            set value [dict get $results $condition $column hold_qcrit_fC]
            if {$value < $hold_limit} {
                lappend missed [format "hold_qcrit_fC %.2f fC at %s%s" $value $condition $label]
            }
        }
        foreach condition [dict get $set write] {
            set value [dict get $results $condition $column write_ns]
            if {$value eq "never"} {
                lappend missed "write_ns never at $condition$label"
            } elseif {$value > $write_limit} {
                lappend missed [format "write_ns %.3f ns at %s%s" $value $condition $label]
            }
        }
    }
    return $missed
}

# Smallest qualifying cell; an area tie goes to the shorter slowest arc at the typical
# corner, then to the lower energy. candidates: column -> sites; typical: column -> figures
proc report::choose_winner {candidates judged typical} {
    set ranked {}
    set missed [dict create]
    set order 0
    dict for {column sites} $candidates {
        set misses [misses $column $judged]
        dict set missed $column $misses
        if {![llength $misses]} {
            set figures [dict get $typical $column]
            lappend ranked [list $column $sites [lindex [slowest $figures] 1] [energy $figures] $order]
        }
        incr order
    }

    # Sort on the last key first; lsort is stable, so earlier keys win
    foreach index {4 3 2 1} {
        set ranked [lsort -real -index $index $ranked]
    }
    set winner [expr {[llength $ranked] ? [lindex $ranked 0 0] : ""}]
    return [dict create winner $winner misses $missed ranked [lmap entry $ranked {lindex $entry 0}]]
}

# Format one figure for a table
proc report::figure {key value} {
    switch -glob -- $key {
        *_ps {return [format %.1f $value]}
        *_fJ {return [format %.2f $value]}
        hold_qcrit_fC {return [format %.2f $value]}
        write_ns {
            if {$value eq "never"} {
                return never
            }
            return [format %.3f $value]
        }
        *_pct {return [format %.3f $value]}
    }
    error "no format for figure $key"
}

# Write a reStructuredText list-table; no cell may be empty
proc report::table {header rows} {
    set width [llength $header]
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        if {[llength $row] != $width} {
            error "table row '$row' has [llength $row] cells, not $width"
        }
        set first 1
        foreach cell $row {
            if {[string trim $cell] eq ""} {
                error "table row '$row' has an empty cell"
            }

            # Keep each cell on one line, and escape a start that would read as a list
            set cell [regsub -all {\s+} [string trim $cell] " "]
            if {[regexp {^([-*+]|[0-9]+[.)]|#\.)( |$)} $cell]} {
                set cell "\\$cell"
            }
            lappend lines "   [expr {$first ? "*" : " "}] - $cell"
            set first 0
        }
    }
    return [join $lines \n]
}

# Section heading
proc report::heading {title {mark -}} {
    return "$title\n[string repeat $mark [string length $title]]"
}

# Break prose into lines of at most 78 characters
proc report::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# Join names as "a, b and c"
proc report::series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Commit of a run, with a note when its tree had changes
proc report::commit_text {run} {
    set text "``[dict get $run commit]``"
    if {[dict get $run dirty]} {
        append text " (the run had uncommitted changes)"
    }
    return $text
}

# Column name as shown in the tables
proc report::label {column} {
    variable rivals
    variable reference
    switch -- $column {
        maj3 {return "``$reference`` fed back (maj3)"}
        maj3_conly {return "``$reference`` fed back, C only (maj3_conly)"}
    }
    return "``[dict get $rivals $column]``"
}

# Comment that heads every page
proc report::generated_header {target} {
    return [join [list \
        ".. This page is generated by ``make $target`` (bench/study_report.tcl) from the" \
        "   study's figures files. Change the generator or the runs, not this page."] \n]
}

# Table and text of each rival's delay against the reference, the stretch rows of signoff
proc report::ratio_text {results columns conditions} {
    variable arc_names
    variable delay_bound
    variable citation
    set rows {}
    set missed {}
    foreach column $columns {
        set row [list [label $column]]
        set places {}
        foreach condition $conditions {
            set reference [dict get $results $condition maj3]
            set figures [dict get $results $condition $column]
            lassign [study::delay_ratio $figures $reference] ratio key
            lappend row [format "%.4f (%s)" $ratio [dict get $arc_names $key]]
            if {$ratio > $delay_bound} {
                lappend places [format "at %s (%s, %.1f ps against %.1f ps)" $condition \
                                    [dict get $arc_names $key] [dict get $figures $key] [dict get $reference $key]]
            }
        }
        if {[llength $places]} {
            lappend missed "[label $column] misses it [join $places { and }]."
        }
        lappend rows $row
    }
    set intro "The table gives the greatest ratio of each cell's delay arc to the same arc of\
        maj3, with that arc. signoff prints it as the stretch row ``CELL_delay_ratio``, at most\
        [format %.1f $delay_bound], which gates nothing ($citation):"
    if {[llength $missed]} {
        set verdict [join $missed " "]
    } else {
        set verdict "Every cell meets it."
    }
    return [list [wrap $intro] "" [table [concat cell $conditions] $rows] "" [wrap $verdict] ""]
}

# Delay table of every column of a set at two conditions
proc report::delay_table {results columns conditions names} {
    variable delay_keys
    variable arc_names
    set header {cell}
    foreach condition $conditions name $names {
        foreach key $delay_keys {
            lappend header "[dict get $arc_names $key] ($name)"
        }
    }
    set rows {}
    foreach column $columns {
        set row [list [label $column]]
        foreach condition $conditions {
            foreach key $delay_keys {
                lappend row [figure $key [dict get $results $condition $column $key]]
            }
        }
        lappend rows $row
    }
    return [table $header $rows]
}

# One figure of several columns across conditions; rows are columns
proc report::figure_table {results columns conditions key} {
    set rows {}
    foreach column $columns {
        set row [list [label $column]]
        foreach condition $conditions {
            lappend row [figure $key [dict get $results $condition $column $key]]
        }
        lappend rows $row
    }
    return [table [concat cell $conditions] $rows]
}

# Round every number in an opaque value to four significant digits
proc report::plain {value} {
    set text ""
    set start 0
    while {[regexp -indices -start $start {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?} $value span]} {
        lassign $span first last
        set token [string range $value $first $last]
        set before [string index $value [expr {$first - 1}]]
        set after [string index $value [expr {$last + 1}]]
        append text [string range $value $start [expr {$first - 1}]]
        if {[regexp {[A-Za-z_]} $before$after]} {
            append text $token
        } else {
            append text [format %.4g $token]
        }
        set start [expr {$last + 1}]
    }
    return "$text[string range $value $start end]"
}

# Key and value pairs as "key = value", or the text itself when it is no such list
proc report::pairs {value} {
    if {[catch {dict keys $value} keys] || ![llength $keys]} {
        return [plain $value]
    }
    foreach key $keys {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $key]} {
            return [plain $value]
        }
    }
    return [join [lmap {key entry} $value {string cat "$key = [plain $entry]"}] {, }]
}

# Percent by which a exceeds b
proc report::percent {a b} {
    return [format %.1f [expr {($a - $b) / $b * 100}]]
}

# The arc with the largest difference, as {arc difference ours theirs}
proc report::largest_difference {arcs ours theirs} {
    set largest {}
    dict for {arc values} $arcs {
        foreach key [list difference_pct ${ours}_ps ${theirs}_ps] {
            if {![dict exists $values $key]} {
                error "cross-check arc $arc has no $key"
            }
        }
        set difference [dict get $values difference_pct]
        if {$largest eq "" || abs($difference) > abs([lindex $largest 1])} {
            set largest [list $arc $difference [dict get $values ${ours}_ps] [dict get $values ${theirs}_ps]]
        }
    }
    if {$largest eq ""} {
        error "cross-check has no arcs"
    }
    return $largest
}

# What one cross-check compared, what it measured and its limit, as text
proc report::cross_summary {check entry} {
    set figures [dict get $entry figures]
    set limit [dict get $entry limit]
    set needed {
        energy {rise_change_fJ hand_fJ fall_change_fJ rise_tolerance_pct fall_limit_fJ}
        write {worst tolerance_pct}
        delay {arcs tolerance_pct edge_swap_pct pin_swap_pct liberty slew_ns}
        extraction {arcs tolerance_pct}
        charge {charge_error_pct}
    }
    if {[dict exists $needed $check]} {
        foreach key [dict get $needed $check] {
            if {![dict exists $figures $key] && ![dict exists $limit $key]} {
                error "cross-check $check has no $key"
            }
        }
    }
    switch -- $check {
        energy {
            lassign [lmap load [dict get $figures loads_F] {format %g [expr {$load * 1e15}]}] light heavy
            lassign [flow::condition $flow::typical] process - vdd
            return [list \
                "rising output's raw energy of bacelle__c2_conv_1 at $light and $heavy fF, $process,\
                 against the hand figure [expr {$heavy - $light}] fF * ($vdd V)^2" \
                [format "rise grows %.2f fJ against the hand figure %.2f fJ; fall changes %.2f fJ" \
                     [dict get $figures rise_change_fJ] [dict get $figures hand_fJ] \
                     [dict get $figures fall_change_fJ]] \
                [format "within %g %%; fall under %.2f fJ" [dict get $limit rise_tolerance_pct] \
                     [dict get $limit fall_limit_fJ]]]
        }
        write {
            set worst [dict get $figures worst]
            set largest 0.0
            dict for {case values} $figures {
                set largest [expr {max($largest, abs([dict get $values difference_pct]))}]
            }
            return [list \
                "write_ns of bacelle__c2_weak_1 at [lindex $flow::write_conditions 0], against\
                 bench/fight.tcl on the same\
                 netlist, four cases" \
                [format "worst %.3f ns against %.3f ns; largest case difference %.4f %%" \
                     [dict get $worst study_ns] [dict get $worst fight_ns] $largest] \
                [format "within %g %%" [dict get $limit tolerance_pct]]]
        }
        delay {
            lassign [largest_difference [dict get $figures arcs] study liberty] arc difference ours theirs
            return [list \
                [format "each delay arc of bacelle__c2_conv_1 at tt against the characteriser's\
                 %s at the study's load and ramp, which is %.3f ns between the Liberty's slew\
                 thresholds" [dict get $figures liberty] [dict get $figures slew_ns]] \
                [format "largest difference %+.2f %% (%s: %.1f ps against %.1f ps)" \
                     $difference $arc $ours $theirs] \
                [format "within %g %%" [dict get $limit tolerance_pct]]]
        }
        extraction {
            lassign [largest_difference [dict get $figures arcs] extracted pex] arc difference ours theirs
            return [list \
                "delays of bacelle__c2_conv_1 at tt, sign-off netlist against Magic's RC netlist" \
                [format "largest difference %+.2f %% (%s: %.1f ps against %.1f ps)" \
                     $difference $arc $ours $theirs] \
                [format "within %g %%" [dict get $limit tolerance_pct]]]
        }
        charge {
            return [list \
                "set charge of every search of bacelle__c2_sym_1 at tt against ngspice's integral\
                 of the source current" \
                [format "largest difference %.3f %%" [dict get $figures charge_error_pct]] \
                [format "at most %g %%" [dict get $limit charge_error_pct]]]
        }
    }
    return [list $check [pairs $figures] [pairs $limit]]
}

# A full input ramp in ns as its 10 to 90 % time
proc report::swing {ramp} {
    return [format %g [expr {0.8 * $ramp}]]
}

# Processes, temperatures and supplies of a list of conditions, in words
proc report::condition_span {conditions} {
    set processes {}
    set temperatures {}
    foreach condition $conditions {
        lassign [flow::condition $condition] process temperature vdd
        if {![dict exists $processes $vdd] || $process ni [dict get $processes $vdd]} {
            dict lappend processes $vdd $process
        }
        if {$temperature ni $temperatures} {
            lappend temperatures $temperature
        }
    }
    set supplies {}
    dict for {vdd names} $processes {
        lappend supplies "[series $names] at $vdd V"
    }
    if {[llength $supplies] > 2} {
        lset supplies end-1 "[lindex $supplies end-1],"
    }
    return "[series $supplies], each at [series [lmap temperature $temperatures {format "%s C" $temperature}]]"
}

# What the delay cross-check can tell, from its own figures
proc report::swap_text {entry} {
    set figures [dict get $entry figures]
    set tolerance [dict get $entry limit tolerance_pct]
    set edge [dict get $figures edge_swap_pct]
    set pin [dict get $figures pin_swap_pct]
    if {$edge > $tolerance} {
        set text "In the Liberty of bacelle__c2_conv_1 an input's rise and fall differ by at least\
            [format %.1f $edge] %, so an edge swapped in the study bench would fail the delay check's\
            [format %g $tolerance] % limit."
    } else {
        set text "In the Liberty of bacelle__c2_conv_1 an input's rise and fall differ by only\
            [format %.1f $edge] %, within the delay check's [format %g $tolerance] % limit, so the\
            check cannot tell an edge swapped in the study bench."
    }
    if {$pin > $tolerance} {
        append text " Its A and B arcs of the same edge differ by up to [format %.1f $pin] %, so\
            a swap of the inputs would fail it too."
    } else {
        append text " Its A and B arcs of the same edge differ by at most [format %.1f $pin] %, so\
            the check cannot tell input A from input B. ``tests/study.test`` covers that with a\
            behavioural cell whose B input is 1 ns slower than A. It checks that the B arcs and\
            only the writes labelled with B last carry that delay, and that a bench with the\
            write labels swapped (``tests/faults/study_writes_swapped.patch``) fails."
    }
    return $text
}

# Least critical charge and slowest write of one column over the judged sets. The first
# write that never lands, in the order judged, is the slowest.
proc report::margins {column judged} {
    set least {}
    set slowest {}
    foreach set $judged {
        set results [dict get $set results]
        foreach condition [dict get $set hold] {
            set value [dict get $results $condition $column hold_qcrit_fC]
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $condition]
            }
        }
        foreach condition [dict get $set write] {
            if {[lindex $slowest 0] eq "never"} {
                break
            }
            set value [dict get $results $condition $column write_ns]
            if {$value eq "never" || $slowest eq "" || $value > [lindex $slowest 0]} {
                set slowest [list $value $condition]
            }
        }
    }
    return [list $least $slowest]
}

# The study page from read inputs
proc report::study_page {inputs} {
    variable rivals
    variable reference
    variable planned
    variable typical
    variable slow
    variable write_conditions
    variable study_conditions
    variable sweep_conditions
    variable pex_conditions
    variable hold_limit
    variable write_limit
    variable citation
    variable cross_checks

    set signoff [dict get $inputs signoff]
    set results [dict get $signoff results]
    set areas [dict get $inputs areas]
    set counts [dict get $inputs counts]
    set load_fF [format %g [expr {[dict get $signoff load] * 1e15}]]
    set rival_columns [dict keys $rivals]
    set cell_columns [concat $rival_columns maj3]

    # Judge the rivals
    set judged [list [dict create label "signoff set" results $results \
                          hold $study_conditions write $write_conditions]]
    set judged_text "hold at [series $study_conditions] and write at [series $write_conditions] in the signoff set"
    if {[dict exists $inputs sweep]} {
        lappend judged [dict create label "sweep" results [dict get $inputs sweep results] \
                            hold $sweep_conditions write $write_conditions]
        append judged_text ", and hold at all fifteen conditions and write at the same four in the sweep"
    }
    set typical_figures [dict create]
    set candidates [dict create]
    foreach column $rival_columns {
        dict set typical_figures $column [dict get $results $typical $column]
        dict set candidates $column [dict get $areas $column sites]
    }
    set choice [choose_winner $candidates $judged $typical_figures]
    set winner [dict get $choice winner]

    set page {}
    lappend page [generated_header study] ""
    lappend page [heading "C2 study" =] ""
    lappend page [wrap "This study asks which two-input Muller C-element is the smallest once\
        it is drawn, LVS-clean and extracted. Three topologies at drive 1 are compared with\
        the kit's ``$reference`` with its output X fed back to input C."] ""

    # State the answer
    set limits "A cell qualifies when hold_qcrit_fC is at least $hold_limit fC at every judged\
        condition and write_ns is at most $write_limit ns at the four sf and fs conditions\
        ($citation). Only the three bacelle cells are candidates, and the kit's cell is shown\
        for comparison. Among the cells that qualify, the one with the fewest sites wins. A tie\
        in area goes to the cell whose slowest delay arc at $typical is shorter, then to the\
        one with the lower energy per transition. The limits were judged on $judged_text."
    set reference_sites [dict get $areas maj3 sites]
    if {$winner ne ""} {
        set cell [dict get $rivals $winner]
        set sites [dict get $areas $winner sites]
        lassign [margins $winner $judged] least slowest
        set answer "The winner is ``$cell`` at $sites sites\
            ([format %.2f [dict get $areas $winner area]] um^2), against $reference_sites sites\
            for ``$reference``. Its least critical charge is [format %.2f [lindex $least 0]] fC\
            (at [lindex $least 1]) and its slowest write [format %.3f [lindex $slowest 0]] ns\
            (at [lindex $slowest 1])."
        set tied {}
        foreach other [dict get $choice ranked] {
            if {$other ne $winner && [dict get $areas $other sites] == $sites} {
                lappend tied ``[dict get $rivals $other]``
            }
        }
        if {[llength $tied]} {
            append answer " It ties in area with [series $tied] and wins on delay or energy at $typical."
        }
    } else {
        set answer "No cell meets both limits, so the study has no winner."
    }
    lappend page [wrap $answer] "" [wrap $limits] ""
    set passed_over {}
    dict for {column missed} [dict get $choice misses] {
        if {[llength $missed]} {
            lappend passed_over [list ``[dict get $rivals $column]`` [join $missed {, }]]
        }
    }
    if {[llength $passed_over]} {
        lappend page [wrap "These cells miss a limit:"] ""
        lappend page [table {cell missed} $passed_over] ""
    }

    # List the cells
    lappend page [heading Cells] ""
    lappend page [wrap "The area is the SIZE of each cell's LEF macro (``lef/CELL.lef``, and the\
        kit's LEF for ``$reference``) in $row::site um sites of a $row::height um row. The\
        transistor count is the number of device lines in the layout's own extraction\
        (``build/lvs/CELL.spice``, and ``build/pex/$reference.spice`` for the kit's cell).\
        The last column names the netlist that every figure of that column comes from."] ""
    set rows {}
    foreach column $cell_columns {
        set cell [expr {$column eq "maj3" ? $reference : [dict get $rivals $column]}]
        set netlist [expr {$column eq "maj3"
                           ? "``build/pex/$reference.spice`` (Magic ``extresist``, RC)"
                           : "``build/extracted/$cell.spice`` (``signoff extract``, RC)"}]
        lappend rows [list [label $column] [dict get $areas $column sites] \
                          [format %.2f [dict get $areas $column area]] \
                          [dict get $counts $column count] [dict get $planned $column] $netlist]
    }
    lappend rows [list [label maj3_conly] [dict get $areas maj3 sites] \
                      [format %.2f [dict get $areas maj3 area]] [dict get $counts maj3 count] \
                      [dict get $planned maj3] \
                      "``build/extracted/$reference.spice`` (``signoff extract``, C only)"]
    lappend page [table {cell sites {area (um^2)} transistors {planned transistors} netlist} $rows] ""

    # Tabulate the figures
    lappend page [heading Figures] ""
    lappend page [wrap "Every figure comes from one ngspice session per condition that runs all\
        columns, on the netlists named above, with $load_fF fF on Q."] ""
    lappend page [wrap "Delay is taken from 50 % of the input to 50 % of Q with a\
        [swing $study::fast_ramp] ns input ramp (10 to 90 %), while the other input already\
        sits at the new value."]
    lappend page [wrap "Energy is the supply energy of one output transition less leakage,\
        the greater of the A and B arcs, with the load's C V^2 taken off the rising output\
        only, because the supply does not charge the load on a fall."]
    lappend page [wrap "The critical charge (hold_qcrit_fC) is the least charge, as a\
        double-exponential current ([format %g [expr {$study::rise_tau * 1e12}]] ps rise,\
        [format %g [expr {$study::fall_tau * 1e12}]] ps fall) into QN (``a_27_47`` in the kit's\
        cell) while the inputs disagree, that flips Q for\
        [format %g [expr {$study::hold_to - $study::hold_from}]] ns, over both held states and\
        both disagreeing input pairs, with Q unloaded during the search, its worst case."]
    lappend page [wrap "The write time (write_ns) runs from 50 % of the last input to Q within\
        10 % of its new rail, with a [swing $study::slow_ramp] ns input ramp, and is the slowest\
        of both output edges\
        and both input orders. A write given as never did not reach the rail."] ""

    set signoff_columns [concat $cell_columns maj3_conly]
    lappend page [wrap "Delay per arc in ps at $typical (tt) and $slow (ss):"] ""
    lappend page [delay_table $results $signoff_columns [list $typical $slow] {tt ss}] ""
    lappend page {*}[ratio_text $results $rival_columns [list $typical $slow]]
    lappend page [wrap "Energy per output transition in fJ:"] ""
    set rows {}
    foreach column $signoff_columns {
        set row [list [label $column]]
        foreach condition [list $typical $slow] {
            foreach key {energy_rise_fJ energy_fall_fJ} {
                lappend row [figure $key [dict get $results $condition $column $key]]
            }
        }
        lappend rows $row
    }
    lappend page [table [list cell "rise ($typical)" "fall ($typical)" "rise ($slow)" "fall ($slow)"] $rows] ""
    lappend page [wrap "Critical charge in fC at every condition of the signoff set (the limit\
        is at least $hold_limit fC):"] ""
    lappend page [figure_table $results $cell_columns $study_conditions hold_qcrit_fC] ""
    lappend page [wrap "Write time in ns at the weakest-driver conditions (the limit is at most\
        $write_limit ns):"] ""
    lappend page [figure_table $results $cell_columns $write_conditions write_ns] ""
    set errors {}
    foreach condition $study_conditions {
        foreach column $cell_columns {
            lappend errors [dict get $results $condition $column charge_error_pct]
        }
    }
    lappend page [wrap "The charge that each source delivered matches the charge it was set to\
        within [figure charge_error_pct [tcl::mathfunc::max {*}$errors]] % in every case\
        of the signoff set."] ""

    # Repeat the delays on one extraction
    set pex [dict get $inputs pex]
    lappend page [heading "Like-for-like delays"] ""
    lappend page [wrap "The table below repeats the delays in ps at $typical (tt) and $slow\
        (ss) with all four cells taken from the same step, Magic's own RC extraction\
        (``extresist``, then ``ext2spice extresist on``, in ``build/pex``)."] ""
    lappend page [delay_table [dict get $pex results] $cell_columns $pex_conditions {tt ss}] ""

    # Name what differs
    lappend page [heading "Where the comparison is not like for like"] ""
    set our_pfets {}
    foreach column $rival_columns {
        dict for {model number} [dict get $counts $column models] {
            if {[string match pfet* $model] && $model ni $our_pfets} {
                lappend our_pfets $model
            }
        }
    }
    set kit_pfets {}
    dict for {model number} [dict get $counts maj3 models] {
        if {[string match pfet* $model]} {
            lappend kit_pfets $model
        }
    }
    set kit_text [series [lmap model $kit_pfets {string cat ``$model``}]]
    set our_text [series [lmap model $our_pfets {string cat ``$model``}]]
    if {[lsort -unique $kit_pfets] eq "pfet_01v8_hvt" && [lsort -unique $our_pfets] eq "pfet_01v8"} {
        lappend page [wrap "The kit's ``$reference`` is drawn with high-threshold\
            $kit_text devices, and our cells use standard-threshold $our_text. This favours\
            our delays and costs leakage, which the study does not measure."] ""
    } else {
        lappend page [wrap "The layouts' own extractions give $kit_text pfets for\
            ``$reference`` and $our_text for our cells."] ""
    }
    set rc [lindex [slowest [dict get $results $typical maj3]] 1]
    set conly [lindex [slowest [dict get $results $typical maj3_conly]] 1]
    lappend page [wrap "The reference column comes from a different extraction step than the\
        rivals, because ``signoff extract`` writes resistance only for listed cells and the\
        kit's cell cannot be listed. The maj3 column uses Magic's RC extraction of the kit's\
        layout, and maj3_conly shows the same cell as ``signoff extract`` writes it, with\
        capacitance only. At $typical the slowest arc of maj3 is [percent $rc $conly] % slower\
        with wire resistance ([format %.1f $rc] ps) than without ([format %.1f $conly] ps). The\
        like-for-like table above takes all four cells from Magic's extraction instead."] ""
    lappend page [wrap "The keeper of ``[dict get $rivals c2_weak]`` fights its stacks on every\
        write, so its write time and energy include that contention. The feedback of the\
        other two cells is switched off by the inputs that write them."] ""

    # Tabulate the cross-checks
    if {[dict exists $inputs cross]} {
        set cross [dict get $inputs cross]
        lappend page [heading Cross-checks] ""
        lappend page [wrap "Each figure that signoff does not re-simulate is compared once with a\
            hand calculation or a second simulation:"] ""
        set rows {}
        set failed {}
        set names $cross_checks
        foreach name [dict keys $cross] {
            if {$name ni $names} {
                lappend names $name
            }
        }
        foreach check $names {
            set entry [dict get $cross $check]
            lappend rows [list $check {*}[cross_summary $check $entry] [dict get $entry verdict]]
            if {[dict get $entry verdict] eq "fail"} {
                lappend failed $check
            }
        }
        lappend page [table {check compared measured limit verdict} $rows] ""
        if {[dict exists $cross delay]} {
            lappend page [wrap [swap_text [dict get $cross delay]]] ""
        }
        if {[llength $failed]} {
            lappend page [wrap "Not every check passes, so the figures that a failed check covers\
                must not be relied on."] ""
        } else {
            lappend page [wrap "Every check passes."] ""
        }
    }

    # Name the runs
    lappend page [heading Runs] ""
    lappend page [wrap "Each table comes from the run below. ``make study`` runs both netlist sets\
        and writes this page with ``tclsh bench/study_report.tcl study``. This copy was written by\
        ``[dict get $inputs command]``."] ""
    set rows {}
    lappend rows [list "answer, cells and figures ([shown [dict get $signoff path]])" \
                      "``[dict get $signoff command]``" [commit_text $signoff]]
    lappend rows [list "like-for-like delays ([shown [dict get $pex path]])" \
                      "``[dict get $pex command]``" [commit_text $pex]]
    if {[dict exists $inputs sweep]} {
        set sweep [dict get $inputs sweep]
        lappend rows [list "answer, sweep conditions ([shown [dict get $sweep path]])" \
                          "``[dict get $sweep command]``" [commit_text $sweep]]
    }
    if {[dict exists $inputs cross]} {
        foreach check $names {
            set entry [dict get $inputs cross $check]
            lappend rows [list "cross-check $check" "``[dict get $entry command]``" [commit_text $entry]]
        }
    }
    lappend page [table {table command commit} $rows]
    return "[join $page \n]\n"
}

# The sweep page from its read figures
proc report::sweep_page {inputs} {
    variable rivals
    variable reference
    variable sweep_conditions
    variable write_conditions
    variable ss_hot
    variable ss_cold
    variable hold_limit
    variable write_limit
    variable citation
    variable arc_names

    set sweep [dict get $inputs sweep]
    set results [dict get $sweep results]
    set cell_columns [concat [dict keys $rivals] maj3]
    set load_fF [format %g [expr {[dict get $sweep load] * 1e15}]]

    set page {}
    lappend page [generated_header sweep] ""
    lappend page [heading "C2 corner sweep" =] ""
    lappend page [wrap "The sweep runs the study bench on the sign-off netlists at\
        [llength $sweep_conditions] conditions ([condition_span $sweep_conditions]), and\
        $load_fF fF on Q. The figures are defined as in the study page\
        (``doc/study.rst``). Each column is one cell, and maj3 is the kit's ``$reference``\
        with X fed back to C, from Magic's RC extraction of the kit's layout."] ""

    # Judge hold and write
    lappend page [heading "Hold and write"] ""
    set missed {}
    foreach column $cell_columns {
        set misses [misses $column [list [dict create label "" results $results \
                                              hold $sweep_conditions write $write_conditions]]]
        if {[llength $misses]} {
            lappend missed [list [label $column] [join $misses {, }]]
        }
    }
    set limits "The limits are at least $hold_limit fC of critical charge at every condition and\
        at most $write_limit ns of write time at [series $write_conditions] ($citation)."
    if {[llength $missed]} {
        lappend page [wrap "$limits These cells miss them:"] "" [table {cell missed} $missed] ""
    } else {
        lappend page [wrap "$limits Every cell meets both."] ""
    }
    foreach {key title} {hold_qcrit_fC "Critical charge in fC:" write_ns "Write time in ns:"} {
        lappend page [wrap $title] ""
        set rows {}
        foreach condition $sweep_conditions {
            set row [list $condition]
            foreach column $cell_columns {
                lappend row [figure $key [dict get $results $condition $column $key]]
            }
            lappend rows $row
        }
        lappend page [table [concat condition [lmap column $cell_columns {label $column}]] $rows] ""
    }

    # Find the slowest arcs
    lappend page [heading "Slowest delay"] ""
    lappend page [wrap "The slowest of the four delay arcs in ps, with the arc:"] ""
    set delay_columns [concat $cell_columns maj3_conly]
    set rows {}
    foreach condition $sweep_conditions {
        set row [list $condition]
        foreach column $delay_columns {
            lassign [slowest [dict get $results $condition $column]] key value
            lappend row "[figure $key $value] ([dict get $arc_names $key])"
        }
        lappend rows $row
    }
    lappend page [table [concat condition [lmap column $delay_columns {label $column}]] $rows] ""
    set colder {}
    foreach column $cell_columns {
        set cold [lindex [slowest [dict get $results $ss_cold $column]] 1]
        set hot [lindex [slowest [dict get $results $ss_hot $column]] 1]
        if {$cold > $hot} {
            lappend colder [format "%s (%.1f ps against %.1f ps)" [label $column] $cold $hot]
        }
    }
    if {[llength $colder]} {
        lappend page [wrap "At ss, -40 C is slower than 125 C for [series $colder], so the slow\
            corner is $ss_cold (architecture plan, Corners)."] ""
    } else {
        lappend page [wrap "At ss, no cell is slower at -40 C than at 125 C, so the slow corner\
            would stay at $ss_hot (architecture plan, Corners)."] ""
    }

    # Name the run
    lappend page [heading Runs] ""
    lappend page [wrap "``make sweep`` runs the sweep and writes this page with ``tclsh\
        bench/study_report.tcl sweep``. This copy was written by ``[dict get $inputs command]``\
        from [shown [dict get $sweep path]]."] ""
    lappend page [table {table command commit} [list [list "every table" \
        "``[dict get $sweep command]``" [commit_text $sweep]]]]
    return "[join $page \n]\n"
}

proc report::usage {{status 1}} {
    puts stderr "usage: tclsh bench/study_report.tcl study \[--signoff FILE\] \[--pex FILE\] \[--sweep FILE\]
                                    \[--cross FILE\] \[--out FILE\] \[--lef DIR\] \[--lvs DIR\]
                                    \[--reference NETLIST\] \[--kit-lef FILE\]
       tclsh bench/study_report.tcl sweep \[--sweep FILE\] \[--out FILE\]
Relative paths are taken from the repository root."
    exit $status
}

# Read options into a dict, each with a default
proc report::options {arguments defaults} {
    if {[catch {flow::options $arguments $defaults} option]} {
        if {$option eq "help"} {
            usage 0
        }
        puts stderr "study_report: $option"
        usage
    }
    return $option
}

# Write a page whole, through a temporary file beside it
proc report::write_page {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.new $path
}

proc report::main {arguments} {
    variable top
    variable rivals
    variable reference
    variable study_conditions
    variable pex_conditions
    variable sweep_conditions

    set command [concat tclsh bench/study_report.tcl $arguments]
    set arguments [lassign $arguments mode]
    switch -- $mode {
        study {
            set option [options $arguments [list \
                signoff build/study/signoff/figures.tcl pex build/study/pex/figures.tcl \
                sweep "" cross "" out doc/study.rst lef lef lvs build/lvs \
                reference build/pex/$reference.spice kit-lef ""]]
            if {[dict get $option kit-lef] eq ""} {
                dict set option kit-lef [file join [flow::pdk_root] sky130A libs.ref sky130_fd_sc_hd lef \
                                             sky130_fd_sc_hd.lef]
            }
            set path [dict map {key value} $option {
                expr {$value eq "" ? "" : [file join $top $value]}
            }]
            set inputs [dict create command $command]

            # Read the figures files
            foreach {key set conditions} [list signoff signoff $study_conditions pex pex $pex_conditions \
                                              sweep signoff $sweep_conditions] {
                if {[dict get $path $key] ne ""} {
                    puts "study_report: reading [dict get $path $key]"
                    dict set inputs $key [read_figures [dict get $path $key] $set $conditions]
                }
            }
            set loads {}
            foreach key {signoff pex sweep} {
                if {[dict exists $inputs $key]} {
                    lappend loads [dict get $inputs $key load]
                }
            }
            set loads [lsort -unique -real $loads]
            if {[llength $loads] > 1} {
                error "the figures files were run at different loads ([join $loads {, }] F)"
            }
            if {[dict get $path cross] ne ""} {
                puts "study_report: reading [dict get $path cross]"
                dict set inputs cross [read_cross [dict get $path cross]]
            }

            # Areas and device counts of every cell
            set sources {}
            dict for {column cell} $rivals {
                dict set sources $column [list $cell [file join [dict get $path lef] $cell.lef] \
                                              [file join [dict get $path lvs] $cell.spice]]
            }
            dict set sources maj3 [list $reference [dict get $path kit-lef] [dict get $path reference]]
            dict for {column source} $sources {
                lassign $source cell lef netlist
                set text [read_text $lef]
                if {[catch {flow::cell_area {*}[flow::lef_size $text $cell]} area]} {
                    error "$lef: $area"
                }
                set text [read_text $netlist]
                if {[catch {count_devices $text} count]} {
                    error "$netlist: $count"
                }
                dict set inputs areas $column $area
                dict set inputs counts $column $count
            }

            set text [study_page $inputs]
        }
        sweep {
            set option [options $arguments {sweep build/sweep/signoff/figures.tcl out doc/sweep.rst}]
            set path [dict map {key value} $option {file join $top $value}]
            puts "study_report: reading [dict get $path sweep]"
            set inputs [dict create command $command \
                            sweep [read_figures [dict get $path sweep] signoff $sweep_conditions]]
            set text [sweep_page $inputs]
        }
        default {
            usage
        }
    }
    write_page [dict get $path out] $text
    puts "study_report: wrote [shown [dict get $path out]]"
}

# Run only when called as a program, so that tests can source the procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {report::main $::argv} message]} {
        puts stderr "study_report: $message"
        exit 1
    }
}
