#!/usr/bin/env tclsh
# C2 study cross-checks

set bench [file dirname [file normalize [info script]]]
set top [file dirname $bench]
source [file join $bench studylib.tcl]
source [file join $bench fightlib.tcl]
source [file join $top char liberty.tcl]

namespace eval cross {
    variable checks {energy write delay extraction charge}
    variable ports {A B Q VPWR VGND VPB VNB}
    variable arcs {a_rise a_fall b_rise b_fall}

    # Conditions: process, temperature, supply. Writes are checked where they are
    # slowest, every other figure at the typical corner.
    variable typical [flow::condition $flow::typical]
    variable weakest_name [lindex $flow::write_conditions 0]
    variable weakest [flow::condition $weakest_name]

    # Liberty arcs of Q from each study arc: related pin, when, table. These are written
    # here, not taken from the study bench, so that an edge swapped in the bench fails.
    variable liberty_arcs {
        a_rise {A B cell_rise}
        a_fall {A !B cell_fall}
        b_rise {B A cell_rise}
        b_fall {B !A cell_fall}
    }
    variable liberty_cell bacelle__c2_conv_1
    variable liberty_default lib/bacelle__$flow::typical.lib

    # The study times its arcs between 50 % points
    variable liberty_thresholds {input_threshold_pct_rise 50 output_threshold_pct_rise 50
        input_threshold_pct_fall 50 output_threshold_pct_fall 50}

    # Limits
    variable energy_tolerance 0.10
    variable write_tolerance 0.05
    variable delay_tolerance 0.05
    variable extraction_tolerance 0.25
    variable charge_limit 1.0
}

# Test a value against a reference within a relative tolerance
proc cross::agrees {value reference tolerance {what figure}} {
    set value [flow::number $value $what]
    set reference [flow::number $reference "$what reference"]
    set tolerance [flow::number $tolerance "$what tolerance"]
    if {$reference == 0} {
        error "$what: the reference is zero, so no relative tolerance applies"
    }
    if {$tolerance <= 0} {
        error "$what: the tolerance must be positive"
    }
    return [expr {abs($value - $reference) <= $tolerance * abs($reference)}]
}

# Test that a value's size stays under a limit
proc cross::below {value limit {what figure}} {
    set value [flow::number $value $what]
    set limit [flow::number $limit "$what limit"]
    return [expr {abs($value) < $limit}]
}

# Test that a value is at most a limit
proc cross::at_most {value limit {what figure}} {
    set value [flow::number $value $what]
    set limit [flow::number $limit "$what limit"]
    return [expr {$value <= $limit}]
}

# Difference from a reference in %
proc cross::difference {value reference} {
    return [expr {100.0 * ($value - $reference) / abs($reference)}]
}

# Take one figure, failing when it is missing
proc cross::figure {figures key what} {
    if {![dict exists $figures $key]} {
        error "$what: no figure $key"
    }
    return [dict get $figures $key]
}

proc cross::verdict {passed} {
    return [expr {$passed ? "pass" : "fail"}]
}

# Energy: the rising output's raw supply energy grows by the added load's C V^2,
# while the falling output takes nothing from the supply for its load.
# Each run is a dict of load (F), vdd (V), energy_rise_fJ and energy_fall_fJ.
proc cross::energy_check {light heavy nominal tolerance} {
    set rows {}
    foreach run {light heavy} {
        set figures [set $run]
        set load [flow::number [figure $figures load "$run load"] "$run load"]
        set vdd [flow::number [figure $figures vdd "$run run"] "$run supply"]
        set rise [flow::number [figure $figures energy_rise_fJ "$run run"] "$run energy_rise_fJ"]
        set fall [flow::number [figure $figures energy_fall_fJ "$run run"] "$run energy_fall_fJ"]
        set loads($run) $load
        set raw($run) [expr {$rise + $load * $vdd * $vdd * 1e15}]
        set falls($run) $fall
    }
    if {$loads(heavy) <= $loads(light)} {
        error "energy: the second run's load must be the greater"
    }
    set hand [expr {($loads(heavy) - $loads(light)) * $nominal * $nominal * 1e15}]
    set rise_change [expr {$raw(heavy) - $raw(light)}]
    set fall_change [expr {$falls(heavy) - $falls(light)}]
    set fall_limit [expr {$tolerance * $hand}]
    set rise_ok [agrees $rise_change $hand $tolerance "rise energy change"]
    set fall_ok [below $fall_change $fall_limit "fall energy change"]

    set light_fF [format %.0f [expr {$loads(light) * 1e15}]]
    set heavy_fF [format %.0f [expr {$loads(heavy) * 1e15}]]
    set header [list figure "${light_fF} fF" "${heavy_fF} fF" change hand limit verdict]
    lappend rows [list "rise raw fJ" [format %.2f $raw(light)] [format %.2f $raw(heavy)] \
                      [format %.2f $rise_change] [format %.2f $hand] \
                      [format "%.0f %%" [expr {$tolerance * 100}]] [verdict $rise_ok]]
    lappend rows [list "fall fJ" [format %.2f $falls(light)] [format %.2f $falls(heavy)] \
                      [format %.2f $fall_change] 0 [format "< %.2f" $fall_limit] [verdict $fall_ok]]
    return [dict create \
        figures [dict create hand_fJ $hand rise_change_fJ $rise_change fall_change_fJ $fall_change \
                     rise_raw_fJ [list $raw(light) $raw(heavy)] fall_fJ [list $falls(light) $falls(heavy)] \
                     loads_F [list $loads(light) $loads(heavy)]] \
        limit [dict create rise_tolerance_pct [expr {$tolerance * 100}] fall_limit_fJ $fall_limit] \
        verdict [verdict [expr {$rise_ok && $fall_ok}]] \
        header $header rows $rows]
}

# Write times: the study's four cases and worst against the fight bench's full-swing
# writes, in ns; the fight bench is the reference
proc cross::write_check {study fight tolerance} {
    set rows {}
    set figures [dict create]
    set passed 1
    set fight_times {}
    foreach case {rise_a rise_b fall_a fall_b worst} {
        set ours [flow::number [figure $study $case "study write"] "study write $case"]
        if {$case eq "worst"} {
            set theirs [tcl::mathfunc::max {*}$fight_times]
        } else {
            set theirs [flow::number [figure $fight $case "fight write"] "fight write $case"]
            lappend fight_times $theirs
        }
        set ok [agrees $ours $theirs $tolerance "write $case"]
        set passed [expr {$passed && $ok}]
        set change [difference $ours $theirs]
        dict set figures $case [dict create study_ns $ours fight_ns $theirs difference_pct $change]
        lappend rows [list $case [format %.4f $ours] [format %.4f $theirs] [format %+.2f $change] [verdict $ok]]
    }
    return [dict create figures $figures limit [dict create tolerance_pct [expr {$tolerance * 100}]] \
        verdict [verdict $passed] header {case study_ns fight_ns diff_% verdict} rows $rows]
}

# Delays of each arc in ps against a reference's, which is named by the second label
proc cross::delay_check {ours theirs tolerance labels} {
    variable arcs
    lassign $labels our_label their_label
    set rows {}
    set figures [dict create]
    set passed 1
    foreach arc $arcs {
        set value [flow::number [figure $ours ${arc}_ps $our_label] "$our_label $arc"]
        set reference [flow::number [figure $theirs ${arc}_ps $their_label] "$their_label $arc"]
        set ok [agrees $value $reference $tolerance "delay $arc"]
        set passed [expr {$passed && $ok}]
        set change [difference $value $reference]
        dict set figures $arc [dict create ${our_label}_ps $value ${their_label}_ps $reference \
                                   difference_pct $change]
        lappend rows [list $arc [format %.1f $value] [format %.1f $reference] [format %+.2f $change] [verdict $ok]]
    }
    return [dict create figures [dict create arcs $figures] \
        limit [dict create tolerance_pct [expr {$tolerance * 100}]] \
        verdict [verdict $passed] header [list arc ${our_label}_ps ${their_label}_ps diff_% verdict] rows $rows]
}

# How far a swap in the bench would move the reference's arcs, in %. An input's edges
# swapped move its two arcs, and the check sees the larger move, so edge_swap_pct is the
# smaller of the two inputs' larger moves. Inputs A and B swapped move all four arcs, and
# pin_swap_pct is the largest of those moves.
proc cross::swap_margins {reference} {
    foreach arc {a_rise a_fall b_rise b_fall} {
        set value($arc) [flow::number [figure $reference ${arc}_ps reference] "reference $arc"]
        if {$value($arc) <= 0} {
            error "reference $arc: delay is not positive"
        }
    }
    set edges {}
    foreach pin {a b} {
        set rise $value(${pin}_rise)
        set fall $value(${pin}_fall)
        lappend edges [study::greatest [list [expr {abs([difference $fall $rise])}] \
                                            [expr {abs([difference $rise $fall])}]]]
    }
    set pins {}
    foreach {one other} {a_rise b_rise b_rise a_rise a_fall b_fall b_fall a_fall} {
        lappend pins [expr {abs([difference $value($other) $value($one)])}]
    }
    return [dict create edge_swap_pct [study::least $edges] pin_swap_pct [study::greatest $pins]]
}

# Slew in ns that a Liberty gives a linear ramp of full length RAMP (ns), between its
# slew thresholds, which must be the same for both edges
proc cross::liberty_slew {library ramp} {
    set body [lindex $library 3]
    foreach edge {rise fall} {
        foreach side {lower upper} {
            set name slew_${side}_threshold_pct_$edge
            set found [liberty::attribute $body $name]
            if {![string is double -strict $found] || $found <= 0 || $found >= 100} {
                error "$name is '$found', not a percentage"
            }
            set $side $found
        }
        if {$upper <= $lower} {
            error "the $edge slew thresholds $lower and $upper % are not in order"
        }
        lappend spans [expr {($upper - $lower) / 100.0}]
    }
    if {[lindex $spans 0] != [lindex $spans 1]} {
        error "rise and fall slew thresholds differ"
    }
    return [expr {$ramp * [lindex $spans 0]}]
}

# Delays of the study's arcs from one cell's Liberty tables at a slew (ns) and load (pF), in ps
proc cross::liberty_delays {library cell slew load} {
    variable liberty_arcs
    variable liberty_thresholds
    set body [lindex $library 3]
    dict for {name wanted} $liberty_thresholds {
        set found [liberty::attribute $body $name]
        if {$found eq "" || ![string is double -strict $found] || $found != $wanted} {
            error "$name is '$found', not $wanted"
        }
    }
    set delays [dict create]
    dict for {arc entry} $liberty_arcs {
        lassign $entry pin when kind
        set timing [liberty::arc $library $cell Q $pin $when]
        set table [liberty::table $library $timing $kind "$cell $arc"]
        dict set delays ${arc}_ps [expr {1000.0 * [liberty::interpolate $table $slew $load "$cell $arc $kind"]}]
    }
    return $delays
}

# Injected charge: the figures' worst error, with each case's set and integrated charge in fC
proc cross::charge_check {figures cases limit} {
    set error_pct [flow::number [figure $figures charge_error_pct "charge"] "charge_error_pct"]
    set passed [at_most $error_pct $limit "charge_error_pct"]
    set rows {}
    dict for {case pair} $cases {
        lassign $pair wanted given
        set wanted [flow::number $wanted "charge $case set"]
        set given [flow::number $given "charge $case integral"]
        lappend rows [list $case [format %.4f $wanted] [format %.4f $given] \
                          [format %+.3f [difference $given $wanted]]]
    }
    lappend rows [list worst - - [format %.3f $error_pct]]
    return [dict create figures [dict create charge_error_pct $error_pct cases $cases] \
        limit [dict create charge_error_pct $limit] verdict [verdict $passed] \
        header {case set_fC integral_fC diff_%} rows $rows]
}

# Rename a netlist's one subcircuit; an .ends that carries the old name is renamed too
proc cross::renamed {text cell name} {
    set subckts [regexp -all -nocase -line {^\s*\.subckt\y} $text]
    set ends [regexp -all -nocase -line {^\s*\.ends\y} $text]
    if {$subckts != 1 || $ends != 1} {
        error "expected one .subckt and one .ends, found $subckts and $ends"
    }
    set found [regsub -nocase -line "^(\\s*\\.subckt\\s+)$cell\\y" $text "\\1$name" text]
    if {!$found} {
        error "no .subckt $cell"
    }
    regsub -nocase -line "^(\\s*\\.ends\\s+)$cell\\y" $text "\\1$name" text
    return $text
}

# Check that a subcircuit's ports come in the order the study places them
proc cross::check_ports {text cell} {
    variable ports
    set found [fight::subckt_ports $text $cell]
    if {[string toupper $found] ne $ports} {
        error "$cell has ports '$found', not '$ports'"
    }
}

# Print a table and its verdict line
proc cross::report {name title result} {
    set header [dict get $result header]
    set rows [dict get $result rows]
    set widths {}
    foreach column [lrange $header 1 end] {
        lappend widths [expr {max(9, [string length $column])}]
    }
    set first 12
    foreach row $rows {
        set first [expr {max($first, [string length [lindex $row 0]])}]
    }
    puts "\n$title"
    foreach row [concat [list $header] $rows] {
        set line [format "%-*s" $first [lindex $row 0]]
        foreach width $widths cell [lrange $row 1 end] {
            append line [format " %*s" $width $cell]
        }
        puts $line
    }
    puts "[string toupper [dict get $result verdict]] $name"
}

# Stop here when sourced by the tests
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

proc fail {message} {
    puts stderr "study_cross: $message"
    exit 1
}

proc usage {{status 1}} {
    puts stderr "usage: tclsh bench/study_cross.tcl \[--build DIR\] \[--jobs 1|2\]
                                     \[--checks energy,write,delay,extraction,charge\] \[--liberty FILE\]
The record goes next to the run folder, in DIR.tcl."
    exit $status
}

proc read_text {path} {
    if {[catch {flow::read_file $path} text]} {
        fail $text
    }
    return $text
}

# Write one study deck and its ngspice start-up file; return its run
proc study_run {name columns condition includes load} {
    global build models
    lassign $condition process temperature vdd
    set setup [list ".lib \"$models\" $process" ".temp $temperature" ".param vdd=$vdd"]
    foreach path $includes {
        lappend setup ".include \"$path\""
    }
    set folder [file join $build $name]
    file delete -force $folder
    flow::write_text [file join $folder deck.sp] [study::deck $columns [join $setup \n] "" $load]
    return [dict create name $name folder $folder log ngspice.log command {ngspice -b deck.sp} statuses 0]
}

# Read the figures of one column from a study run
proc study_figures {name column} {
    global build
    set path [file join $build $name ngspice.log]
    if {[catch {study::read_log [read_text $path]} log]} {
        fail "$name: $log (log $path)"
    }
    if {[catch {study::figures $log $column} figures]} {
        fail "$name: $figures (log $path)"
    }
    return [list $log $figures]
}

# Read options
if {[catch {flow::options $argv [list build build/study/cross jobs 2 checks [join $cross::checks ,] \
                                       liberty $cross::liberty_default]} parsed]} {
    if {$parsed eq "help"} {
        usage 0
    }
    puts stderr "study_cross: $parsed"
    usage
}
array set option $parsed
if {$option(jobs) ni {1 2}} {
    fail "--jobs must be 1 or 2"
}
set chosen {}
foreach check [split $option(checks) ,] {
    if {$check ni $cross::checks} {
        fail "unknown check '$check' (known: [join $cross::checks ,])"
    }
    if {$check ni $chosen} {
        lappend chosen $check
    }
}
if {![llength $chosen]} {
    fail "--checks names no check"
}
set build [file normalize [file join $top $option(build)]]
if {$build eq [file normalize $top]} {
    fail "--build must name a folder of its own"
}
set record_path $build.tcl
file delete $record_path

# Find models, netlists and the Liberty
if {[catch {flow::models} models]} {
    fail $models
}
if {"delay" in $chosen} {
    set liberty_path [file normalize [file join $top $option(liberty)]]
    if {[catch {liberty::load $liberty_path} library]} {
        fail $library
    }
}
set needed {}
foreach check $chosen {
    switch -- $check {
        energy {lappend needed extracted/bacelle__c2_conv_1}
        write {lappend needed extracted/bacelle__c2_weak_1}
        delay {lappend needed extracted/bacelle__c2_conv_1}
        extraction {lappend needed extracted/bacelle__c2_conv_1 pex/bacelle__c2_conv_1}
        charge {lappend needed extracted/bacelle__c2_sym_1}
    }
}
foreach entry [lsort -unique $needed] {
    set path [file join $top build $entry.spice]
    if {![file readable $path]} {
        fail "missing netlist [file join build $entry.spice]"
    }
    if {[catch {cross::check_ports [read_text $path] [file tail $entry]} message]} {
        fail "[file join build $entry.spice]: $message"
    }
    set netlist($entry) $path
}

# Write the runs. The energy, delay and extraction checks share one run of the
# conventional cell at 10 fF, which carries Magic's netlist too when extraction is chosen.
set runs {}
if {[llength [lsearch -all -inline -regexp $chosen {^(energy|delay|extraction)$}]]} {
    set folder [file join $build conv_10f]
    set columns [list [study::column c2_conv bacelle__c2_conv_1 qn delay]]
    set includes [list $netlist(extracted/bacelle__c2_conv_1)]
    if {"extraction" in $chosen} {
        set pex_copy [file join $folder bacelle__c2_conv_1_pex.spice]
        if {[catch {cross::renamed [read_text $netlist(pex/bacelle__c2_conv_1)] \
                        bacelle__c2_conv_1 bacelle__c2_conv_1_pex} text]} {
            fail "build/pex/bacelle__c2_conv_1.spice: $text"
        }
        lappend columns [study::column pex bacelle__c2_conv_1_pex qn delay]
        lappend includes $pex_copy
    }
    lappend runs [study_run conv_10f $columns $cross::typical $includes 1e-14]
    if {"extraction" in $chosen} {
        flow::write_text $pex_copy "* build/pex/bacelle__c2_conv_1.spice, renamed by bench/study_cross.tcl\n$text"
    }
}
foreach check $chosen {
    switch -- $check {
        energy {
            set column [study::column c2_conv bacelle__c2_conv_1 qn delay]
            lappend runs [study_run energy_20f [list $column] $cross::typical \
                              [list $netlist(extracted/bacelle__c2_conv_1)] 2e-14]
        }
        write {
            set column [study::column c2_weak bacelle__c2_weak_1 qn write]
            lappend runs [study_run write [list $column] $cross::weakest \
                              [list $netlist(extracted/bacelle__c2_weak_1)] 1e-14]

            # The fight bench exits 2 when a write misses its own limit, which still leaves
            # every measure in its log.
            set folder [file join $build fight]
            file delete -force $folder
            file mkdir $folder
            lappend runs [dict create name fight folder $folder log fight.out statuses {0 2} \
                command [list [info nameofexecutable] [file join $bench fight.tcl] \
                             --netlist $netlist(extracted/bacelle__c2_weak_1) --conditions $cross::weakest_name \
                             --build $folder --jobs 1]]
        }
        charge {
            set column [study::column c2_sym bacelle__c2_sym_1 qn hold]
            lappend runs [study_run charge [list $column] $cross::typical \
                              [list $netlist(extracted/bacelle__c2_sym_1)] 1e-14]
        }
    }
}

# Run ngspice and the fight bench, at most two at once
set begun [clock milliseconds]
set problems [flow::run_all $runs $option(jobs) study_cross]
dict for {name problem} $problems {
    fail "$name: $problem (logs under $build/$name)"
}

# Judge each check
set results [dict create]
foreach check $chosen {
    switch -- $check {
        energy {
            set sides {}
            foreach run {conv_10f energy_20f} {
                lassign [study_figures $run c2_conv] log figures
                set setup [dict get $log setup]
                lappend sides [dict create load [dict get $setup load] vdd [dict get $setup vdd] \
                    energy_rise_fJ [dict get $figures energy_rise_fJ] \
                    energy_fall_fJ [dict get $figures energy_fall_fJ]]
            }
            set nominal [lindex $cross::typical 2]
            if {[catch {cross::energy_check {*}$sides $nominal $cross::energy_tolerance} result]} {
                fail "energy: $result"
            }
            set title "energy: c2_conv (build/extracted), [flow::condition_text $flow::typical], supply energy per output edge"
        }
        write {
            lassign [study_figures write c2_weak] log figures
            set study [dict create worst [dict get $figures write_ns]]
            foreach case $study::writes {
                set value [lindex [study::entry $log c2_weak write $case] 0]
                dict set study $case [expr {$value eq "never" ? "never" : $value * 1e9}]
            }
            set path [file join $build fight $cross::weakest_name ngspice.log]
            set fight_log [fight::read_log [read_text $path]]
            if {[llength [dict get $fight_log errors]]} {
                fail "fight: ngspice: [lindex [dict get $fight_log errors] 0] (log $path)"
            }
            set fight [dict create]
            foreach case $study::writes {
                lassign [split $case _] edge last
                if {[catch {fight::measure_value $fight_log write_s0_${edge}_${last}_full} value]} {
                    fail "fight: $value (log $path)"
                }
                dict set fight $case [expr {$value * 1e9}]
            }
            if {[catch {cross::write_check $study $fight $cross::write_tolerance} result]} {
                fail "write: $result"
            }
            set title "write: c2_weak (build/extracted), [flow::condition_text $cross::weakest_name], study against bench/fight.tcl"
        }
        delay {
            lassign [study_figures conv_10f c2_conv] log figures
            set load [expr {[dict get $log setup load] * 1e12}]
            if {[catch {
                set slew [cross::liberty_slew $library $study::fast_ramp]
                set liberty [cross::liberty_delays $library $cross::liberty_cell $slew $load]
                set result [cross::delay_check $figures $liberty $cross::delay_tolerance {study liberty}]
                dict set result figures [dict merge [dict get $result figures] [cross::swap_margins $liberty] \
                                             [dict create liberty [flow::shown $liberty_path] slew_ns $slew]]
            } message]} {
                fail "delay: $message"
            }
            set title [format "delay: c2_conv (build/extracted), %s, study against %s at %g ns, %g pF" \
                           [flow::condition_text $flow::typical] [flow::shown $liberty_path] \
                           $slew $load]
        }
        extraction {
            lassign [study_figures conv_10f c2_conv] log extracted
            lassign [study_figures conv_10f pex] log pex
            if {[catch {cross::delay_check $extracted $pex $cross::extraction_tolerance {extracted pex}} result]} {
                fail "extraction: $result"
            }
            set title "extraction: c2_conv, build/extracted against build/pex, [flow::condition_text $flow::typical], 10 fF"
        }
        charge {
            lassign [study_figures charge c2_sym] log figures
            set cases [dict create]
            foreach case $study::holds {
                lassign [study::entry $log c2_sym charge $case] wanted given
                dict set cases $case [list $wanted [expr {$given * 1e15}]]
            }
            if {[catch {cross::charge_check $figures $cases $cross::charge_limit} result]} {
                fail "charge: $result"
            }
            set title "charge: c2_sym (build/extracted), [flow::condition_text $flow::typical], set charge against the source's integral"
        }
    }
    cross::report $check $title $result
    if {$check eq "delay"} {
        puts [format "delay: swapped edges of one input would move an arc at least %.1f %%, swapped inputs at most %.1f %%" \
                  [dict get $result figures edge_swap_pct] [dict get $result figures pin_swap_pct]]
    }
    dict set results $check $result
}

# Name the run: its command and the commit it ran at
lassign [flow::commit $top {doc/study.rst doc/sweep.rst}] commit dirty
set command [concat tclsh bench/study_cross.tcl $argv]
set record "# Written by bench/study_cross.tcl: one dict per check with its figures, limit, verdict, command and commit\n"
set failed {}
dict for {check result} $results {
    append record [list $check [dict create \
        figures [dict get $result figures] limit [dict get $result limit] \
        verdict [dict get $result verdict] command $command commit $commit dirty $dirty]] \n
    if {[dict get $result verdict] ne "pass"} {
        lappend failed $check
    }
}
flow::write_text $record_path $record

puts [format "\nstudy_cross: ran in %.0f s, record in %s" \
          [expr {([clock milliseconds] - $begun) / 1000.0}] $record_path]
if {[llength $failed]} {
    puts "study_cross: FAIL [join $failed {, }]"
    exit 2
}
puts "study_cross: PASS [join $chosen {, }]"
exit 0
