# Release bench: loads, ratios and post step

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root bench studylib.tcl]

set ::log [read_text [case_path release log.txt]]
set ::study [file join $::project_root bench study.tcl]

# Run the post step on a log, as signoff runs it
proc post {text} {
    set path [file join [temporaryDirectory] run.log]
    flow::write_file $path $text
    set status [catch {exec [info nameofexecutable] $::study post --bench release --log $path 2>@1} output]
    file delete $path
    return [list $status $output]
}

# Run study.tcl, whose paths are the project's
proc study {args} {
    set status [catch {exec [info nameofexecutable] $::study {*}$args 2>@1} output]
    return [list $status $output]
}

# One printed figure, or "missing"
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return missing
    }
    return $value
}

proc near {value wanted tolerance} {
    return [expr {abs($value - $wanted) <= $tolerance}]
}

# Drop the lines of a log that match a pattern
proc without {text pattern} {
    return [join [lsearch -all -inline -not -regexp [split $text \n] $pattern] \n]
}

# Figures of the hand-written log

test post-figures {the drive-2 cell's hold, write and arcs are printed} {
    lassign [post $::log] status output
    list $status [figure $output c2_conv2_hold_qcrit_fC] [figure $output c2_conv2_write_ns] \
        [figure $output c2_conv_b_fall_ps] [figure $output maj3_2_a_fall_ps]
} {0 2.506 0.9 300 400}

test post-energy-own-load {the 20 fF column takes its own load's C V^2 off a rise} {
    # 1.8 V * (120 fC - 1 nA * 3.5 ns) - 20 fF * 1.8 V^2 = 151.1937 fJ
    # (with the base 10 fF it would be 183.5937 fJ)
    lassign [post $::log] status output
    list $status [near [figure $output c2_conv2_energy_rise_fJ] 151.1937 1e-3] \
        [near [figure $output c2_conv_energy_rise_fJ] 7.1937 1e-3]
} {0 1 1}

# Ratios: the greatest over the four arcs, wherever it lies

test ratio-size-later-arc {size ratio picks B rise, 230 ps over 220 ps} {
    lassign [post $::log] status output
    list $status [figure $output c2_conv2_size_ratio]
} {0 1.0455}

test ratio-size-earlier-arc {with the A and B rise delays swapped it picks A rise, 230 ps over 200 ps} {
    set text [string map {"c2_conv2 delay a_rise 1.8e-10" "c2_conv2 delay a_rise 2.3e-10"
                          "c2_conv2 delay b_rise 2.3e-10" "c2_conv2 delay b_rise 1.8e-10"} $::log]
    lassign [post $text] status output
    list $status [figure $output c2_conv2_size_ratio]
} {0 1.1500}

test ratio-maj3-later-arc {maj3 ratio picks B rise, 230 ps over 250 ps} {
    lassign [post $::log] status output
    list $status [figure $output c2_conv2_maj3_ratio]
} {0 0.9200}

test ratio-maj3-earlier-arc {with the A and B rise delays swapped it picks A rise, 230 ps over 300 ps} {
    set text [string map {"c2_conv2 delay a_rise 1.8e-10" "c2_conv2 delay a_rise 2.3e-10"
                          "c2_conv2 delay b_rise 2.3e-10" "c2_conv2 delay b_rise 1.8e-10"} $::log]
    lassign [post $text] status output
    list $status [figure $output c2_conv2_maj3_ratio]
} {0 0.7667}

test ratio-divisor-arc {a faster A fall of the divisor column moves the greatest there, 240 ps over 160 ps} {
    set text [string map {"c2_conv delay a_fall 3.0e-10" "c2_conv delay a_fall 1.6e-10"} $::log]
    lassign [post $text] status output
    list $status [figure $output c2_conv2_size_ratio]
} {0 1.5000}

# Missing and garbled logs fail

test missing-column {a log without the maj3_2 column fails} {
    lassign [post [without $::log {^study: maj3_2 }]] status output
    list $status [string match "*maj3_2*" $output] [figure $output c2_conv2_maj3_ratio]
} {1 1 missing}

test missing-divisor-column {a log without the c2_conv column fails} {
    lassign [post [without $::log {^study: c2_conv }]] status output
    list $status [string match "*c2_conv: not in the log*" $output]
} {1 1}

test missing-arc {a log without one arc of the drive-2 cell fails} {
    lassign [post [without $::log {^study: c2_conv2 delay b_fall }]] status output
    list $status [string match "*c2_conv2: no delay figure for b_fall*" $output]
} {1 1}

test missing-write {a log without one write case fails} {
    lassign [post [without $::log {^study: c2_conv2 write fall_b }]] status output
    list $status [string match "*no write figure for fall_b*" $output]
} {1 1}

test missing-hold {a log without one hold case fails} {
    lassign [post [without $::log {^study: c2_conv2 hold q0_a0b1 }]] status output
    list $status [string match "*no hold figure for q0_a0b1*" $output]
} {1 1}

test missing-load {a log without the 20 fF column's load line fails} {
    lassign [post [without $::log {^study: c2_conv2 load }]] status output
    list $status [string match "*c2_conv2: the log's load is 1e-14 F, not the column's 2e-14 F*" $output]
} {1 1}

test load-within {a load 0.5 ppm off the column's is the same load} {
    set text [string map {"c2_conv2 load 2e-14" "c2_conv2 load 2.000001e-14"} $::log]
    lindex [post $text] 0
} 0

test load-just-past {a load 1.5 ppm off the column's fails} {
    set text [string map {"c2_conv2 load 2e-14" "c2_conv2 load 2.000003e-14"} $::log]
    lindex [post $text] 0
} 1

test load-twice {a column whose load is reported twice fails} {
    set text [string map {"study: maj3_2 load 2e-14" "study: maj3_2 load 2e-14\nstudy: maj3_2 load 2e-14"} $::log]
    lassign [post $text] status output
    list $status [string match "*reported twice*" $output]
} {1 1}

test garbled-number {a delay that is not a number fails} {
    set text [string map {"c2_conv2 delay a_rise 1.8e-10" "c2_conv2 delay a_rise 1.8e-1O"} $::log]
    lassign [post $text] status output
    list $status [string match "*cannot read '1.8e-1O'*" $output]
} {1 1}

test garbled-load-line {a load line without its value fails} {
    set text [string map {"study: c2_conv2 load 2e-14" "study: c2_conv2 load"} $::log]
    lassign [post $text] status output
    list $status [string match "*garbled load line*" $output]
} {1 1}

test garbled-short-line {a supply line cut short fails} {
    set text [string map {"c2_conv2 supply a_fall -2.0e-14 -1.0e-9" "c2_conv2 supply a_fall -2.0e-14"} $::log]
    lassign [post $text] status output
    list $status [string match "*garbled study line*" $output]
} {1 1}

test garbled-unfinished {a log that stops before its end fails} {
    lassign [post [without $::log {^study: done}]] status output
    list $status [string match "*stops before the end*" $output]
} {1 1}

test garbled-ngspice-error {a log with an ngspice error fails} {
    lassign [post "$::log\nError: no such vector d_c2_conv2_a_rise\n"] status output
    list $status [string match "*ngspice: Error: no such vector*" $output]
} {1 1}

test garbled-empty {an empty log fails} {
    lindex [post ""] 0
} 1

test missing-log-file {a log file that does not exist fails} {
    lassign [study post --bench release --log [file join [temporaryDirectory] nokit.log]] status output
    list $status [string match "*nokit.log*" $output]
} {1 1}

# Columns and benches

test columns-release {the release columns and their load multiples} {
    lmap column [study::columns signoff release] {
        list [dict get $column name] [dict get $column subckt] [dict get $column load_factor]
    }
} {{c2_conv bacelle__c2_conv_1 1} {c2_conv2 bacelle__c2_conv_2 2} {maj3_2 study_maj3_2_rc_fed 2}}

test columns-release-pex {the release bench has no pex set} {
    list [catch {study::columns pex release} message] [string match "*known: signoff*" $message]
} {1 1}

test columns-unknown-bench {an unknown bench fails} {
    list [catch {study::columns signoff nokit} message] [string match "*unknown bench 'nokit'*" $message]
} {1 1}

test column-factor-zero {a load multiple of 0 fails} {
    catch {study::column c2_test bacelle__c2_test_1 qn delay 0}
} 1

test column-factor-text {a load multiple that is not a number fails} {
    catch {study::column c2_test bacelle__c2_test_1 qn delay two}
} 1

test deck-unknown-bench {the deck command refuses an unknown bench} {
    lassign [study deck --bench nokit --out [file join [temporaryDirectory] nokit.sp]] status output
    list $status [string match "*unknown bench 'nokit'*" $output]
} {1 1}

# Loads in the deck

set ::release_deck [study::deck [study::columns signoff release] "" "" 1e-14 release]

test deck-column-loads {each column's capacitors carry its own load} {
    set loads {}
    foreach line [split $::release_deck \n] {
        if {[regexp {^C(c2_conv2|c2_conv|maj3_2)_\S+ \S+ 0 (\S+)$} $line -> name value]} {
            dict lappend loads $name $value
        }
    }
    set loads
} {c2_conv 1e-14 c2_conv2 {2e-14 2e-14 2e-14} maj3_2 2e-14}

test deck-load-lines {the deck prints a load line for each column off the base load only} {
    regexp -all -inline -line {^echo "study: \S+ load \S+"$} $::release_deck
} {{echo "study: c2_conv2 load 2e-14"} {echo "study: maj3_2 load 2e-14"}}

test deck-load-scales {a base load of 15 fF puts 30 fF on the drive-2 column} {
    set deck [study::deck [study::columns signoff release] "" "" 1.5e-14 release]
    list [regexp -line {^Cc2_conv_delay q_c2_conv_delay 0 1.5e-14$} $deck] \
        [regexp -line {^Cc2_conv2_q1_a1b0 l_c2_conv2_q1_a1b0 0 3e-14$} $deck]
} {1 1}

test deck-release-reference {the release deck renames maj3_2 and feeds X back to C} -body {
    set out [file join [temporaryDirectory] release.sp]
    lassign [study deck --bench release --reference tests/cases/release/maj3_2_rc.spice --out $out] status output
    set text [read_text $out]
    file delete $out
    list $status [lindex [split $text \n] 0] [regexp -line {^\.subckt study_maj3_2_rc A B C } $text] \
        [regexp -line {^X0 A B Q VGND VNB VPB VPWR Q study_maj3_2_rc$} $text] \
        [regexp -line {^Xmaj3_2_delay .* study_maj3_2_rc_fed$} $text] [regexp {maj3_1} $text]
} -result {0 {bacelle C2 release bench} 1 1 1 0}

test reference-wrong-cell {a maj3_1 netlist given as the release reference fails} {
    set text [read_text [case_path release maj3_1_rc.spice]]
    list [catch {study::reference_text $text sky130_fd_sc_hd__maj3_2} message] \
        [string match "*one sky130_fd_sc_hd__maj3_2*" $message]
} {1 1}

test reference-not-kit {a reference that is not a kit cell name fails} {
    catch {study::reference_text [read_text [case_path release maj3_2_rc.spice]] nokit_maj3_2}
} 1

test run-missing-netlist {a run whose netlists folder lacks a cell fails before ngspice} {
    lassign [study run --bench release --conditions tt_027C_1v80 --netlists tests/cases/release \
                 --build [file join [temporaryDirectory] nokit_build]] status output
    list $status [string match "*cannot read*bacelle__c2_conv_1.spice*" $output] [string match "*started*" $output]
} {1 1 0}

# The study's own deck, from the reference case, equals the one written before
# the release bench was added (study.tcl deck at c632733)

test study-deck-unchanged {the study deck is byte for byte the one written before} {
    set out [file join [temporaryDirectory] study.sp]
    lassign [study deck --reference tests/cases/release/maj3_1_rc.spice --out $out] status output
    set text [read_text $out]
    file delete $out
    list $status [expr {$text eq [read_text [case_path release study_deck.sp]]}]
} {0 1}

# Hand-worked figures in ngspice. Each toy pulls Q through one resistor, so an arc
# takes ln 2 * R * C and a rising output takes C V^2 from the supply. The toys run
# at 1 ps steps, because their output current steps on within 1 ps and the bench's
# 20 ps limit lets the first step start it up to 6 ps early.

proc toy_figures {} {
    set columns {}
    foreach column [study::columns signoff release] toy {conv1 conv2 maj3} {
        dict set column subckt release_toy_$toy
        dict set column inner x1.qn
        lappend columns $column
    }
    set step $study::timed_step
    set study::timed_step 1p
    set deck [study::deck $columns ".param vdd=1.8\n.include \"[case_path release toys.sp]\"" "" 1e-14 release]
    set study::timed_step $step
    set dir [file join [temporaryDirectory] toys]
    file mkdir $dir
    flow::write_file [file join $dir deck.sp] $deck
    puts "running the release bench on the toy cells"
    set output [run_ngspice $dir deck.sp]
    file delete -force $dir
    lassign [post $output] status printed
    if {$status} {
        error "post failed on the toy run: $printed"
    }
    return $printed
}

set ::toy [toy_figures]

# ln 2 * R * C in ps
proc rc_delay {ohms farads} {
    return [expr {log(2) * $ohms * $farads * 1e12}]
}

test toy-delays {each arc takes ln 2 * R * C at the column's own load, within 2 ps} {
    set hand [dict create \
        c2_conv_a_rise_ps [rc_delay 20e3 10e-15] c2_conv_b_fall_ps [rc_delay 16e3 10e-15] \
        c2_conv2_a_rise_ps [rc_delay 12e3 20e-15] c2_conv2_b_fall_ps [rc_delay 10e3 20e-15] \
        maj3_2_b_rise_ps [rc_delay 20e3 20e-15] maj3_2_a_fall_ps [rc_delay 20e3 20e-15]]
    set misses {}
    dict for {name wanted} $hand {
        set value [figure $::toy $name]
        if {$value eq "missing" || ![near $value $wanted 2.0]} {
            lappend misses "$name $value, calculated [format %.1f $wanted]"
        }
    }
    set misses
} {}

test toy-energies {supply energy less the own load's C V^2 (32.4 fJ at 10 fF, 64.8 fJ at 20 fF) is within 1 fJ of zero} {
    set misses {}
    foreach name {c2_conv c2_conv2 maj3_2} {
        foreach edge {rise fall} {
            set value [figure $::toy ${name}_energy_${edge}_fJ]
            if {$value eq "missing" || ![near $value 0.0 1.0]} {
                lappend misses "${name}_energy_${edge}_fJ $value"
            }
        }
    }
    set misses
} {}

test toy-size-ratio {size ratio against the calculation: the fall arcs, 10 kOhm * 20 fF over 16 kOhm * 10 fF = 1.25} {
    near [figure $::toy c2_conv2_size_ratio] 1.25 0.02
} 1

test toy-maj3-ratio {maj3 ratio against the calculation: the rise arcs, 12 kOhm over 20 kOhm = 0.6} {
    near [figure $::toy c2_conv2_maj3_ratio] 0.6 0.01
} 1

# Second simulation of the drive-2 cell's sign-off netlist at tt. Its 20 fF column in a
# deck whose base load is 10 fF must give what a deck whose base load is 20 fF gives,
# and its rise must take 10 fF * V^2 more from the supply than a 10 fF column's.

proc cell_log {name columns load} {
    set netlist [file join $::project_root build extracted bacelle__c2_conv_2.spice]
    if {![file readable $netlist]} {
        error "cannot read $netlist (make views builds it)"
    }
    set setup [study::setup [flow::models] tt_027C_1v80 [list $netlist]]
    set dir [file join [temporaryDirectory] $name]
    file mkdir $dir
    flow::write_file [file join $dir deck.sp] [study::deck $columns $setup "" $load release]
    puts "running bacelle__c2_conv_2 at tt: $name"
    set output [run_ngspice $dir deck.sp]
    file delete -force $dir
    return [study::read_log $output]
}

proc cell_figures {} {
    set twice [study::column c2_conv2 bacelle__c2_conv_2 qn delay 2]
    set base [study::column c2_conv2_base bacelle__c2_conv_2 qn delay]
    set log [cell_log per_column [list $twice $base] 1e-14]
    set figures [dict create \
        twice [study::column_figures $log $twice] \
        base [study::column_figures $log $base] \
        vdd [dict get $log setup vdd]]
    set single [study::column c2_conv2 bacelle__c2_conv_2 qn delay]
    dict set figures single [study::column_figures [cell_log single_load [list $single] 2e-14] $single]
    return $figures
}

set ::cell [cell_figures]

test cell-second-simulation {the 20 fF column equals a deck at a 20 fF base load within 0.5 %} {
    set misses {}
    dict for {key value} [dict get $::cell twice] {
        set other [dict get $::cell single $key]
        if {abs($value - $other) > 0.005 * abs($other)} {
            lappend misses "$key $value against $other"
        }
    }
    set misses
} {}

test cell-energy-hand {the 20 fF rise takes 10 fF * V^2 (32.4 fJ at 1.8 V) more than the 10 fF one, within 10 %} {
    # Reported rise energies have each column's own load's C V^2 taken off, so add it back
    set vdd [dict get $::cell vdd]
    set twice [expr {[dict get $::cell twice energy_rise_fJ] + 20e-15 * $vdd * $vdd * 1e15}]
    set base [expr {[dict get $::cell base energy_rise_fJ] + 10e-15 * $vdd * $vdd * 1e15}]
    set hand [expr {10e-15 * $vdd * $vdd * 1e15}]
    if {abs(($twice - $base) - $hand) > 0.1 * $hand} {
        return "[format %.2f [expr {$twice - $base}]] fJ, calculated [format %.2f $hand] fJ"
    }
    return ok
} ok

finish
