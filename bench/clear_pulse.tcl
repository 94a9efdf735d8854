#!/usr/bin/env tclsh
# RESET_B pulse width bench

set bench [file dirname [file normalize [info script]]]
set top [file dirname $bench]
source [file join $bench clear_pulselib.tcl]

proc usage {{status 1}} {
    puts stderr "usage: tclsh bench/clear_pulse.tcl --signoff
       tclsh bench/clear_pulse.tcl run \[--conditions LIST\] \[--netlists DIR\] \[--jobs N\] \[--libs DIR\]
       tclsh bench/clear_pulse.tcl search \[--conditions LIST\] \[--loads PF,PF\] \[--netlists DIR\] \[--jobs N\] \[--libs DIR\]
run applies each Liberty's RESET_B min_pulse_width, plus 5 % or at least 2 ps, at every
Q load up to max_capacitance, and exits 2 when a pulse leaves Q high. search finds the
least pulse that clears Q at each transition of the table. --netlists is the folder of
the reset cell's netlist (build/extracted), --libs the folder of the Liberty files (lib)."
    exit $status
}

proc fail {message} {
    puts stderr "clear_pulse: $message"
    exit 1
}

# Read options over their defaults
proc options {arguments defaults} {
    if {[catch {flow::options $arguments $defaults} option]} {
        if {$option eq "help"} {
            usage 0
        }
        puts stderr "clear_pulse: $option"
        usage
    }
    return $option
}

# Checked options shared by run and search: conditions, jobs and the cell's netlist
proc common {option} {
    global top
    if {![string is integer -strict [dict get $option jobs]] || [dict get $option jobs] < 1 || [dict get $option jobs] > 8} {
        fail "--jobs must be 1 to 8"
    }
    if {[catch {flow::condition_list [dict get $option conditions]} chosen]} {
        fail "$chosen (known: [dict keys $flow::conditions])"
    }
    set netlist [file join $top [dict get $option netlists] $clear_pulse::cell.spice]
    if {![file readable $netlist]} {
        fail "cannot read $netlist"
    }
    if {[catch {clear_pulse::check_ports $netlist} message]} {
        fail $message
    }
    if {[catch {flow::models} models]} {
        fail $models
    }
    return [list $chosen $netlist $models]
}

# Liberty figures of a condition, checked against its supply and temperature, or fail
proc liberty {folder condition vdd temperature} {
    global top
    set path [file join $top $folder bacelle__$condition.lib]
    if {[catch {
        set figures [clear_pulse::liberty_figures $path]
        clear_pulse::check_condition $figures $vdd $temperature
    } message]} {
        fail $message
    }
    return $figures
}

# Run ngspice in each folder, a few at a time, and return each log read
proc simulate {runs jobs} {
    dict for {name problem} [flow::run_all [flow::deck_runs $runs] $jobs clear_pulse] {
        fail "$name: $problem"
    }
    set logs [dict create]
    foreach {name folder} $runs {
        set path [file join $folder ngspice.log]
        if {[catch {clear_pulse::read_log [flow::read_file $path]} log]} {
            fail "[flow::shown $path]: $log"
        }
        dict set logs $name $log
    }
    return $logs
}

# Results of a check log, or fail
proc judged {log cases vdd where} {
    if {[catch {clear_pulse::judge $log $cases $vdd} results]} {
        fail "$where: $results"
    }
    return $results
}

set arguments [lassign $argv command]
switch -- $command {
    --signoff {
        # Take the condition, models and netlist from a signoff [[bench]] run
        if {[llength $arguments]} {
            fail "--signoff takes its netlist and condition from signoff"
        }
        foreach name {HEADER NETLIST DIR CORNER PROCESS TEMP VDD} {
            if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
                fail "--signoff needs SIGNOFF_$name"
            }
        }
        set vdd $env(SIGNOFF_VDD)
        set temperature $env(SIGNOFF_TEMP)
        if {![string is double -strict $vdd] || ![string is double -strict $temperature]} {
            fail "SIGNOFF_VDD and SIGNOFF_TEMP must be numbers"
        }
        set corner $env(SIGNOFF_CORNER)

        # Check the netlist's cell at every corner, then judge nothing where the library has
        # no Liberty, but never miss one of its own corners
        if {[catch {clear_pulse::check_ports $env(SIGNOFF_NETLIST)} message]} {
            fail $message
        }
        set path [file join $top lib bacelle__$corner.lib]
        if {![file exists $path]} {
            if {$corner in $flow::liberty_corners} {
                fail "cannot read [flow::shown $path], a Liberty corner's file"
            }
            puts "clear_pulse: no Liberty at $corner ([flow::shown $path]), so nothing is judged there"
            exit 0
        }
        set figures [liberty lib $corner $vdd $temperature]

        set cases [clear_pulse::plan $figures]
        set setup ".include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\""
        set folder [file join $env(SIGNOFF_DIR) clear_pulse]
        file delete -force $folder
        flow::write_text [file join $folder deck.sp] [clear_pulse::deck $cases $setup]
        set log [dict get [simulate [list $corner $folder] 1] $corner]
        set results [judged $log $cases $vdd $corner]

        set failed [clear_pulse::failed $results]
        foreach result $failed {
            puts [clear_pulse::fail_line $result]
        }
        puts "$clear_pulse::figure = [llength $failed]"
        puts "clear_pulse: [llength $results] cases from [flow::shown $path], log in [file join $folder ngspice.log]"
    }
    run {
        set defaults [list conditions [join $flow::liberty_corners ,] netlists build/extracted jobs 2 libs lib]
        set option [options $arguments $defaults]
        lassign [common $option] chosen netlist models

        # Write one run folder per condition
        set build [file join $top $clear_pulse::build]
        set runs {}
        set plans [dict create]
        foreach condition $chosen {
            lassign [flow::condition $condition] process temperature vdd
            set figures [liberty [dict get $option libs] $condition $vdd $temperature]
            set cases [clear_pulse::plan $figures]
            dict set plans $condition [dict create figures $figures cases $cases]
            set folder [file join $build $condition]
            file delete -force $folder
            flow::write_text [file join $folder deck.sp] \
                [clear_pulse::deck $cases [study::setup $models $condition [list $netlist]]]
            lappend runs $condition $folder
        }
        set logs [simulate $runs [dict get $option jobs]]

        # Print every case and the failed count of each condition
        set counts [dict create]
        set record [dict create]
        foreach condition $chosen {
            set vdd [lindex [flow::condition $condition] 2]
            set figures [dict get $plans $condition figures]
            set results [judged [dict get $logs $condition] [dict get $plans $condition cases] $vdd $condition]
            set failed [clear_pulse::failed $results]
            dict set counts $condition [llength $failed]
            puts "\n$condition ([flow::condition_text $condition], [flow::shown [dict get $figures path]],\
                [dict get $option netlists])"
            puts [format "%-5s %2s %9s %9s %9s %9s %8s %8s  %s" state k trans_ns load_fF table_ps width_ps \
                      before_V after_V verdict]
            foreach result $results {
                puts [format "%-5s %2d %9.6g %9.6g %9.1f %9.1f %8.4f %8.4f  %s" [dict get $result state] \
                          [dict get $result k] [dict get $result transition] [expr {[dict get $result load] * 1e3}] \
                          [expr {[dict get $result table] * 1e3}] [expr {[dict get $result width] * 1e3}] \
                          [dict get $result before] [dict get $result after] \
                          [expr {[dict get $result failed] ? "fail" : "pass"}]]
            }
            foreach result $failed {
                puts [clear_pulse::fail_line $result]
            }
            puts "$condition: $clear_pulse::figure = [llength $failed] of [llength $results]"
            dict set record $condition [dict create fails [llength $failed] cases [llength $results] \
                failed [lmap result $failed {dict filter $result key state k transition load table width after}] \
                seconds $flow::seconds($condition)]
        }

        # Name the run: its command and the commit it ran at
        lassign [flow::commit $top] commit dirty
        set header "# Written by bench/clear_pulse.tcl run: the command, its commit, and the failed cases per condition"
        set entry [dict create command [concat tclsh bench/clear_pulse.tcl run $arguments] commit $commit \
                       dirty $dirty netlists [dict get $option netlists] results $record]
        flow::write_text [file join $build figures.tcl] "$header\n$entry\n"
        puts "\nclear_pulse: figures in [file join $clear_pulse::build figures.tcl]"
        dict for {condition count} $counts {
            if {$count} {
                exit 2
            }
        }
    }
    search {
        set defaults [list conditions [join $flow::liberty_corners ,] loads "" netlists build/extracted jobs 2 libs lib]
        set option [options $arguments $defaults]
        lassign [common $option] chosen netlist models
        set given [split [dict get $option loads] ,]
        foreach load $given {
            if {![string is double -strict $load] || !($load > 0)} {
                fail "--loads takes positive loads in pF, not '$load'"
            }
        }

        # Write one search folder per condition
        set build [file join $top $clear_pulse::build search]
        set runs {}
        set plans [dict create]
        foreach condition $chosen {
            lassign [flow::condition $condition] process temperature vdd
            set figures [liberty [dict get $option libs] $condition $vdd $temperature]
            set loads $given
            if {![llength $loads]} {
                set loads [list 0.0005 [dict get $figures max_capacitance]]
            }
            set searches [clear_pulse::searches $figures $loads]
            dict set plans $condition [dict create figures $figures searches $searches loads $loads]
            set folder [file join $build $condition]
            file delete -force $folder
            flow::write_text [file join $folder deck.sp] \
                [clear_pulse::search_deck $searches [study::setup $models $condition [list $netlist]] $vdd]
            lappend runs $condition $folder
        }
        set logs [simulate $runs [dict get $option jobs]]

        # Print every search, then the greatest state at each transition and load
        foreach condition $chosen {
            set vdd [lindex [flow::condition $condition] 2]
            set plan [dict get $plans $condition]
            set searches [dict get $plan searches]
            if {[catch {clear_pulse::search_widths [dict get $logs $condition] $searches $vdd} widths]} {
                fail "$condition: $widths"
            }
            puts "\n$condition ([flow::condition_text $condition], [dict get $option netlists]):\
                least RESET_B pulse that clears Q, ps"
            puts [format "%-5s %2s %9s %9s %9s" state k trans_ns load_fF width_ps]
            set greatest [dict create]
            dict for {name search} $searches {
                set width [dict get $widths $name]
                puts [format "%-5s %2d %9.6g %9.6g %9.1f" [dict get $search state] [dict get $search k] \
                          [dict get $search transition] [expr {[dict get $search load] * 1e3}] $width]
                dict set greatest [list [dict get $search k] [dict get $search l]] [dict get $search state] $width
            }
            puts "\n$condition: greatest of both states against the Liberty's table"
            puts [format "%2s %9s %9s %9s %-5s %9s %9s" k trans_ns load_fF width_ps from table_ps applied_ps]
            set transitions [dict get $plan figures transitions]
            set table [dict get $plan figures widths]
            dict for {key candidates} $greatest {
                lassign $key k l
                set worst [char::slowest $candidates]
                puts [format "%2d %9.6g %9.6g %9.1f %-5s %9.1f %9.1f" $k [lindex $transitions $k] \
                          [expr {[lindex [dict get $plan loads] $l] * 1e3}] [dict get $worst value] [dict get $worst name] \
                          [expr {[lindex $table $k] * 1e3}] [expr {[clear_pulse::applied [lindex $table $k]] * 1e3}]]
            }
        }
    }
    -h - --help {
        usage 0
    }
    default {
        usage
    }
}
