# Fight bench against a second deck

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root bench fightlib.tcl]

set models [flow::models]

# Write the sizing model and pick its subcircuit at the default stack width
set template [read_text [file join $::project_root bench fight_cell.sp]]
set cell [file join [temporaryDirectory] sizing_model.sp]
set out [open $cell w]
puts $out [fight::sizing_model $template bacelle__c2_weak_1]
close $out
set model [lindex [fight::stack_model bacelle__c2_weak_1 [dict get [fight::model_defaults $template] wn]] 0]

# Run the fight bench at sf -40 C on the sizing model
proc bench_log {} {
    set build [file join [temporaryDirectory] bench]
    puts "running bench/fight.tcl at sf_n40C_1v60"
    catch {exec [info nameofexecutable] [file join $::project_root bench fight.tcl] \
               --conditions sf_n40C_1v60 --build $build < /dev/null 2>@1} output
    return [fight::read_log [read_text [file join $build sf_n40C_1v60 ngspice.log]]]
}

# Run the independent deck with its own stimulus and measures
proc cross_log {} {
    set dir [file join [temporaryDirectory] cross]
    file mkdir $dir
    set deck [string map [list @MODELS@ $::models @CELL@ $::cell @MODEL@ $::model] \
                  [read_text [case_path fight_cross deck.sp]]]
    set out [open [file join $dir deck.sp] w]
    puts $out $deck
    close $out
    puts "running the cross-check deck"
    set output [run_ngspice $dir deck.sp]
    return [fight::read_log $output]
}

set bench [bench_log]
set cross [cross_log]

# Both decks must agree within 10 %, which also tells the edges apart
proc agree {edge} {
    set a [fight::measure_value $::bench write_s0_${edge}_b_full]
    set b [fight::measure_value $::cross cross_$edge]
    puts [format "%s: bench %.3f ns, cross-check %.3f ns" $edge [expr {$a * 1e9}] [expr {$b * 1e9}]]
    return [expr {abs($a - $b) <= 0.1 * $b}]
}

test cross-fall {Q falling write agrees with the second deck} {
    agree fall
} 1

test cross-rise {Q rising write agrees with the second deck} {
    agree rise
} 1

test cross-edges-differ {the two edges differ by more than the tolerance} {
    set fall [fight::measure_value $::cross cross_fall]
    set rise [fight::measure_value $::cross cross_rise]
    expr {abs($fall - $rise) > 0.2 * $rise}
} 1

finish
