#!/usr/bin/env tclsh
# Output stage drive bench

set bench [file dirname [file normalize [info script]]]
set top [file dirname $bench]
source [file join $bench studylib.tcl]

# Process, temperature and supply of each run
set conditions {
    tt {27 1.8}
    ss {125 1.6}
    sf {-40 1.6}
    fs {-40 1.6}
}
set measures {rise_kit rise_675 ratio}

proc fail {message} {
    puts stderr "drive: $message"
    exit 1
}

if {[llength $argv]} {
    puts stderr "usage: tclsh bench/drive.tcl"
    exit 1
}
if {[catch {flow::models} models]} {
    fail $models
}
if {[catch {flow::read_file [file join $bench output_drive.sp]} template]} {
    fail $template
}

# Write one run folder per condition
set build [file join $top build drive]
set runs {}
dict for {process condition} $conditions {
    lassign $condition temperature vdd
    set folder [file join $build $process]
    file delete -force $folder
    study::write_text [file join $folder deck.sp] [string map [list @MODELS@ $models @PROCESS@ $process \
        @TEMP@ $temperature @VDD@ $vdd] $template]
    lappend runs [dict create name $process folder $folder command {ngspice -b deck.sp} \
                      log ngspice.log statuses 0]
}
dict for {name problem} [study::run_all $runs 2 drive] {
    fail "$name: $problem"
}

# Print each condition's measures, or fail on one that is missing
dict for {process condition} $conditions {
    lassign $condition temperature vdd
    set path [file join $build $process ngspice.log]
    set text [flow::read_file $path]
    puts "== $process, $temperature C, $vdd V"
    foreach measure $measures {
        if {![regexp -line "^$measure\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            fail "$process: no value for $measure in [flow::shown $path]"
        }
        puts [format "%-9s = %s" $measure $value]
    }
}
