#!/usr/bin/env tclsh
# C2 characteriser

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
source [file join $here charlib.tcl]

proc usage {{status 1}} {
    puts stderr "usage: tclsh char/characterise.tcl \[--corners LIST\] \[--cells LIST\] \[--jobs N\]
                                     \[--build DIR\] \[--netlists DIR\] \[--sequence plain|histories\]"
    exit $status
}

proc fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

if {[catch {flow::options $argv [dict create corners $char::corners cells $char::cells jobs 2 \
        build [file join $top build lib] netlists [file join $top build extracted] sequence plain]} option]} {
    if {$option eq "help"} {
        usage 0
    }
    puts stderr "characterise: $option"
    usage
}
set jobs [dict get $option jobs]
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "--jobs must be a whole number of at least 1"
}
if {![dict exists $char::kinds c2 sequences [dict get $option sequence]]} {
    fail "unknown sequence '[dict get $option sequence]'"
}
set char::sequence [dict get $option sequence]
set build [file normalize [dict get $option build]]
set corners [dict get $option corners]
set cells [dict get $option cells]
foreach corner $corners {
    if {[catch {char::grid $corner} message]} {
        fail $message
    }
}
foreach cell $cells {
    if {$cell ni $char::cells} {
        fail "unknown cell '$cell' (known: [join $char::cells {, }])"
    }
}
if {[catch {flow::models} models]} {
    fail $models
}
set netlists {}
set kinds {}
foreach cell $cells {
    if {[catch {char::kind $cell} kind]} {
        fail $kind
    }
    dict set kinds $cell $kind
    set path [file normalize [file join [dict get $option netlists] $cell.spice]]
    if {![file readable $path]} {
        fail "cannot read $path; make extracted writes it"
    }
    dict set netlists $cell $path
}

# Write decks: one timing session per cell and corner, one pulse session per cell and
# corner where the cell has a pulsed input, one leakage session per corner
proc write_deck {folder name text} {
    file delete -force $folder
    flow::write_text [file join $folder $name] $text
}

set runs {}
foreach corner $corners {
    set folder [file join $build $corner leakage]
    write_deck $folder leakage.sp [char::leakage_deck $cells $corner [dict values $netlists] $models $kinds]
    lappend runs [dict create name $corner/leakage folder $folder \
                      command {ngspice -b leakage.sp} log leakage.log statuses {}]
    set timings {}
    foreach cell $cells {
        set kind [dict get $kinds $cell]
        set folder [file join $build $corner $cell]
        write_deck $folder timing.sp [char::timing_deck $cell $corner [dict get $netlists $cell] $models $kind]
        lappend timings [dict create name $corner/$cell folder $folder \
                             command {ngspice -b timing.sp} log timing.log statuses {}]

        # Put the pulse sessions ahead of the timing ones, because they take longest
        if {[llength [char::pulse_keys $kind]]} {
            set folder [file join $build $corner $cell pulse]
            write_deck $folder pulse.sp [char::pulse_deck $cell $corner [dict get $netlists $cell] $models $kind]
            lappend runs [dict create name $corner/$cell/pulse folder $folder \
                              command {ngspice -b pulse.sp} log pulse.log statuses {}]
        }
    }
    lappend runs {*}$timings
}

# Run the longest sessions first: the slow corner's, then the rest
set ordered [concat [lsearch -all -inline -glob $runs "*name $flow::slow/bacelle*"] \
                 [lsearch -all -inline -not -glob $runs "*name $flow::slow/bacelle*"]]
set started [clock milliseconds]
set problems [flow::run_all $ordered $jobs characterise]
if {[dict size $problems]} {
    dict for {name problem} $problems {
        puts stderr "characterise: $name: $problem"
    }
    fail "[dict size $problems] of [llength $runs] runs failed"
}
puts [format "characterise: %d runs in %.0f s with %d at once" [llength $runs] \
          [expr {([clock milliseconds] - $started) / 1000.0}] $jobs]

# Read every log and write one library per corner
foreach corner $corners {
    set path [file join $build $corner leakage leakage.log]
    if {[catch {char::read_log [flow::read_file $path]} leakage_log]} {
        fail "$path: $leakage_log"
    }
    set parts [dict create]
    foreach cell $cells {
        set path [file join $build $corner $cell timing.log]
        if {[catch {
            set log [char::read_log [flow::read_file $path]]
            set kind [dict get $kinds $cell]
            set figures [char::cell_tables $log $corner $kind]
            if {[llength [char::pulse_keys $kind]]} {
                set path [file join $build $corner $cell pulse pulse.log]
                set pulse_log [char::read_log [flow::read_file $path]]
                dict set figures pulses [char::pulse_tables $pulse_log $corner $kind]
            }
            dict set parts $cell [list $figures [char::leakage $leakage_log $cell $corner $kind]]
        } message]} {
            fail "$path: $message"
        }
    }
    if {[catch {char::library_text $corner $parts} text]} {
        fail "$corner: $text"
    }
    set out [file join $build bacelle__$corner.lib]
    flow::write_text $out $text
    puts "characterise: wrote $out"
}
