#!/usr/bin/env tclsh
# Keeper fight bench for bacelle__c2_weak_1

set bench [file dirname [file normalize [info script]]]
set top [file dirname $bench]
source [file join $top flow corners.tcl]
source [file join $top flow jobs.tcl]
source [file join $bench fightlib.tcl]

set cell bacelle__c2_weak_1
set conditions [dict filter $flow::conditions script {name -} {expr {$name in $flow::write_conditions}}]

# Set stimulus timing in seconds
set first_time 1e-9
set last_time 6e-9

# A write that has not landed 40 ns after the last input starts is counted as never landing.
set write_window 40e-9

# Cap the step at 20 ps, not 10 ps: with a 10 ps cap ngspice 45 stops runs longer than
# about 43 ns with "timestep too small" right at the stop time.
set print_step 10p
set max_step 20p
set full_ramp 1.875e-9
set load 10f

# The pull-up stack is drawn as two fingers, so --wp is their total
set pfet_fingers 2

# Read options; sizes default to the sizing model's
set model_template [flow::read_file [file join $bench fight_cell.sp]]
if {[catch {fight::model_defaults $model_template} model_sizes]} {
    puts stderr "fight: bench/fight_cell.sp: $model_sizes"
    exit 1
}
array set option {
    jobs 2 chunk 8 netlist {} build build/fight conditions {} limit 5.0 margin 1.0
    signoff 0 short 0.1
}
array set option $model_sizes
set option(lk) [dict get $model_sizes lkn]
set sized {}

proc usage {{status 1}} {
    puts stderr "usage: tclsh bench/fight.tcl \[--signoff\] \[--jobs N\] \[--chunk N\] \[--netlist FILE\] \[--build DIR\]
       \[--conditions sf_n40C_1v60,...\] \[--limit NS\] \[--margin NS\] \[--short V\]
       \[--wn LIST\] \[--wp LIST\] \[--wkn LIST\] \[--wkp LIST\] \[--lkn LIST\] \[--lkp LIST\] \[--lk LIST\]
Size options take one value or a comma list; lists are swept as a cross product,
--chunk sizes to a deck."
    exit $status
}

set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments flag]
    if {$flag in {-h --help}} {
        usage 0
    }
    if {$flag eq "--signoff"} {
        set option(signoff) 1
        continue
    }
    if {![regexp {^--(jobs|chunk|netlist|build|conditions|limit|margin|short|wn|wp|wkn|wkp|lkn|lkp|lk)$} $flag -> key]
            || ![llength $arguments]} {
        puts stderr "fight: bad option '$flag'"
        usage
    }
    set arguments [lassign $arguments value]
    set option($key) $value
    if {$key in {wn wp wkn wkp lkn lkp lk}} {
        lappend sized $key
    }
}

if {![string is integer -strict $option(jobs)] || $option(jobs) < 1 || $option(jobs) > 4} {
    puts stderr "fight: --jobs must be 1 to 4"
    exit 1
}
if {![string is integer -strict $option(chunk)] || $option(chunk) < 1} {
    puts stderr "fight: --chunk must be a positive count"
    exit 1
}
foreach key {limit margin short} {
    if {![string is double -strict $option($key)]} {
        puts stderr "fight: --$key must be a number"
        exit 1
    }
}
# The short swing must leave the inputs on their side of mid-rail
if {$option(short) <= 0 || $option(short) >= 0.5} {
    puts stderr "fight: --short must be above 0 and below 0.5 V"
    exit 1
}
if {$option(netlist) ne "" && [llength $sized]} {
    puts stderr "fight: size options do not apply to --netlist"
    exit 1
}
if {"lk" in $sized && ("lkn" in $sized || "lkp" in $sized)} {
    puts stderr "fight: --lk sets both keeper lengths; drop --lkn and --lkp"
    exit 1
}

# Take the condition, models and netlist from a signoff [[bench]] run
set header ""
if {$option(signoff)} {
    foreach name {HEADER NETLIST DIR CORNER PROCESS TEMP VDD} {
        if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
            puts stderr "fight: --signoff needs SIGNOFF_$name"
            exit 1
        }
    }
    if {[llength $sized] || $option(netlist) ne "" || $option(conditions) ne ""} {
        puts stderr "fight: --signoff takes its netlist and condition from signoff"
        exit 1
    }
    if {![string is double -strict $env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_TEMP)]} {
        puts stderr "fight: SIGNOFF_VDD and SIGNOFF_TEMP must be numbers"
        exit 1
    }
    set header $env(SIGNOFF_HEADER)
    set option(netlist) $env(SIGNOFF_NETLIST)
    set option(build) $env(SIGNOFF_DIR)
    set option(jobs) 1
    set condition $env(SIGNOFF_CORNER)
    set conditions [dict create $condition [list $env(SIGNOFF_PROCESS) $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD)]]
    set option(conditions) $condition
}

# Pick conditions
if {$option(conditions) eq ""} {
    set chosen [dict keys $conditions]
} else {
    set chosen [split $option(conditions) ,]
    foreach condition $chosen {
        if {![dict exists $conditions $condition]} {
            puts stderr "fight: unknown condition '$condition' (known: [dict keys $conditions])"
            exit 1
        }
    }
}

# Expand sizes
set sizes {}
if {$option(netlist) eq ""} {
    set keys {wn wp wkn wkp lkn lkp}
    if {"lk" in $sized} {
        set keys {wn wp wkn wkp lk}
    }
    set lists {}
    foreach key $keys {
        set values [split $option($key) ,]
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                puts stderr "fight: --$key value '$value' is not a positive number"
                exit 1
            }
            # Only the stacks go under 0.42 um: pfets go no narrower, and the
            # long-L keeper nfet has no model under 0.42 um.
            if {$key eq "wn"} {
                if {[catch {fight::stack_model $cell $value} message]} {
                    puts stderr "fight: --wn $message"
                    exit 1
                }
            } elseif {$value < 0.42 && [string match w* $key]} {
                puts stderr "fight: --$key $value is under 0.42 um"
                exit 1
            }
        }
        lappend lists $key $values
    }
    set combos {{}}
    foreach {key values} $lists {
        set grown {}
        foreach combo $combos {
            foreach value $values {
                lappend grown [concat $combo [list $key $value]]
            }
        }
        set combos $grown
    }
    set index 0
    foreach combo $combos {
        if {[dict exists $combo lk]} {
            dict set combo lkn [dict get $combo lk]
            dict set combo lkp [dict get $combo lk]
            dict unset combo lk
        }
        lappend sizes s$index $combo
        incr index
    }
    set cell_file [file join $top $option(build) sizing_model.sp]
    file mkdir [file dirname $cell_file]
    flow::write_text $cell_file [fight::sizing_model $model_template $cell]
    set ports {A B Q VPWR VGND VPB VNB}
} else {
    set cell_file [file normalize $option(netlist)]
    if {![file readable $cell_file]} {
        puts stderr "fight: cannot read netlist $cell_file"
        exit 1
    }
    set handle [open $cell_file]
    set text [read $handle]
    close $handle
    if {[catch {fight::subckt_ports $text $cell} ports]} {
        puts stderr "fight: $cell_file: $ports"
        exit 1
    }
    if {[lsort [string toupper $ports]] ne [lsort {A B Q VPWR VGND VPB VNB}]} {
        puts stderr "fight: $cell_file: ports '$ports' do not match A B Q VPWR VGND VPB VNB"
        exit 1
    }
    set sizes {s0 {}}
}

# Format times and levels for the deck
proc ns {seconds} {
    return [format %.6gn [expr {$seconds * 1e9}]]
}

proc volts {value} {
    return [format %.6g $value]
}

# Write stimuli, instances and measures for one size
proc size_block {tag params vdd} {
    global ports cell option first_time last_time full_ramp load
    set cases {}
    set saves {}
    set measures {}
    lappend cases "* size $tag[expr {[llength $params] ? " $params" : ""}]"
    foreach case [fight::cases] {
        lassign [split $case _] edge order swing

        # Keep a short swing 0.1 V inside both rails, so its midpoint stays at VDD/2 and its
        # ramp keeps the full-swing slope.
        set low [expr {$swing eq "full" ? 0.0 : $option(short)}]
        set high [expr {$swing eq "full" ? $vdd : $vdd - $option(short)}]
        if {$edge eq "rise"} {
            set old $low
            set new $high
        } else {
            set old $high
            set new $low
        }
        set ramp [expr {$full_ramp * ($high - $low) / $vdd}]
        set node ${tag}_$case
        set times [dict create [expr {$order eq "a" ? "b" : "a"}] $first_time $order $last_time]

        # Move the other input first, then the last one
        foreach pin {a b} {
            set start [dict get $times $pin]
            lappend cases [format "V%s_%s %s_%s 0 pwl(0 %s %s %s %s %s)" \
                $node $pin $node $pin [volts $old] [ns $start] [volts $old] \
                [ns [expr {$start + $ramp}]] [volts $new]]
        }

        # Place the cell in its own port order
        set nets [dict create A ${node}_a B ${node}_b Q ${node}_q VPWR vpwr VGND 0 VPB vpwr VNB 0]
        set pins {}
        foreach port $ports {
            lappend pins [dict get $nets [string toupper $port]]
        }
        set model $cell
        if {[dict exists $params wn]} {
            set model [lindex [fight::stack_model $cell [dict get $params wn]] 0]
        }
        set line "X$node [join $pins] $model"
        dict for {key value} $params {
            append line " $key=$value"
        }
        lappend cases $line
        lappend cases "C$node ${node}_q 0 $load"
        lappend saves ".save v(${node}_a) v(${node}_b) v(${node}_q)"

        # Measure the write, and the hold up to the last input
        set target [expr {$edge eq "rise" ? 0.9 * $vdd : 0.1 * $vdd}]
        lappend measures [format ".meas tran %s trig v(%s_%s) val=%s %s=1 td=%s targ v(%s_q) val=%s %s=1 td=%s" \
            [fight::measure_name write $tag $case] $node $order [volts [expr {$vdd / 2}]] \
            $edge [ns $last_time] $node [volts $target] $edge [ns $last_time]]
        lappend measures [format ".meas tran %s %s v(%s_q) from=0 to=%s" \
            [fight::measure_name hold $tag $case] [expr {$edge eq "rise" ? "max" : "min"}] \
            $node [ns $last_time]]
    }
    return [list [join $cases \n] [join $saves \n] [join $measures \n]]
}

# Read the deck template and models
set template_handle [open [file join $bench fight_deck.sp]]
set template [read $template_handle]
close $template_handle

if {[catch {flow::models} models]} {
    puts stderr "fight: $models"
    exit 1
}

# Split the sizes into decks
set parts {}
for {set first 0} {$first < [llength $sizes]} {incr first [expr {2 * $option(chunk)}]} {
    lappend parts [lrange $sizes $first [expr {$first + 2 * $option(chunk) - 1}]]
}

# Supply of a condition
proc condition_vdd {condition} {
    global conditions
    return [lindex [dict get $conditions $condition] 2]
}

proc short_name {folder} {
    global build
    return [string range $folder [expr {[string length $build] + 1}] end]
}

# Write one run folder per condition and part
set build [file join $top $option(build)]
set runs {}
set batch {}
foreach condition $chosen {
    lassign [dict get $conditions $condition] process temperature vdd
    set index 0
    foreach part $parts {
        set folder [file join $build $condition]
        if {[llength $parts] > 1} {
            set folder [file join $folder part$index]
        }
        incr index
        set case_text {}
        set save_text {}
        set measure_text {}
        foreach {tag params} $part {
            lassign [size_block $tag $params $vdd] cases saves measures
            lappend case_text $cases\n
            lappend save_text $saves
            lappend measure_text $measures\n
        }
        file mkdir $folder
        if {$header ne ""} {
            set setup ".include \"$header\""
        } else {
            set setup ".lib $models $process\n.temp $temperature"
        }
        set deck [string map [list \
            @CONDITION@ $condition @SETUP@ $setup @CELL@ $cell_file \
            @VDD@ [volts $vdd] @CASES@ [join $case_text \n] \
            @SAVES@ [join $save_text \n] \
            @TSTEP@ $print_step @TSTOP@ [ns [expr {$last_time + $write_window}]] @TMAX@ $max_step \
            @MEASURES@ [join $measure_text \n]] $template]
        set handle [open [file join $folder deck.sp] w]
        puts -nonewline $handle $deck
        close $handle
        flow::spice_init $folder
        file delete [file join $folder ngspice.log]
        lappend runs [list $condition $folder $part]
        lappend batch [dict create name [short_name $folder] folder $folder command {ngspice -b deck.sp} \
                           log ngspice.log statuses 0]
    }
}

# Run ngspice, a few decks at a time
set problems [flow::run_all $batch $option(jobs) fight]

# Parse the logs
set bench_errors {}
array set results {}
array set condition_time {}
foreach run $runs {
    lassign $run condition folder part
    set name [short_name $folder]
    if {[catch {fight::read_log [flow::read_file [file join $folder ngspice.log]]} log]} {
        lappend bench_errors "$name: $log"
        continue
    }
    set seconds [expr {[info exists flow::seconds($name)] ? $flow::seconds($name) : 0.0}]
    set condition_time($condition) [expr {[info exists condition_time($condition)]
        ? $condition_time($condition) + $seconds : $seconds}]
    if {[dict exists $problems $name]} {
        lappend bench_errors "$name: [dict get $problems $name]"
    }
    foreach line [dict get $log errors] {
        lappend bench_errors "$name: ngspice: $line"
    }
    if {[llength [dict get $log errors]] || [dict exists $problems $name]} {
        continue
    }
    foreach {tag params} $part {
        if {[catch {fight::evaluate $log $tag [condition_vdd $condition]} result]} {
            lappend bench_errors "$name: $result"
        } else {
            set results($condition,$tag) $result
        }
    }
}

if {[llength $bench_errors]} {
    foreach line $bench_errors {
        puts stderr "fight: ERROR $line"
    }
    puts stderr "fight: logs under $build"
    exit 1
}

# Print the tables
proc cell_text {value} {
    if {$value eq "never"} {
        return never
    }
    return [format %.3f $value]
}

proc size_text {params} {
    if {![llength $params]} {
        return netlist
    }
    return [format "n %.2f p %.2f keeper n %.2f/%.2f p %.2f/%.2f" \
        [dict get $params wn] [dict get $params wp] [dict get $params wkn] \
        [dict get $params lkn] [dict get $params wkp] [dict get $params lkp]]
}

set failing 0
set passing {}
if {[llength $sizes] == 2} {
    lassign $sizes tag params
    if {$option(netlist) ne ""} {
        puts "\n$cell from $cell_file"
    } else {
        puts "\n$cell sizing model: [size_text $params]"
    }
    puts [format "%-13s %-5s %8s %8s %9s %8s %8s %9s %8s %6s" \
        condition edge full_a full_b write_ns short_a short_b short_ns hold_mV time_s]
    set problems {}
    foreach condition $chosen {
        set result $results($condition,$tag)
        foreach edge $fight::edges {
            set row [list $condition $edge]
            foreach swing $fight::swings {
                foreach order $fight::orders {
                    lappend row [cell_text [dict get $result write ${edge}_${order}_$swing]]
                }
                lappend row [cell_text [fight::worst_write $result $edge $swing]]
            }
            set offset 0.0
            dict for {case value} [dict get $result hold] {
                if {[string match ${edge}_* $case] && $value > $offset} {
                    set offset $value
                }
            }
            lappend row [format %.1f [expr {$offset * 1e3}]] [format %.1f $condition_time($condition)]
            puts [format "%-13s %-5s %8s %8s %9s %8s %8s %9s %8s %6s" {*}$row]
        }
        foreach problem [fight::problems $result $tag [condition_vdd $condition] $option(limit)] {
            lappend problems "$condition $problem"
        }
    }
    if {[llength $problems]} {
        foreach problem $problems {
            puts "FAIL $problem"
        }
        set failing 1
    } else {
        puts [format "PASS every write within %.2f ns, every hold within 10 %% of its rail" $option(limit)]
    }
} else {
    set header [format "%-5s %5s %5s %5s %5s %5s %5s" size wn wp wkn lkn wkp lkp]
    foreach condition $chosen {
        append header [format " %15s" $condition]
    }
    puts "\nworst write_ns / write_short_ns per condition"
    puts "$header  verdict"
    foreach {tag params} $sizes {
        set row [format "%-5s %5.2f %5.2f %5.2f %5.2f %5.2f %5.2f" $tag \
            [dict get $params wn] [dict get $params wp] [dict get $params wkn] \
            [dict get $params lkn] [dict get $params wkp] [dict get $params lkp]]
        set problems {}
        set worst {}
        foreach condition $chosen {
            set result $results($condition,$tag)
            set full [fight::worst [list [fight::worst_write $result rise full] [fight::worst_write $result fall full]]]
            set short [fight::worst [list [fight::worst_write $result rise short] [fight::worst_write $result fall short]]]
            lappend worst $full $short
            append row [format " %15s" "[cell_text $full]/[cell_text $short]"]
            lappend problems {*}[fight::problems $result $tag [condition_vdd $condition] $option(limit)]
        }
        if {[llength $problems]} {
            append row "  fail"
            set failing 1
        } else {
            append row "  pass"
            set worst [fight::worst $worst]
            if {$worst <= $option(limit) - $option(margin)} {
                lappend passing [list $tag $params $worst]
            }
        }
        puts $row
    }

    # Rank sizes with margin by row height, then keeper length, then worst write
    set ranked {}
    foreach entry $passing {
        lassign $entry tag params worst
        set keeper [expr {max([dict get $params lkn], [dict get $params lkp])}]
        set tall [expr {[dict get $params wn] > $row::ndiff_y1 - $row::ndiff_y0 + 1e-9
                        || [dict get $params wp] / $pfet_fingers > $row::pdiff_y1 - $row::pdiff_y0 + 1e-9}]
        lappend ranked [list $tall $keeper $worst $tag $params]
    }
    set ranked [lsort -real -index 2 $ranked]
    set ranked [lsort -real -index 1 $ranked]
    set ranked [lsort -integer -index 0 $ranked]
    if {[llength $ranked]} {
        lassign [lindex $ranked 0] tall keeper worst tag params
        puts [format "smallest within %.2f ns: %s %s, worst write %.3f ns" \
            [expr {$option(limit) - $option(margin)}] $tag [size_text $params] $worst]
    } else {
        puts [format "no size within %.2f ns" [expr {$option(limit) - $option(margin)}]]
    }
}

# Print figures for signoff; a write that never lands gives no figure, which fails its row
if {$option(signoff)} {
    lassign $sizes tag
    set result $results([lindex $chosen 0],$tag)
    foreach {figure swing} {write_ns full write_short_ns short} {
        set worst [fight::worst [list [fight::worst_write $result rise $swing] \
                                     [fight::worst_write $result fall $swing]]]
        if {$worst eq "never"} {
            puts "fight: $figure: Q never reached its rail"
        } else {
            puts [format "%s = %.4f" $figure $worst]
        }
    }
    puts [format "hold_offset_mV = %.3f" [expr {1e3 * [tcl::mathfunc::max {*}[dict values [dict get $result hold]]]}]]
    set failing 0
}

foreach condition $chosen {
    puts [format "fight: %s ran %.1f s of ngspice time" $condition $condition_time($condition)]
}
puts "fight: logs under $build"
exit [expr {$failing ? 2 : 0}]
