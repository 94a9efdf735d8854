#!/usr/bin/env tclsh
# Pipeline bench

source [file join [file dirname [file normalize [info script]]] .. flow corners.tcl]
source [file join [file dirname [file normalize [info script]]] .. flow jobs.tcl]

namespace eval pipeline {
    variable top [file dirname [file dirname [file normalize [info script]]]]
    variable corner $flow::typical
    variable stages {
        1 bacelle__c2_weak_1 ack_out
        2 bacelle__c2_conv_1 stage_2
        3 bacelle__c2_sym_1 stage_3
        4 bacelle__c2_conv_2 req_out
    }
    variable nor sky130_fd_sc_hd__nor2_1

    # Timing in ns. Levels are judged at the settle time with reset still high, then
    # reset falls, req_in rises, and the token must reach both ends within the bound.
    variable settle 10.0
    variable release 11.0
    variable request 12.0
    variable ramp 0.1
    variable bound 10.0
    variable answer 1.0
    variable step 0.02

    # Levels as fractions of the supply
    variable clear_level 0.1
    variable reach_level 0.9
    variable delay_level 0.5
}

# Stage outputs in pipeline order
proc pipeline::outputs {} {
    variable stages
    return [lmap {stage cell output} $stages {set output}]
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

proc pipeline::ns {value} {
    return [format %.6gn $value]
}

# One copy of the pipeline with its start state and its right end
proc pipeline::copy {tag vdd} {
    variable stages
    variable nor
    set lines [list "" "* start [string range $tag 1 end]"]

    # Stage outputs and acknowledges
    set tagged [lmap output [outputs] {set output ${output}_$tag}]
    set inputs [concat req_in [lrange $tagged 0 end-1]]
    set nexts [concat [lrange $tagged 1 end] ack_in_$tag]
    set ics {}
    foreach {stage cell output} $stages input $inputs next $nexts {
        set q ${output}_$tag
        lappend lines "Xs${stage}_$tag $input ack_${stage}_$tag $q vpwr 0 vpwr 0 $cell"
        lappend lines "Xa${stage}_$tag $next reset 0 0 vpwr vpwr ack_${stage}_$tag $nor"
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
        foreach {stage cell output} $stages {
            set name [string index $kind 0]${stage}_$tag
            lappend lines "meas tran $name find v(${output}_$tag) at=[ns $time]"
            lappend names "\$&$name"
        }
        lappend lines "echo \"pipeline: $tag $kind [join $names]\""
    }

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

# Write the whole deck, one copy per start state in one transient
proc pipeline::deck {models netlists} {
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
    set lines {}
    lappend lines "bacelle pipeline: [llength [states]] start states at $corner"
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
    foreach tag [states] {
        lappend lines {*}[copy $tag $vdd]
    }

    lappend lines "" ".control" "set noaskquit" "tran [ns $step] [ns $stop] 0 [ns $step]"
    lappend lines "echo \"pipeline: setup $vdd $settle $bound\""
    foreach tag [states] {
        lappend lines {*}[measures $tag $vdd]
    }
    lappend lines "echo \"pipeline: done\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Read the pipeline lines of a log. An ngspice error, a garbled line or a missing end fails.
proc pipeline::read_log {text} {
    set log [dict create setup {} states {}]
    set count [llength [outputs]]
    set counts [list start $count settle $count reach 2 delay 3]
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

# Take one line's figures, failing when the line is missing
proc pipeline::entry {log tag kind} {
    if {![dict exists $log states $tag $kind]} {
        error "$tag: no $kind figures in the log"
    }
    return [dict get $log states $tag $kind]
}

# Judge every start state, giving a dict of state and figures (V, ns) and a list of problems
proc pipeline::judge {log} {
    variable clear_level
    variable reach_level
    set vdd [dict get $log setup vdd]
    set bound [dict get $log setup bound]
    set clear [expr {$clear_level * $vdd}]
    set high [expr {$reach_level * $vdd}]
    set outputs [outputs]
    set figures [dict create]
    set problems {}
    foreach tag [states] {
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
        dict set figures $tag [dict create levels $levels delays $delays]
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
    set netlists {}
    foreach {stage cell output} $pipeline::stages {
        set path [file join $top build extracted $cell.spice]
        if {![file readable $path]} {
            fail "cannot read $path; make extracted writes it"
        }
        lappend netlists $path
    }
    set path [file join $top build extracted $pipeline::nor.spice]
    if {![file readable $path]} {
        fail "cannot read $path; tclsh flow/bacelle.tcl extract $pipeline::nor writes it"
    }
    lappend netlists $path

    # Write the deck and run it
    set build [file normalize [dict get $option build]]
    file delete -force $build
    flow::write_text [file join $build pipeline.sp] [pipeline::deck $models $netlists]
    puts "pipeline: wrote [file join $build pipeline.sp]"
    set problems [flow::run_all [list [dict create name $pipeline::corner folder $build \
        command {ngspice -b pipeline.sp} log pipeline.log statuses {}]] 1 pipeline]
    set path [file join $build pipeline.log]
    if {[dict size $problems]} {
        if {![catch {pipeline::read_log [flow::read_file $path]} reason]} {
            set reason "no error in the log"
        }
        fail "[join [dict values $problems] {; }]; $path: $reason"
    }

    # Read the log and judge it
    if {[catch {pipeline::judge [pipeline::read_log [flow::read_file $path]]} result]} {
        fail "$path: $result"
    }
    lassign $result figures problems
    puts "pipeline: levels under reset (V) and delays from req_in (ns)"
    set outputs [pipeline::outputs]
    set levels [string repeat "  %9s" [llength $outputs]]
    puts [format "pipeline: %-5s$levels  %9s  %9s  %14s" start {*}$outputs ack_out req_out "req_out 90 %"]
    dict for {tag figure} $figures {
        set delays [dict get $figure delays]
        if {![llength $delays]} {
            set delays {- - -}
        }
        puts [format "pipeline: %-5s[string repeat "  %9.2e" [llength $outputs]]  %9s  %9s  %14s" \
                  [string range $tag 1 end] {*}[dict get $figure levels] \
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
