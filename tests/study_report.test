# Study report: winner, readers, tables and pages

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root bench study_report.tcl]

set ::script [file join $::project_root bench study_report.tcl]
set ::work [makeDirectory study_report]

# Prose with every run of white space made one space
proc flat {text} {
    return [regsub -all {\s+} $text " "]
}

# One column's figures; the four arcs sit at and below the given delay
proc figures {{qcrit 5.0} {write 1.0} {delay 200.0} {energy 10.0}} {
    return [dict create a_rise_ps $delay a_fall_ps [expr {$delay - 10}] b_rise_ps [expr {$delay - 20}] \
                b_fall_ps [expr {$delay - 30}] energy_rise_fJ $energy energy_fall_fJ [expr {$energy / 2.0}] \
                write_ns $write hold_qcrit_fC $qcrit charge_error_pct 0.05]
}

# Judge cells given as name, sites and figures, the same figures at both conditions;
# sweep holds name and figures that replace a cell's in a second judged set
proc choose {cells {sweep {}}} {
    set candidates [dict create]
    set results [dict create]
    set typical [dict create]
    foreach {name sites values} $cells {
        dict set candidates $name $sites
        dict set typical $name $values
        foreach condition {tt_027C_1v80 sf_n40C_1v60} {
            dict set results $condition $name $values
        }
    }
    set judged [list [dict create label signoff results $results \
                          hold {tt_027C_1v80 sf_n40C_1v60} write sf_n40C_1v60]]
    if {[llength $sweep]} {
        dict for {name values} $sweep {
            dict set results ff_125C_1v95 $name $values
        }
        dict for {name values} $typical {
            if {![dict exists $results ff_125C_1v95 $name]} {
                dict set results ff_125C_1v95 $name $values
            }
        }
        lappend judged [dict create label sweep results $results hold ff_125C_1v95 write {}]
    }
    return [report::choose_winner $candidates $judged $typical]
}

proc winner {cells {sweep {}}} {
    return [dict get [choose $cells $sweep] winner]
}

# Write a changed copy of a fixture into the scratch folder
proc changed_copy {name from to} {
    set text [read_text [case_path study_report $name]]
    if {[string first $from $text] < 0} {
        error "$name holds no '$from'"
    }
    set text [string map [list $from $to] $text]
    set path [file join $::work changed_$name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Run the program; the status is 0 on success
proc run_report {args} {
    puts "running bench/study_report.tcl [lindex $args 0]"
    set status [catch {exec [info nameofexecutable] $::script {*}$args < /dev/null 2>@1} output]
    return [list $status $output]
}

proc fixture_options {} {
    set options {}
    foreach {option name} {--signoff signoff.tcl --pex pex.tcl --lef lef --lvs lvs
                           --reference maj3_pex.spice --kit-lef kit.lef} {
        lappend options $option [case_path study_report $name]
    }
    return $options
}

# Winner rule

test winner-smaller-first {the smaller cell wins when it comes first} {
    winner [list small 7 [figures] large 8 [figures]]
} small

test winner-smaller-second {the smaller cell wins when it comes second} {
    winner [list large 8 [figures] small 7 [figures]]
} small

test winner-hold-fails {a smaller cell below the hold limit is passed over} {
    set choice [choose [list small 7 [figures 1.99] large 8 [figures]]]
    list [dict get $choice winner] [dict get $choice misses small]
} {large {{hold_qcrit_fC 1.99 fC at tt_027C_1v80 (signoff)} {hold_qcrit_fC 1.99 fC at sf_n40C_1v60 (signoff)}}}

test winner-hold-at-limit {a critical charge of exactly 2.0 fC qualifies} {
    winner [list small 7 [figures 2.0] large 8 [figures]]
} small

test winner-write-fails {a smaller cell above the write limit is passed over} {
    set choice [choose [list small 7 [figures 5.0 5.01] large 8 [figures]]]
    list [dict get $choice winner] [dict get $choice misses small]
} {large {{write_ns 5.010 ns at sf_n40C_1v60 (signoff)}}}

test winner-write-at-limit {a write of exactly 5.0 ns qualifies} {
    winner [list small 7 [figures 5.0 5.0] large 8 [figures]]
} small

test winner-write-never {a write that never lands fails the cell} {
    set choice [choose [list small 7 [figures 5.0 never] large 8 [figures]]]
    list [dict get $choice winner] [dict get $choice misses small]
} {large {{write_ns never at sf_n40C_1v60 (signoff)}}}

test winner-sweep-hold {a cell that fails hold only in the sweep is passed over} {
    set choice [choose [list small 7 [figures] large 8 [figures]] [dict create small [figures 1.9]]]
    list [dict get $choice winner] [dict get $choice misses small]
} {large {{hold_qcrit_fC 1.90 fC at ff_125C_1v95 (sweep)}}}

test winner-tie-delay-first {an area tie goes to the faster slowest arc, faster first} {
    winner [list fast 8 [figures 5.0 1.0 200.0] slow 8 [figures 5.0 1.0 250.0]]
} fast

test winner-tie-delay-second {an area tie goes to the faster slowest arc, faster second} {
    winner [list slow 8 [figures 5.0 1.0 250.0] fast 8 [figures 5.0 1.0 200.0]]
} fast

test winner-tie-slowest-arc {the tie is judged on the slowest arc, not the first} {
    set early [figures 5.0 1.0 200.0]
    dict set early b_fall_ps 260.0
    winner [list early 8 $early late 8 [figures 5.0 1.0 250.0]]
} late

test winner-tie-energy {a tie in area and delay goes to the lower energy, in both orders} {
    list [winner [list hungry 8 [figures 5.0 1.0 200.0 12.0] frugal 8 [figures 5.0 1.0 200.0 9.0]]] \
        [winner [list frugal 8 [figures 5.0 1.0 200.0 9.0] hungry 8 [figures 5.0 1.0 200.0 12.0]]]
} {frugal frugal}

test winner-tie-not-before-area {delay breaks a tie only, never beats a smaller area} {
    winner [list slow 7 [figures 5.0 1.0 400.0] fast 8 [figures 5.0 1.0 100.0]]
} slow

test winner-nobody {no winner when every cell misses a limit, and each names its miss} {
    set choice [choose [list first 7 [figures 1.0] second 8 [figures 5.0 never]]]
    list [dict get $choice winner] [dict get $choice misses first] [dict get $choice misses second]
} {{} {{hold_qcrit_fC 1.00 fC at tt_027C_1v80 (signoff)} {hold_qcrit_fC 1.00 fC at sf_n40C_1v60 (signoff)}} {{write_ns never at sf_n40C_1v60 (signoff)}}}

# Headline margins

# Find the margins of one column over judged sets, each given as its hold figures and
# its write figures by condition
proc margins {args} {
    set judged {}
    foreach {hold write} $args {
        set results [dict create]
        dict for {condition value} $hold {
            dict set results $condition cell hold_qcrit_fC $value
        }
        dict for {condition value} $write {
            dict set results $condition cell write_ns $value
        }
        lappend judged [dict create label "" results $results hold [dict keys $hold] write [dict keys $write]]
    }
    return [report::margins cell $judged]
}

test margins-least-conditions {the least charge and its condition are found in both orders} {
    list [lindex [margins {tt_027C_1v80 3.1 ss_n40C_1v60 4.2} {sf_n40C_1v60 1.0}] 0] \
        [lindex [margins {tt_027C_1v80 4.2 ss_n40C_1v60 3.1} {sf_n40C_1v60 1.0}] 0]
} {{3.1 tt_027C_1v80} {3.1 ss_n40C_1v60}}

test margins-least-sets {the least charge is found in either judged set, in both orders} {
    list [lindex [margins {tt_027C_1v80 3.1} {sf_n40C_1v60 1.0} {ff_125C_1v95 4.2} {}] 0] \
        [lindex [margins {tt_027C_1v80 4.2} {sf_n40C_1v60 1.0} {ff_125C_1v95 3.1} {}] 0]
} {{3.1 tt_027C_1v80} {3.1 ff_125C_1v95}}

test margins-slowest-conditions {the slowest write and its condition are found in both orders} {
    list [lindex [margins {tt_027C_1v80 5.0} {sf_n40C_1v60 2.5 fs_n40C_1v60 3.75}] 1] \
        [lindex [margins {tt_027C_1v80 5.0} {sf_n40C_1v60 3.75 fs_n40C_1v60 2.5}] 1]
} {{3.75 fs_n40C_1v60} {3.75 sf_n40C_1v60}}

test margins-slowest-sets {the slowest write is found in either judged set, in both orders} {
    list [lindex [margins {tt_027C_1v80 5.0} {sf_n40C_1v60 3.75} {ff_125C_1v95 5.0} {fs_125C_1v60 2.5}] 1] \
        [lindex [margins {tt_027C_1v80 5.0} {sf_n40C_1v60 2.5} {ff_125C_1v95 5.0} {fs_125C_1v60 3.75}] 1]
} {{3.75 sf_n40C_1v60} {3.75 fs_125C_1v60}}

test margins-never-conditions {a never write outranks a number before or after it} {
    list [lindex [margins {tt_027C_1v80 5.0} {sf_n40C_1v60 3.75 fs_n40C_1v60 never}] 1] \
        [lindex [margins {tt_027C_1v80 5.0} {sf_n40C_1v60 never fs_n40C_1v60 3.75}] 1]
} {{never fs_n40C_1v60} {never sf_n40C_1v60}}

test margins-never-sets {a never write outranks a number in the other judged set, in both orders} {
    list [lindex [margins {tt_027C_1v80 5.0} {sf_n40C_1v60 never} {ff_125C_1v95 5.0} {fs_125C_1v60 3.75}] 1] \
        [lindex [margins {tt_027C_1v80 5.0} {sf_n40C_1v60 3.75} {ff_125C_1v95 5.0} {fs_125C_1v60 never}] 1]
} {{never sf_n40C_1v60} {never fs_125C_1v60}}

test margins-never-first {of two never writes in one set, the first is named} {
    lindex [margins {tt_027C_1v80 5.0} {sf_n40C_1v60 never fs_n40C_1v60 never sf_125C_1v60 3.75}] 1
} {never sf_n40C_1v60}

test margins-never-first-set {of never writes in two judged sets, the first set's is named} {
    lindex [margins {tt_027C_1v80 5.0} {sf_n40C_1v60 3.75 fs_n40C_1v60 never} {ff_125C_1v95 5.0} {sf_125C_1v60 never}] 1
} {never fs_n40C_1v60}

# Bench settings in the prose

test swing-fast {a full ramp of 0.125 ns is 0.1 ns from 10 to 90 %} {
    report::swing 0.125
} 0.1

test swing-slow {a full ramp of 1.875 ns is 1.5 ns from 10 to 90 %} {
    report::swing 1.875
} 1.5

test span-sweep {the sweep's conditions in words} {
    report::condition_span $flow::sweep_conditions
} {tt at 1.80 V, ss, sf and fs at 1.60 V, and ff at 1.95 V, each at -40 C, 27 C and 125 C}

test span-two {two conditions in either order} {
    list [report::condition_span {tt_027C_1v80 ss_n40C_1v60}] [report::condition_span {ss_n40C_1v60 tt_027C_1v80}]
} {{tt at 1.80 V and ss at 1.60 V, each at 27 C and -40 C} {ss at 1.60 V and tt at 1.80 V, each at -40 C and 27 C}}

test span-unknown {an unknown condition fails} -body {
    report::condition_span {tt_027C_1v80 tt_999C_1v80}
} -returnCodes error -result {unknown condition 'tt_999C_1v80'}

# LEF and device counts

test lef-size {the SIZE of the named macro, between two others} {
    flow::lef_size [read_text [case_path study_report kit.lef]] sky130_fd_sc_hd__maj3_1
} {3.680 2.720}

test lef-no-size {a macro without a SIZE line fails, and the next macro's SIZE is not taken} -body {
    flow::lef_size [read_text [case_path study_report no_size.lef]] bacelle__c2_weak_1
} -returnCodes error -result {MACRO bacelle__c2_weak_1 has no SIZE line}

test lef-no-macro {a LEF without the macro fails} -body {
    flow::lef_size [read_text [case_path study_report kit.lef]] bacelle__c2_weak_1
} -returnCodes error -result {no MACRO bacelle__c2_weak_1}

test area-sites {a cell's area in sites and um^2} {
    set area [flow::cell_area 4.600 2.720]
    list [dict get $area sites] [format %.3f [dict get $area area]]
} {10 12.512}

test area-half-site {a width that is not a whole number of sites fails} -body {
    flow::cell_area {*}[flow::lef_size [read_text [case_path study_report half_site.lef]] bacelle__c2_weak_1]
} -returnCodes error -match glob -result {width 4.500 um is not a whole number of 0.46 um sites}

test area-height {a cell of another height fails} -body {
    flow::cell_area 4.600 5.440
} -returnCodes error -match glob -result {height 5.440 um is not the row's 2.72 um}

test count-devices {device lines are counted by model, comments and kit cells aside} {
    set count [report::count_devices [read_text [case_path study_report devices.spice]]]
    list [dict get $count count] [lsort -stride 2 [dict get $count models]]
} {3 {nfet_01v8 1 pfet_01v8 1 pfet_01v8_hvt 1}}

test count-lvs {the weak cell's extraction holds ten devices} {
    dict get [report::count_devices [read_text [case_path study_report lvs bacelle__c2_weak_1.spice]]] count
} 10

test count-none {a netlist with no device fails} -body {
    report::count_devices [read_text [case_path study_report no_devices.spice]]
} -returnCodes error -result {no device calls a sky130_fd_pr__ model}

# Figures files

test figures-read {the signoff fixture reads whole} {
    set record [report::read_figures [case_path study_report signoff.tcl] signoff $report::study_conditions]
    list [dict get $record dirty] [dict get $record results ss_n40C_1v60 c2_conv hold_qcrit_fC]
} {0 1.50}

test figures-missing-figure {a figures file missing a figure fails} -body {
    report::read_figures [changed_copy signoff.tcl "write_ns 1.263 hold_qcrit_fC 5.27" "write_ns 1.263"] \
        signoff $report::study_conditions
} -returnCodes error -match glob -result {*: no hold_qcrit_fC for c2_weak at ss_n40C_1v60}

test figures-missing-column {a figures file missing a column fails} -body {
    report::read_figures [changed_copy signoff.tcl "        maj3_conly " "        maj3_other "] \
        signoff $report::study_conditions
} -returnCodes error -match glob -result {*: no column maj3_conly at tt_027C_1v80}

test figures-missing-condition {the study fixture lacks the sweep's conditions} -body {
    report::read_figures [case_path study_report signoff.tcl] signoff $report::sweep_conditions
} -returnCodes error -match glob -result {*: no condition tt_n40C_1v80}

test figures-garbled {a figure that is not a number fails} -body {
    report::read_figures [changed_copy signoff.tcl "hold_qcrit_fC 7.68" "hold_qcrit_fC 7.68fC"] \
        signoff $report::study_conditions
} -returnCodes error -match glob -result {*: hold_qcrit_fC for c2_conv at tt_027C_1v80 is '7.68fC', not a number}

test figures-never {a write of never is read} {
    set path [changed_copy signoff.tcl "write_ns 0.476" "write_ns never"]
    dict get [report::read_figures $path signoff $report::study_conditions] results tt_027C_1v80 c2_sym write_ns
} never

test figures-dirty {a dirty key other than 0 or 1 fails} -body {
    report::read_figures [changed_copy signoff.tcl "dirty 0" "dirty yes"] signoff $report::study_conditions
} -returnCodes error -match glob -result {*: dirty is 'yes', not 0 or 1}

test figures-set {a pex file given as the signoff set fails} -body {
    report::read_figures [case_path study_report pex.tcl] signoff $report::pex_conditions
} -returnCodes error -match glob -result {*: holds the pex set, not signoff}

test figures-missing-file {a missing file fails} -body {
    report::read_figures [case_path study_report nothing.tcl] signoff $report::study_conditions
} -returnCodes error -match glob -result {cannot read *nothing.tcl}

test cross-missing-check {a cross-check file without one of the five checks fails} -body {
    report::read_cross [changed_copy cross.tcl "\ncharge " "\nother "]
} -returnCodes error -match glob -result {*: no charge check}

test cross-verdict {a verdict other than pass or fail fails} -body {
    report::read_cross [changed_copy cross.tcl "limit {tolerance_pct 25.0} verdict pass" \
                            "limit {tolerance_pct 25.0} verdict maybe"]
} -returnCodes error -match glob -result {*: check extraction: verdict is 'maybe', not pass or fail}

# Tables

test table-text {a list-table with a header row} {
    report::table {cell sites} {{c2 7}}
} ".. list-table::\n   :header-rows: 1\n\n   * - cell\n     - sites\n   * - c2\n     - 7"

test table-gap {an empty cell fails} -body {
    report::table {cell sites} {{c2 {}}}
} -returnCodes error -match glob -result {*has an empty cell}

test table-width {a short row fails} -body {
    report::table {cell sites} {{c2}}
} -returnCodes error -match glob -result {*has 1 cells, not 2}

test table-list-start {a cell that would start a list is escaped, and a line break is flattened} {
    lrange [split [report::table {check limit} [list [list "write\nagain" "- 5 %"]]] \n] end-1 end
} {{   * - write again} {     - \- 5 %}}

test pairs-nested {cross-check figures print as pairs, with numbers rounded and names kept} {
    report::pairs {a_rise {extracted_ps 201.665 pex_ps 211.80000000000001} q1_a0b1 2.5e-15}
} {a_rise = extracted_ps 201.7 pex_ps 211.8, q1_a0b1 = 2.5e-15}

test pairs-text {a limit that is not key and value pairs prints as it stands} {
    list [report::pairs {within 10 %}] [report::pairs {at most 1 %}]
} {{within 10 %} {at most 1 %}}

test figure-format {figures keep their places, and never stays a word} {
    list [report::figure write_ns 1.04] [report::figure write_ns never] [report::figure a_rise_ps 201.66] \
        [report::figure hold_qcrit_fC 1.5]
} {1.040 never 201.7 1.50}

test cross-summary-missing {a write cross-check without its worst case fails} -body {
    report::cross_summary write [dict create figures {rise_a {study_ns 1 fight_ns 1 difference_pct 0}} \
                                     limit {tolerance_pct 5.0}]
} -returnCodes error -result {cross-check write has no worst}

test cross-summary-delay {the delay cross-check names its Liberty and its largest difference} {
    set entry [dict get [report::read_cross [case_path study_report cross.tcl]] delay]
    lrange [report::cross_summary delay $entry] 1 2
} {{largest difference +0.32 % (a_fall: 310.1 ps against 309.1 ps)} {within 5 %}}

test cross-summary-delay-slew {the delay cross-check names the Liberty slew that it compared at} {
    set entry [dict get [report::read_cross [case_path study_report cross.tcl]] delay]
    string match "*lib/bacelle__tt_027C_1v80.lib at the study's load and ramp, which is 0.075 ns between*" \
        [flat [lindex [report::cross_summary delay $entry] 0]]
} 1

test cross-summary-delay-no-slew {a delay cross-check without its slew fails} -body {
    set entry [dict get [report::read_cross [case_path study_report cross.tcl]] delay]
    dict unset entry figures slew_ns
    report::cross_summary delay $entry
} -returnCodes error -result {cross-check delay has no slew_ns}

test cross-summary-delay-missing {a delay cross-check without its swap margins fails} -body {
    set entry [dict get [report::read_cross [case_path study_report cross.tcl]] delay]
    dict unset entry figures pin_swap_pct
    report::cross_summary delay $entry
} -returnCodes error -result {cross-check delay has no pin_swap_pct}

test largest-both-orders {the largest difference is found whichever arc comes first} {
    set one {a_rise {s_ps 1 l_ps 1 difference_pct -3.0} a_fall {s_ps 1 l_ps 1 difference_pct 2.0}}
    set two {a_rise {s_ps 1 l_ps 1 difference_pct 2.0} a_fall {s_ps 1 l_ps 1 difference_pct -3.0}}
    list [lrange [report::largest_difference $one s l] 0 1] [lrange [report::largest_difference $two s l] 0 1]
} {{a_rise -3.0} {a_fall -3.0}}

# Claims of the delay cross-check, from its figures
proc swap_claim {edge pin} {
    flat [report::swap_text [dict create figures [dict create edge_swap_pct $edge pin_swap_pct $pin] \
                                         limit {tolerance_pct 5.0}]]
}

test swap-edges-caught {edges that differ by just over the limit are told apart} {
    string match "*differ by at least 5.1 %, so an edge swapped in the study bench would fail*" [swap_claim 5.1 1.7]
} 1

test swap-edges-missed {edges that differ by just under the limit are not} {
    string match "*differ by only 4.9 %, within the delay check's 5 % limit, so the check cannot tell*" \
        [swap_claim 4.9 1.7]
} 1

test swap-pins-missed {inputs within the limit send the reader to tests/study.test} {
    string match "*differ by at most 4.9 %, so the check cannot tell input A from input B*tests/study.test*" \
        [swap_claim 35.8 4.9]
} 1

test swap-pins-caught {inputs just past the limit are told apart too} {
    string match "*differ by up to 5.1 %, so a swap of the inputs would fail it too." [swap_claim 35.8 5.1]
} 1

# Delay against the reference
proc arcs {a_rise a_fall b_rise b_fall} {
    return [dict create a_rise_ps $a_rise a_fall_ps $a_fall b_rise_ps $b_rise b_fall_ps $b_fall]
}

test ratio-greatest-both-orders {the greatest ratio is found wherever it lies} {
    set reference [arcs 100 200 100 200]
    list [study::delay_ratio [arcs 110 100 100 100] $reference] \
        [study::delay_ratio [arcs 100 100 100 220] $reference]
} {{1.1 a_rise_ps} {1.1 b_fall_ps}}

test ratio-missed {a ratio just over 1 is named with its arc and delays} {
    set results [dict create tt [dict create maj3 [arcs 100 200 100 200] c2_weak [arcs 100.1 100 100 100]]]
    flat [lindex [report::ratio_text $results c2_weak tt] end-1]
} {``bacelle__c2_weak_1`` misses it at tt (A rise, 100.1 ps against 100.0 ps).}

test ratio-met {a ratio of exactly 1 meets the bound} {
    set results [dict create tt [dict create maj3 [arcs 100 200 100 200] c2_weak [arcs 100 200 100 200]]]
    flat [lindex [report::ratio_text $results c2_weak tt] end-1]
} {Every cell meets it.}

# Pages from the fixtures

test page-study {the study page names the winner, the dirty run and the cross-checks} {
    set out [file join $::work pages study.rst]
    lassign [run_report study {*}[fixture_options] --sweep [case_path study_report sweep.tcl] \
                 --cross [case_path study_report cross.tcl] --out $out] status output
    set text [read_text $out]
    list $status [string match ".. This page is generated by ``make study`` (bench/study_report.tcl)*" $text] \
        [string match "*The winner is ``bacelle__c2_weak_1`` at 10 sites (12.51 um^2)*" [flat $text]] \
        [string match "*\n   * - ``bacelle__c2_conv_1``\n     - 7\n     - 8.76\n     - 12\n*" $text] \
        [string match "*\n     - ``2222222222222222222222222222222222222222`` (the run had uncommitted changes)\n*" $text] \
        [string match "*\n     - largest difference 0.045 %\n     - at most 1 %\n     - pass\n*" $text] \
        [string match "*``bacelle__c2_weak_1`` misses it at tt_027C_1v80 (B rise, 304.4 ps against 269.8 ps) and at ss_n40C_1v60*" [flat $text]] \
        [string match "*differ by at least 35.8 %, so an edge swapped in the study bench would fail*" [flat $text]]
} {0 1 1 1 1 1 1 1}

test page-study-without-sweep {without the sweep, hold is judged on the signoff set alone} {
    set out [file join $::work pages study_alone.rst]
    lassign [run_report study {*}[fixture_options] --out $out] status output
    set text [read_text $out]
    list $status [string match "*The winner is ``bacelle__c2_sym_1`` at 8 sites*" [flat $text]] \
        [string match "*Cross-checks*" $text]
} {0 1 0}

test page-sweep {the sweep page lists fifteen conditions and names the slow corner} {
    set out [file join $::work pages sweep.rst]
    lassign [run_report sweep --sweep [case_path study_report sweep.tcl] --out $out] status output
    set text [read_text $out]
    list $status [string match ".. This page is generated by ``make sweep``*" $text] \
        [regexp -all -line {^   \* - ff_125C_1v95$} $text] \
        [string match "*for ``bacelle__c2_weak_1`` (517.5 ps against 487.0 ps), so the slow corner is ss_n40C_1v60*" [flat $text]]
} {0 1 3 1}

test page-missing-figure {a missing figure stops the program and writes no page} {
    set out [file join $::work pages broken.rst]
    set options [fixture_options]
    dict set options --signoff [changed_copy signoff.tcl "b_fall_ps 202.2 " ""]
    lassign [run_report study {*}$options --out $out] status output
    list $status [string match "*study_report: *no b_fall_ps for c2_sym at tt_027C_1v80*" $output] [file exists $out]
} {1 1 0}

finish
