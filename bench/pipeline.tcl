#!/usr/bin/env tclsh
# Pipeline bench

source [file join [file dirname [file normalize [info script]]] .. flow corners.tcl]
source [file join [file dirname [file normalize [info script]]] .. flow jobs.tcl]

namespace eval pipeline {
    variable top [file dirname [file dirname [file normalize [info script]]]]
    variable corner $flow::typical

    # Each stage clears through a nor2 of reset on its acknowledge, or through its own
    # RESET_B on the inverted reset, with a plain inverter as its acknowledge
    variable stages {
        1 bacelle__c2_weak_1 ack_out acknowledge
        2 bacelle__c2_conv_1 stage_2 acknowledge
        3 bacelle__c2_sym_1 stage_3 acknowledge
        4 bacelle__c2_conv_reset_1 stage_4 pin
        5 bacelle__c2_conv_2 req_out acknowledge
    }
    variable nor sky130_fd_sc_hd__nor2_1
    variable inverter sky130_fd_sc_hd__inv_1

    # Timing in ns. Levels are judged at the settle time with reset still high. Reset
    # then falls, and no stage may rise before req_in does. The token must reach both
    # ends within the bound.
    variable settle 10.0
    variable release 11.0
    variable request 13.0
    variable ramp 0.1
    variable bound 10.0
    variable answer 1.0
    variable step 0.02

    # The start states are shared among this many ngspice sessions, run at once. One
    # session of all 32 copies takes about 290 s on one core.
    variable sessions 2

    # Levels as fractions of the supply
    variable clear_level 0.1
    variable reach_level 0.9
    variable delay_level 0.5
}

# Stage outputs in pipeline order
proc pipeline::outputs {} {
    variable stages
    return [lmap {stage cell output clear} $stages {set output}]
}

# Kit cells that the stages use
proc pipeline::kit_cells {} {
    variable nor
    variable inverter
    return [list $nor $inverter]
}

# Start states as tags, one bit per stage output
proc pipeline::states {} {
    set count [llength [outputs]]
    set tags {}
    for {set value 0} {$value < (1 << $count)} {incr value} {
        lappend tags s[format %0*b $count $value]
    }
    return $tags
}

# Start states in one share for each session
proc pipeline::shares {} {
    variable sessions
    set tags [states]
    set size [expr {([llength $tags] + $sessions - 1) / $sessions}]
    set shares {}
    for {set first 0} {$first < [llength $tags]} {incr first $size} {
        lappend shares [lrange $tags $first [expr {$first + $size - 1}]]
    }
    return $shares
}

proc pipeline::ns {value} {
    return [format %.6gn $value]
}

# One copy of the pipeline with its start state and its right end
proc pipeline::copy {tag vdd} {
    variable stages
    variable nor
    variable inverter
    set lines [list "" "* start [string range $tag 1 end]"]

    # Stage outputs and acknowledges
    set tagged [lmap output [outputs] {set output ${output}_$tag}]
    set inputs [concat req_in [lrange $tagged 0 end-1]]
    set nexts [concat [lrange $tagged 1 end] ack_in_$tag]
    set ics {}
    foreach {stage cell output clear} $stages input $inputs next $nexts {
        set q ${output}_$tag
        set ack ack_${stage}_$tag
        switch -- $clear {
            acknowledge {
                lappend lines "Xs${stage}_$tag $input $ack $q vpwr 0 vpwr 0 $cell" \
                    "Xa${stage}_$tag $next reset 0 0 vpwr vpwr $ack $nor"
            }
            pin {
                set reset_b reset_b_${stage}_$tag
                lappend lines "Xs${stage}_$tag $input $ack $reset_b $q vpwr 0 vpwr 0 $cell" \
                    "Xa${stage}_$tag $next 0 0 vpwr vpwr $ack $inverter" \
                    "Xr${stage}_$tag reset 0 0 vpwr vpwr $reset_b $inverter"
            }
            default {
                error "stage $stage: unknown way to clear '$clear'"
            }
        }
        set level [string index $tag $stage]
        lappend ics "v($q)=[expr {$level * $vdd}]" "v(xs${stage}_$tag.qn)=[expr {(1 - $level) * $vdd}]"
    }
    lappend lines ".ic [join $ics]"

    # Answer ack_in as a delayed copy of req_out
    lappend lines "Asense_$tag \[req_out_$tag\] \[sensed_$tag\] pipeline_sense" \
        "Adelay_$tag sensed_$tag answer_$tag pipeline_delay" \
        "Aanswer_$tag \[answer_$tag\] \[ack_in_$tag\] pipeline_answer"
    return $lines
}

# Control lines that report one copy
proc pipeline::measures {tag vdd} {
    variable stages
    variable settle
    variable release
    variable request
    variable ramp
    variable bound
    variable reach_level
    variable delay_level
    set middle [format %.6g [expr {$delay_level * $vdd}]]
    set high [format %.6g [expr {$reach_level * $vdd}]]
    set from [ns [expr {$request - 0.5}]]
    set end [ns [expr {$request + $ramp / 2 + $bound}]]
    set lines {}

    # Report stage outputs at the start and after reset has settled
    foreach kind {start settle} time [list 0 $settle] {
        set names {}
        foreach {stage cell output clear} $stages {
            set name [string index $kind 0]${stage}_$tag
            lappend lines "meas tran $name find v(${output}_$tag) at=[ns $time]"
            lappend names "\$&$name"
        }
        lappend lines "echo \"pipeline: $tag $kind [join $names]\""
    }

    # Report the highest level of each stage output from the release of reset to req_in
    set names {}
    foreach {stage cell output clear} $stages {
        set name q${stage}_$tag
        lappend lines "meas tran $name max v(${output}_$tag) from=[ns $release] to=[ns $request]"
        lappend names "\$&$name"
    }
    lappend lines "echo \"pipeline: $tag quiet [join $names]\""

    # Report both ends at the bound, and the delays when both got there
    lappend lines "meas tran ra_$tag find v(ack_out_$tag) at=$end" \
        "meas tran rr_$tag find v(req_out_$tag) at=$end" \
        "echo \"pipeline: $tag reach \$&ra_$tag \$&rr_$tag\"" \
        "if ra_$tag gt $high and rr_$tag gt $high" \
        "  meas tran da_$tag trig v(req_in) val=$middle rise=1 td=$from targ v(ack_out_$tag) val=$middle rise=1 td=$from" \
        "  meas tran dr_$tag trig v(req_in) val=$middle rise=1 td=$from targ v(req_out_$tag) val=$middle rise=1 td=$from" \
        "  meas tran dh_$tag trig v(req_in) val=$middle rise=1 td=$from targ v(req_out_$tag) val=$high rise=1 td=$from" \
        "  echo \"pipeline: $tag delay \$&da_$tag \$&dr_$tag \$&dh_$tag\"" \
        "end"
    return $lines
}

# Write a deck with one copy for each start state (all of them by default) in one transient
proc pipeline::deck {models netlists {tags {}}} {
    variable corner
    variable settle
    variable release
    variable request
    variable ramp
    variable bound
    variable answer
    variable step
    lassign [dict get $flow::conditions $corner] process temperature vdd
    set stop [expr {$request + $ramp + $bound + 1}]
    if {![llength $tags]} {
        set tags [states]
    }
    set lines {}
    lappend lines "bacelle pipeline: [llength $tags] start states at $corner"
    lappend lines "* Written by bench/pipeline.tcl"
    lappend lines ".lib \"$models\" $process" ".temp $temperature" ".option klu method=gear"
    foreach netlist $netlists {
        lappend lines ".include \"$netlist\""
    }

    # Supply and the shared inputs
    lappend lines "" "Vpwr vpwr 0 $vdd" \
        "Vreset reset 0 pwl(0 $vdd [ns $release] $vdd [ns [expr {$release + $ramp}]] 0)" \
        "Vreq req_in 0 pwl(0 0 [ns $request] 0 [ns [expr {$request + $ramp}]] $vdd)"

    # Answer at the right end through an ideal digital delay between two bridges. A lossless
    # transmission line in its place stopped the run with "timestep too small".
    set threshold [format %.6g [expr {$vdd / 2}]]
    lappend lines "" ".model pipeline_sense adc_bridge(in_low=$threshold in_high=$threshold)" \
        ".model pipeline_delay d_buffer(rise_delay=[ns $answer] fall_delay=[ns $answer])" \
        ".model pipeline_answer dac_bridge(out_low=0 out_high=$vdd t_rise=[ns $ramp] t_fall=[ns $ramp])"
    foreach tag $tags {
        lappend lines {*}[copy $tag $vdd]
    }

    lappend lines "" ".control" "set noaskquit" "tran [ns $step] [ns $stop] 0 [ns $step]"
    lappend lines "echo \"pipeline: setup $vdd $settle $bound\""
    foreach tag $tags {
        lappend lines {*}[measures $tag $vdd]
    }
    lappend lines "echo \"pipeline: done\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Read the pipeline lines of a log. An ngspice error, a garbled line or a missing end fails.
proc pipeline::read_log {text} {
    set log [dict create setup {} states {}]
    set count [llength [outputs]]
    set counts [list start $count settle $count quiet $count reach 2 delay 3]
    foreach entry [flow::tagged_lines $text pipeline] {
        lassign $entry line fields
        if {[lindex $fields 0] eq "setup"} {
            if {[llength $fields] != 4} {
                error "garbled setup line '$line'"
            }
            set values {}
            foreach name {vdd settle bound} value [lrange $fields 1 end] {
                lappend values $name [flow::number $value "setup $name"]
            }
            dict set log setup $values
            continue
        }
        lassign $fields tag kind
        if {$tag ni [states] || ![dict exists $counts $kind]
                || [llength $fields] != [dict get $counts $kind] + 2} {
            error "garbled line '$line'"
        }
        if {[dict exists $log states $tag $kind]} {
            error "$tag $kind is reported twice"
        }
        set values {}
        foreach value [lrange $fields 2 end] {
            lappend values [flow::number $value "$tag $kind"]
        }
        dict set log states $tag $kind $values
    }
    if {![dict size [dict get $log setup]]} {
        error "the log has no setup line"
    }
    return $log
}

# Netlists of the stage cells and the kit cells, as signoff extracts them
proc pipeline::netlists {} {
    variable top
    variable stages
    set netlists {}
    foreach {stage cell output clear} $stages {
        set path [file join $top build extracted $cell.spice]
        if {![file readable $path]} {
            error "cannot read $path; make extracted writes it"
        }
        lappend netlists $path
    }
    foreach cell [kit_cells] {
        set path [file join $top build extracted $cell.spice]
        if {![file readable $path]} {
            error "cannot read $path; tclsh flow/bacelle.tcl extract $cell writes it"
        }
        lappend netlists $path
    }
    return $netlists
}

# Join the logs of the sessions. A state reported twice or setups that differ fail.
proc pipeline::join_logs {logs} {
    set joined [dict create setup {} states {}]
    foreach log $logs {
        set setup [dict get $log setup]
        if {[dict size [dict get $joined setup]] && [dict get $joined setup] ne $setup} {
            error "the sessions report different setups: '[dict get $joined setup]' and '$setup'"
        }
        dict set joined setup $setup
        dict for {tag entries} [dict get $log states] {
            if {[dict exists $joined states $tag]} {
                error "$tag is reported by two sessions"
            }
            dict set joined states $tag $entries
        }
    }
    return $joined
}

# Take one line's figures, failing when the line is missing
proc pipeline::entry {log tag kind} {
    if {![dict exists $log states $tag $kind]} {
        error "$tag: no $kind figures in the log"
    }
    return [dict get $log states $tag $kind]
}

# Judge the start states (all of them by default), giving a dict of state and figures
# (V, ns) and a list of problems
proc pipeline::judge {log {tags {}}} {
    variable clear_level
    variable reach_level
    set vdd [dict get $log setup vdd]
    set bound [dict get $log setup bound]
    set clear [expr {$clear_level * $vdd}]
    set high [expr {$reach_level * $vdd}]
    set outputs [outputs]
    set figures [dict create]
    set problems {}
    if {![llength $tags]} {
        set tags [states]
    }
    foreach tag $tags {
        set start [string range $tag 1 end]

        # The start state must hold at t = 0, or the case tests nothing
        foreach level [entry $log $tag start] output $outputs bit [split $start ""] {
            if {abs($level - $bit * $vdd) >= $clear} {
                lappend problems [format "start %s: %s starts at %.3f V, not at %.3f V" \
                                      $start $output $level [expr {$bit * $vdd}]]
            }
        }

        # Every output must clear under reset
        set levels [entry $log $tag settle]
        foreach level $levels output $outputs {
            if {$level >= $clear} {
                lappend problems [format "start %s: %s at %.3f V under reset, not below %.3f V" \
                                      $start $output $level $clear]
            }
        }

        # Nothing may rise between the release of reset and req_in
        set quiet [entry $log $tag quiet]
        foreach level $quiet output $outputs {
            if {$level >= $clear} {
                lappend problems [format "start %s: %s reached %.3f V after reset fell with req_in low, not below %.3f V" \
                                      $start $output $level $clear]
            }
        }

        # The token must reach both ends within the bound
        lassign [entry $log $tag reach] ack_out req_out
        set delays {}
        if {$ack_out > $high && $req_out > $high} {
            set delays [lmap value [entry $log $tag delay] {expr {$value * 1e9}}]
            foreach value $delays name {ack_out req_out {req_out 90 %}} {
                if {$value <= 0 || $value > $bound} {
                    lappend problems [format "start %s: delay to %s of %.4g ns is outside 0 to %g ns" \
                                          $start $name $value $bound]
                }
            }
        } else {
            lappend problems [format "start %s: %g ns after req_in, ack_out is at %.3f V and req_out at %.3f V, not both above %.3f V" \
                                  $start $bound $ack_out $req_out $high]
        }
        dict set figures $tag [dict create levels $levels quiet $quiet delays $delays]
    }
    return [list $figures $problems]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    proc fail {message} {
        puts stderr "pipeline: $message"
        exit 1
    }
    set top $pipeline::top
    if {[catch {flow::options $argv [dict create build [file join $top build pipeline]]} option]} {
        set status [expr {$option eq "help" ? 0 : 1}]
        if {$status} {
            puts stderr "pipeline: $option"
        }
        puts stderr "usage: tclsh bench/pipeline.tcl \[--build DIR\]"
        exit $status
    }

    # Find the models and netlists
    if {[catch {flow::models} models]} {
        fail $models
    }
    if {[catch {pipeline::netlists} netlists]} {
        fail $netlists
    }

    # Write one deck for each share of the start states, each in its own folder
    set build [file normalize [dict get $option build]]
    file delete -force $build
    set runs {}
    set session 0
    foreach share [pipeline::shares] {
        incr session
        set folder [file join $build session_$session]
        flow::write_text [file join $folder pipeline.sp] [pipeline::deck $models $netlists $share]
        puts "pipeline: wrote [file join $folder pipeline.sp] for start states [string range [lindex $share 0] 1 end] to [string range [lindex $share end] 1 end]"
        lappend runs [dict create name session_$session folder $folder command {ngspice -b pipeline.sp} \
                          log pipeline.log statuses {}]
    }

    # Run the sessions at once
    set problems [flow::run_all $runs [llength $runs] pipeline]
    set paths [lmap run $runs {file join [dict get $run folder] pipeline.log}]
    if {[dict size $problems]} {
        set reasons {}
        dict for {name problem} $problems {
            set path [file join $build $name pipeline.log]
            if {![catch {pipeline::read_log [flow::read_file $path]} reason]} {
                set reason "no error in the log"
            }
            lappend reasons "$problem; $path: $reason"
        }
        fail [join $reasons "\n"]
    }

    # Read the logs, join them and judge every start state
    set logs {}
    foreach path $paths {
        if {[catch {pipeline::read_log [flow::read_file $path]} log]} {
            fail "$path: $log"
        }
        lappend logs $log
    }
    if {[catch {pipeline::judge [pipeline::join_logs $logs]} result]} {
        fail "$build: $result"
    }
    lassign $result figures problems
    puts "pipeline: levels under reset, highest level from release to req_in (V) and delays from req_in (ns)"
    set outputs [pipeline::outputs]
    set levels [string repeat "  %9s" [llength $outputs]]
    puts [format "pipeline: %-5s$levels  %9s  %9s  %9s  %14s" start {*}$outputs released ack_out req_out "req_out 90 %"]
    dict for {tag figure} $figures {
        set delays [dict get $figure delays]
        if {![llength $delays]} {
            set delays {- - -}
        }
        puts [format "pipeline: %-5s[string repeat "  %9.2e" [llength $outputs]]  %9.2e  %9s  %9s  %14s" \
                  [string range $tag 1 end] {*}[dict get $figure levels] \
                  [tcl::mathfunc::max {*}[dict get $figure quiet]] \
                  {*}[lmap value $delays {expr {$value eq "-" ? "-" : [format %.4f $value]}}]]
    }
    if {[llength $problems]} {
        foreach problem $problems {
            puts stderr "pipeline: $problem"
        }
        fail "[llength $problems] problems at $pipeline::corner"
    }
    puts "pipeline: every start state clears under reset and passes one token at $pipeline::corner"
}
