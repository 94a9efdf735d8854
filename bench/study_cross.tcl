#!/usr/bin/env tclsh
# C2 study cross-checks

set bench [file dirname [file normalize [info script]]]
set top [file dirname $bench]
source [file join $bench studylib.tcl]
source [file join $bench fightlib.tcl]

namespace eval cross {
    variable checks {energy write delay charge}
    variable ports {A B Q VPWR VGND VPB VNB}
    variable arcs {a_rise a_fall b_rise b_fall}

    # Condition per check: process, temperature, supply
    variable conditions {
        energy {tt 27 1.80}
        write {sf -40 1.60}
        delay {tt 27 1.80}
        charge {tt 27 1.80}
    }

    # Limits
    variable energy_tolerance 0.10
    variable write_tolerance 0.05
    variable delay_tolerance 0.25
    variable charge_limit 1.0
}

# Test a value against a reference within a relative tolerance
proc cross::agrees {value reference tolerance {what figure}} {
    set value [study::number $value $what]
    set reference [study::number $reference "$what reference"]
    set tolerance [study::number $tolerance "$what tolerance"]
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
    set value [study::number $value $what]
    set limit [study::number $limit "$what limit"]
    return [expr {abs($value) < $limit}]
}

# Test that a value is at most a limit
proc cross::at_most {value limit {what figure}} {
    set value [study::number $value $what]
    set limit [study::number $limit "$what limit"]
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
        set load [study::number [figure $figures load "$run load"] "$run load"]
        set vdd [study::number [figure $figures vdd "$run run"] "$run supply"]
        set rise [study::number [figure $figures energy_rise_fJ "$run run"] "$run energy_rise_fJ"]
        set fall [study::number [figure $figures energy_fall_fJ "$run run"] "$run energy_fall_fJ"]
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
        set ours [study::number [figure $study $case "study write"] "study write $case"]
        if {$case eq "worst"} {
            set theirs [tcl::mathfunc::max {*}$fight_times]
        } else {
            set theirs [study::number [figure $fight $case "fight write"] "fight write $case"]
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

# Delays: the sign-off netlist's arcs against Magic's parasitic netlist, in ps
proc cross::delay_check {extracted pex tolerance} {
    variable arcs
    set rows {}
    set figures [dict create]
    set passed 1
    foreach arc $arcs {
        set ours [study::number [figure $extracted ${arc}_ps "extracted"] "extracted $arc"]
        set theirs [study::number [figure $pex ${arc}_ps "pex"] "pex $arc"]
        set ok [agrees $ours $theirs $tolerance "delay $arc"]
        set passed [expr {$passed && $ok}]
        set change [difference $ours $theirs]
        dict set figures $arc [dict create extracted_ps $ours pex_ps $theirs difference_pct $change]
        lappend rows [list $arc [format %.1f $ours] [format %.1f $theirs] [format %+.2f $change] [verdict $ok]]
    }
    return [dict create figures $figures limit [dict create tolerance_pct [expr {$tolerance * 100}]] \
        verdict [verdict $passed] header {arc extracted_ps pex_ps diff_% verdict} rows $rows]
}

# Injected charge: the figures' worst error, with each case's set and integrated charge in fC
proc cross::charge_check {figures cases limit} {
    set error_pct [study::number [figure $figures charge_error_pct "charge"] "charge_error_pct"]
    set passed [at_most $error_pct $limit "charge_error_pct"]
    set rows {}
    dict for {case pair} $cases {
        lassign $pair wanted given
        set wanted [study::number $wanted "charge $case set"]
        set given [study::number $given "charge $case integral"]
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
    puts stderr "usage: tclsh bench/study_cross.tcl \[--build DIR\] \[--jobs 1|2\] \[--checks energy,write,delay,charge\]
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
    set setup [list ".lib \"$models\" $process" ".temp $temperature" ".param vdd=$vdd" ".option seed=1"]
    foreach path $includes {
        lappend setup ".include \"$path\""
    }
    set folder [file join $build $name]
    file delete -force $folder
    study::write_text [file join $folder deck.sp] [study::deck $columns [join $setup \n] "" $load]
    study::write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset rndseed=1\n"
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
if {[catch {study::options $argv {build build/study/cross jobs 2 checks energy,write,delay,charge}} parsed]} {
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

# Find models and netlists
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
if {![file readable $models]} {
    fail "cannot read models $models"
}
set needed {}
foreach check $chosen {
    switch -- $check {
        energy {lappend needed extracted/bacelle__c2_conv_1}
        write {lappend needed extracted/bacelle__c2_weak_1}
        delay {lappend needed extracted/bacelle__c2_conv_1 pex/bacelle__c2_conv_1}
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

# Write the runs
set runs {}
foreach check $chosen {
    set condition [dict get $cross::conditions $check]
    switch -- $check {
        energy {
            set column [study::column c2_conv bacelle__c2_conv_1 qn delay]
            foreach load {10 20} {
                lappend runs [study_run energy_${load}f [list $column] $condition \
                                  [list $netlist(extracted/bacelle__c2_conv_1)] ${load}e-15]
            }
        }
        write {
            set column [study::column c2_weak bacelle__c2_weak_1 qn write]
            lappend runs [study_run write [list $column] $condition \
                              [list $netlist(extracted/bacelle__c2_weak_1)] 1e-14]

            # The fight bench exits 2 when a write misses its own limit, which still leaves
            # every measure in its log.
            set folder [file join $build fight]
            file delete -force $folder
            file mkdir $folder
            lappend runs [dict create name fight folder $folder log fight.out statuses {0 2} \
                command [list [info nameofexecutable] [file join $bench fight.tcl] \
                             --netlist $netlist(extracted/bacelle__c2_weak_1) --conditions sf_m40 \
                             --build $folder --jobs 1]]
        }
        delay {
            set folder [file join $build delay]
            set pex_copy [file join $folder bacelle__c2_conv_1_pex.spice]
            if {[catch {cross::renamed [read_text $netlist(pex/bacelle__c2_conv_1)] \
                            bacelle__c2_conv_1 bacelle__c2_conv_1_pex} text]} {
                fail "build/pex/bacelle__c2_conv_1.spice: $text"
            }
            set columns [list [study::column extracted bacelle__c2_conv_1 qn delay] \
                             [study::column pex bacelle__c2_conv_1_pex qn delay]]
            set run [study_run delay $columns $condition \
                         [list $netlist(extracted/bacelle__c2_conv_1) $pex_copy] 1e-14]
            study::write_text $pex_copy "* build/pex/bacelle__c2_conv_1.spice, renamed by bench/study_cross.tcl\n$text"
            lappend runs $run
        }
        charge {
            set column [study::column c2_sym bacelle__c2_sym_1 qn hold]
            lappend runs [study_run charge [list $column] $condition \
                              [list $netlist(extracted/bacelle__c2_sym_1)] 1e-14]
        }
    }
}

# Run ngspice and the fight bench, at most two at once
set begun [clock milliseconds]
set problems [study::run_all $runs $option(jobs) study_cross]
dict for {name problem} $problems {
    fail "$name: $problem (logs under $build/$name)"
}

# Judge each check
set results [dict create]
foreach check $chosen {
    switch -- $check {
        energy {
            set sides {}
            foreach load {10 20} {
                lassign [study_figures energy_${load}f c2_conv] log figures
                set setup [dict get $log setup]
                lappend sides [dict create load [dict get $setup load] vdd [dict get $setup vdd] \
                    energy_rise_fJ [dict get $figures energy_rise_fJ] \
                    energy_fall_fJ [dict get $figures energy_fall_fJ]]
            }
            set nominal [lindex [dict get $cross::conditions energy] 2]
            if {[catch {cross::energy_check {*}$sides $nominal $cross::energy_tolerance} result]} {
                fail "energy: $result"
            }
            set title "energy: c2_conv (build/extracted), tt 27 C 1.80 V, supply energy per output edge"
        }
        write {
            lassign [study_figures write c2_weak] log figures
            set study [dict create worst [dict get $figures write_ns]]
            foreach case $study::writes {
                set value [lindex [study::entry $log c2_weak write $case] 0]
                dict set study $case [expr {$value eq "never" ? "never" : $value * 1e9}]
            }
            set path [file join $build fight sf_m40 ngspice.log]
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
            set title "write: c2_weak (build/extracted), sf -40 C 1.60 V, study against bench/fight.tcl"
        }
        delay {
            lassign [study_figures delay extracted] log extracted
            lassign [study_figures delay pex] log pex
            if {[catch {cross::delay_check $extracted $pex $cross::delay_tolerance} result]} {
                fail "delay: $result"
            }
            set title "delay: c2_conv, build/extracted against build/pex, tt 27 C 1.80 V, 10 fF"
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
            set title "charge: c2_sym (build/extracted), tt 27 C 1.80 V, set charge against the source's integral"
        }
    }
    cross::report $check $title $result
    dict set results $check $result
}

# Name the run: its command and the commit it ran at
set commit unknown
set dirty 1
if {![catch {exec git -C $top rev-parse HEAD 2>/dev/null} head]} {
    set commit $head
    set dirty [expr {[catch {exec git -C $top status --porcelain -- . \
                             {:(exclude)doc/study.rst} {:(exclude)doc/sweep.rst}} changes] || [string trim $changes] ne ""}]
}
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
study::write_text $record_path $record

puts [format "\nstudy_cross: ran in %.0f s, record in %s" \
          [expr {([clock milliseconds] - $begun) / 1000.0}] $record_path]
if {[llength $failed]} {
    puts "study_cross: FAIL [join $failed {, }]"
    exit 2
}
puts "study_cross: PASS [join $chosen {, }]"
exit 0
