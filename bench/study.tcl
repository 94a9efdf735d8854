#!/usr/bin/env tclsh
# C2 study bench

set bench [file dirname [file normalize [info script]]]
set top [file dirname $bench]
source [file join $bench studylib.tcl]

set conditions $flow::conditions

proc usage {{status 1}} {
    puts stderr "usage: tclsh bench/study.tcl deck \[--bench study|release|reset\] \[--out FILE\] \[--reference NETLISTS\]
       tclsh bench/study.tcl post \[--bench study|release|reset\] \[--log FILE\]
       tclsh bench/study.tcl run \[--bench study|release|reset\] \[--set signoff|pex\] \[--conditions LIST|study|pex|sweep\]
                                 \[--jobs N\] \[--build DIR\] \[--load FARADS\] \[--netlists DIR\]
The release and reset benches have the signoff set only. --reference lists one RC
netlist for each kit cell of the bench. --netlists replaces the set's own folder of
cell netlists (build/extracted or build/pex)."
    exit $status
}

proc fail {message} {
    puts stderr "study: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {flow::read_file $path} text]} {
        fail $text
    }
    return $text
}

# Read options over their defaults
proc options {arguments defaults} {
    if {[catch {flow::options $arguments $defaults} option]} {
        if {$option eq "help"} {
            usage 0
        }
        puts stderr "study: $option"
        usage
    }
    return $option
}

# Load in farads, a positive number
proc load_value {text} {
    if {![string is double -strict $text] || $text <= 0 || $text > 1e-12} {
        fail "--load must be in farads, above 0 and at most 1e-12"
    }
    return $text
}

# A bench's entry, or fail
proc bench_entry {name} {
    if {[catch {study::bench $name} entry]} {
        fail $entry
    }
    return $entry
}

# The RC netlists of a bench's kit cells, each renamed; paths default to build/pex
proc reference_text {bench {paths {}}} {
    global top
    if {![llength $paths]} {
        set paths [lmap cell [study::kit $bench] {file join build pex $cell.spice}]
    }
    if {[catch {study::kit_text $bench [lmap path $paths {file join $top $path}]} text]} {
        fail $text
    }
    return $text
}

# The figures of every column of one log, or fail
proc log_figures {text columns} {
    if {[catch {study::read_log $text} log]} {
        fail $log
    }
    set all [dict create]
    foreach column $columns {
        if {[catch {study::column_figures $log $column} figures]} {
            fail $figures
        }
        dict set all [dict get $column name] $figures
    }
    return $all
}

# Each ratio of a bench, as figure and value, from the figures of every column
proc ratios {all bench} {
    set values [dict create]
    foreach {figure name divisor} [study::ratios $bench] {
        foreach column [list $name $divisor] {
            if {![dict exists $all $column]} {
                fail "$figure: no column $column"
            }
        }
        if {[catch {study::delay_ratio [dict get $all $name] [dict get $all $divisor]} ratio]} {
            fail "$figure: $ratio"
        }
        dict set values $figure [lindex $ratio 0]
    }
    return $values
}

set arguments [lassign $argv command]
switch -- $command {
    deck {
        # Deck for signoff, which supplies models, corner and the listed and kit cells
        array set option [options $arguments {bench study out "" reference "" load 1e-14}]
        set entry [bench_entry $option(bench)]
        if {$option(out) eq ""} {
            set option(out) [dict get $entry deck]
        }
        set text [study::deck [study::columns signoff $option(bench)] {} \
                      [reference_text $option(bench) $option(reference)] [load_value $option(load)] \
                      $option(bench)]
        flow::write_text [file join $top $option(out)] $text
        puts "study: wrote $option(out)"
    }
    post {
        # Figures for signoff from the run's log
        set default_log ""
        if {[info exists env(SIGNOFF_DIR)]} {
            set default_log [file join $env(SIGNOFF_DIR) run.log]
        }
        array set option [options $arguments [list bench study log $default_log]]
        bench_entry $option(bench)
        if {$option(log) eq ""} {
            fail "post needs --log or SIGNOFF_DIR"
        }
        set columns [study::columns signoff $option(bench)]
        set all [log_figures [read_file $option(log)] $columns]
        dict for {name figures} $all {
            dict for {figure value} $figures {
                if {$value eq "never"} {
                    puts "study: $name $figure: Q never reached its rail"
                } else {
                    puts [format "%s_%s = %.6g" $name $figure $value]
                }
            }
        }

        # Each greatest ratio of a column's arc to the same arc of another
        dict for {figure ratio} [ratios $all $option(bench)] {
            puts [format "%s = %.4f" $figure $ratio]
        }
    }
    run {
        array set option [options $arguments {
            bench study set signoff conditions study jobs 2 build "" load 1e-14 netlists ""
        }]
        set entry [bench_entry $option(bench)]
        set reference [dict get $entry reference]
        if {$option(build) eq ""} {
            set option(build) [dict get $entry build]
        }
        if {![string is integer -strict $option(jobs)] || $option(jobs) < 1 || $option(jobs) > 8} {
            fail "--jobs must be 1 to 8"
        }
        if {[catch {flow::condition_list $option(conditions)} chosen]} {
            fail "$chosen (known: [dict keys $conditions])"
        }
        if {[catch {study::columns $option(set) $option(bench)} columns]} {
            fail $columns
        }
        set load [load_value $option(load)]
        if {[catch {flow::models} models]} {
            fail $models
        }

        # Netlists of the set: every column's cell, then the reference as signoff extracts it
        # for the C-only column
        set folder [file join $top build [expr {$option(set) eq "pex" ? "pex" : "extracted"}]]
        if {$option(netlists) ne ""} {
            set folder [file join $top $option(netlists)]
        }
        set includes {}
        set subckts {}
        foreach column $columns {
            set subckt [dict get $column subckt]
            lappend subckts $subckt
            if {[string match bacelle__* $subckt]} {
                lappend includes [file join $folder $subckt.spice]
            }
        }
        foreach cell [study::held_cells $option(bench)] {
            lappend includes [file join $folder $cell.spice]
        }
        if {"study_maj3_fed" in $subckts} {
            lappend includes [file join $top build extracted $reference.spice]
        }
        foreach path $includes {
            if {![file readable $path]} {
                fail "cannot read $path (make views builds it)"
            }
        }
        set reference_rc [reference_text $option(bench)]


        # Write one run folder per condition
        set build [file join $top $option(build) $option(set)]
        set runs {}
        foreach condition $chosen {
            set setup [study::setup $models $condition $includes]
            set folder [file join $build $condition]
            file delete -force $folder
            flow::write_text [file join $folder deck.sp] \
                [study::deck $columns $setup $reference_rc $load $option(bench)]
            lappend runs $condition $folder
        }

        # Run ngspice, a few conditions at a time
        dict for {condition problem} [flow::run_all [flow::deck_runs $runs] $option(jobs) study] {
            fail "$condition: $problem"
        }

        # Collect the figures and ratios of every condition
        set results [dict create]
        set ratio_results [dict create]
        foreach {condition folder} $runs {
            set path [file join $folder ngspice.log]
            if {[catch {study::read_log [read_file $path]} log]} {
                fail "$condition: $log"
            }
            foreach column $columns {
                if {[catch {study::column_figures $log $column} figures]} {
                    fail "$condition: $figures (log $path)"
                }
                dict set results $condition [dict get $column name] $figures
            }
            dict set ratio_results $condition [ratios [dict get $results $condition] $option(bench)]
        }
        set loads [dict create]
        foreach column $columns {
            dict set loads [dict get $column name] [study::column_load $column $load]
        }
        # Name the run: its command and the commit it ran at
        lassign [flow::commit $top {doc/study.rst doc/sweep.rst}] commit dirty
        set record [dict create \
            command [concat tclsh bench/study.tcl run $arguments] \
            commit $commit dirty $dirty bench $option(bench) set $option(set) load $load loads $loads \
            results $results ratios $ratio_results]
        set header "# Written by bench/study.tcl run: the command, its commit, and dicts of figures\
            per condition and column and of ratios per condition"
        flow::write_text [file join $build figures.tcl] "$header\n$record\n"

        # Print one table per condition
        foreach condition $chosen {
            puts "\n$condition ($option(set) netlists)"
            puts [format "%-11s %8s %8s %8s %8s %9s %9s %8s %8s" column a_rise a_fall b_rise b_fall \
                      e_rise_fJ e_fall_fJ write_ns qcrit_fC]
            foreach column $columns {
                set name [dict get $column name]
                set figures [dict get $results $condition $name]
                set row [list $name]
                foreach key {a_rise_ps a_fall_ps b_rise_ps b_fall_ps energy_rise_fJ energy_fall_fJ} {
                    lappend row [expr {[dict exists $figures $key] ? [format %.1f [dict get $figures $key]] : "-"}]
                }
                foreach key {write_ns hold_qcrit_fC} {
                    if {![dict exists $figures $key]} {
                        lappend row -
                    } elseif {[dict get $figures $key] eq "never"} {
                        lappend row never
                    } else {
                        lappend row [format %.3f [dict get $figures $key]]
                    }
                }
                puts [format "%-11s %8s %8s %8s %8s %9s %9s %8s %8s" {*}$row]
            }
            dict for {figure ratio} [dict get $ratio_results $condition] {
                puts [format "%s = %.4f" $figure $ratio]
            }
        }
        puts "\nstudy: figures in [file join $option(build) $option(set) figures.tcl]"
    }
    default {
        usage
    }
}
