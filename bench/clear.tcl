#!/usr/bin/env tclsh
# Reset bench

set bench [file dirname [file normalize [info script]]]
set top [file dirname $bench]
source [file join $bench clearlib.tcl]

proc usage {{status 1}} {
    puts stderr "usage: tclsh bench/clear.tcl deck \[--out FILE\] \[--references DIR\]
       tclsh bench/clear.tcl post \[--log FILE\]
       tclsh bench/clear.tcl run \[--conditions LIST|study\] \[--jobs N\] \[--netlists DIR\]
--references is the folder of the kit's RC netlists (build/pex), --netlists the folder
of the reset cell's netlist (build/extracted, or build/schematic before the layout)."
    exit $status
}

proc fail {message} {
    puts stderr "clear: $message"
    exit 1
}

# Read options over their defaults
proc options {arguments defaults} {
    if {[catch {flow::options $arguments $defaults} option]} {
        if {$option eq "help"} {
            usage 0
        }
        puts stderr "clear: $option"
        usage
    }
    return $option
}

# The kit construction's renamed RC netlists, or fail
proc references {folder} {
    if {[catch {clear::reference_text $folder} text]} {
        fail $text
    }
    return $text
}

# A log read whole, or fail
proc read_log {path} {
    if {[catch {clear::read_log [flow::read_file $path]} log]} {
        fail "$path: $log"
    }
    return $log
}

# Figures and failed checks of every column of a log, or fail
proc column_results {log where} {
    set results [dict create]
    foreach name [dict keys $clear::columns] {
        if {[catch {dict create figures [clear::figures $log $name] failed [clear::failures $log $name]} result]} {
            fail "$where$result"
        }
        dict set results $name $result
    }
    return $results
}

# A figure as the table shows it
proc shown {value format} {
    if {$value eq "never"} {
        return never
    }
    return [format $format $value]
}

set arguments [lassign $argv command]
switch -- $command {
    deck {
        # Write the deck for signoff, which supplies models, corner and the reset cell
        array set option [options $arguments [list out $clear::deck references build/pex]]
        set text [clear::deck $clear::columns "" [references [file join $top $option(references)]]]
        flow::write_text [file join $top $option(out)] $text
        puts "clear: wrote $option(out)"
    }
    post {
        # Print figures for signoff from the run's log
        set default_log ""
        if {[info exists env(SIGNOFF_DIR)]} {
            set default_log [file join $env(SIGNOFF_DIR) run.log]
        }
        array set option [options $arguments [list log $default_log]]
        if {$option(log) eq ""} {
            fail "post needs --log or SIGNOFF_DIR"
        }
        set results [column_results [read_log $option(log)] ""]
        dict for {name result} $results {
            foreach message [dict get $result failed] {
                puts "clear: failed check $message"
            }
            set figures [dict get $result figures]
            foreach figure [clear::figure_names] {
                set value [dict get $figures $figure]
                if {$value eq "never"} {
                    puts "clear: ${name}_$figure: Q never got there"
                } elseif {$figure eq "fails"} {
                    puts "${name}_fails = $value"
                } else {
                    puts [format "%s_%s = %.6g" $name $figure $value]
                }
            }
            puts "clear: ${name}_clear_ps is from [dict get $figures clear_from]"
        }
    }
    run {
        array set option [options $arguments {conditions study jobs 2 netlists build/extracted}]
        if {![string is integer -strict $option(jobs)] || $option(jobs) < 1 || $option(jobs) > 8} {
            fail "--jobs must be 1 to 8"
        }
        if {[catch {flow::condition_list $option(conditions)} chosen]} {
            fail "$chosen (known: [dict keys $flow::conditions])"
        }
        if {[catch {flow::models} models]} {
            fail $models
        }

        # Take the reset cell from the netlists folder, and the kit construction from the flow's pex step
        set netlist [file join $top $option(netlists) $clear::cell.spice]
        if {![file readable $netlist]} {
            fail "cannot read $netlist"
        }
        set references [references [file join $top build pex]]

        # Write one run folder per condition
        set build [file join $top $clear::build signoff]
        set runs {}
        foreach condition $chosen {
            set folder [file join $build $condition]
            file delete -force $folder
            flow::write_text [file join $folder deck.sp] \
                [clear::deck $clear::columns [study::setup $models $condition [list $netlist]] $references]
            lappend runs $condition $folder
        }

        # Run ngspice, a few conditions at a time
        dict for {condition problem} [flow::run_all [flow::deck_runs $runs] $option(jobs) clear] {
            fail "$condition: $problem"
        }

        # Collect the figures of every condition
        set results [dict create]
        foreach {condition folder} $runs {
            set path [file join $folder ngspice.log]
            dict set results $condition [column_results [read_log $path] "$condition: "]
        }

        # Name the run: its command and the commit it ran at
        lassign [flow::commit $top] commit dirty
        set record [dict create \
            command [concat tclsh bench/clear.tcl run $arguments] \
            commit $commit dirty $dirty netlists $option(netlists) load $clear::load results $results]
        set header "# Written by bench/clear.tcl run: the command, its commit, and a dict of figures\
            and failed checks per condition and column"
        flow::write_text [file join $build figures.tcl] "$header\n$record\n"

        # Print one table per condition
        foreach condition $chosen {
            puts "\n$condition ([flow::condition_text $condition], $option(netlists))"
            puts [format "%-10s %5s %9s %-8s %9s %9s %9s %9s" column fails clear_ps from pulse_ps \
                      clear_fJ hs_rise hs_fall]
            dict for {name result} [dict get $results $condition] {
                set figures [dict get $result figures]
                puts [format "%-10s %5d %9s %-8s %9s %9s %9s %9s" $name [dict get $figures fails] \
                          [shown [dict get $figures clear_ps] %.1f] [dict get $figures clear_from] \
                          [shown [dict get $figures pulse_ps] %.1f] \
                          [shown [dict get $figures clear_energy_fJ] %.2f] \
                          [shown [dict get $figures handshake_rise_ps] %.1f] \
                          [shown [dict get $figures handshake_fall_ps] %.1f]]
            }
            dict for {name result} [dict get $results $condition] {
                foreach message [dict get $result failed] {
                    puts "failed check $message"
                }
            }
        }
        puts "\nclear: figures in [file join $clear::build signoff figures.tcl]"
    }
    default {
        usage
    }
}
