# Verilog writer tests

source [file join [file dirname [info script]] testlib.tcl]

set ::work [makeDirectory verilog]
set ::program [file join $::project_root char verilog.tcl]
set ::cut_path [fixture_path verilog typical.lib]

# Give the writer the fixture's own cells in every run, whatever cells/ holds
set ::cells [lsort [lmap {-> cell} [regexp -all -inline {\n  cell \((\w+)\) \{} [read_text $::cut_path]] {set cell}]]

# Read the fixture line by line into a dict of cell, related pin, when and table kind
proc liberty_tables {text} {
    set tables [dict create]
    set kind ""
    foreach line [split $text \n] {
        regexp {^\s*cell \((\w+)\)} $line -> cell
        regexp {^\s*related_pin : "(\w+)";} $line -> pin
        regexp {^\s*when : "(!?\w+)";} $line -> when
        if {[regexp {^\s*(cell_rise|cell_fall|rise_transition|fall_transition) \(delay_7x7\) \{} $line -> kind]} {
            set rows {}
            continue
        }
        if {$kind ne ""} {
            foreach {-> row} [regexp -all -inline {"([^"]*)"} $line] {
                lappend rows [regexp -all -inline {[^\s,]+} $row]
            }
            if {[string match *)\;* $line]} {
                dict set tables $cell $pin $when $kind $rows
                set kind ""
            }
        }
    }
    return $tables
}

# Transition and load of the middle grid point from the fixture's template
proc grid_point {text} {
    if {![regexp {lu_table_template \(delay_7x7\) \{[^\}]*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);} \
              $text -> slews loads]} {
        error "no delay_7x7 template"
    }
    return [list [lindex [split [string map {" " ""} $slews] ,] 3] [lindex [split [string map {" " ""} $loads] ,] 3]]
}

# Paths of a generated view as {CONDITION ROUTE RISE FALL}; a line of the block in another form fails
proc specify_paths {path} {
    set text [read_text $path]
    if {![regexp {\n    specify\n(.*?)\n    endspecify\n} $text -> block]} {
        error "[file tail $path]: no specify block"
    }
    set paths {}
    foreach line [split $block \n] {
        if {![regexp {^        (?:if \((.+)\) )?\(([^()]+|[^()]+\([^()]+\))\) = \(([^,()]+), ([^,()]+)\);$} \
                  $line -> condition route rise fall]} {
            error "[file tail $path]: unread specify line '$line'"
        }
        lappend paths [list $condition $route $rise $fall]
    }
    return $paths
}

# Delays of a generated view's combinational paths to Q as a dict of pin, condition and {rise fall}
proc specify_delays {path} {
    set delays [dict create]
    foreach entry [specify_paths $path] {
        lassign $entry condition route rise fall
        if {![regexp {^(\w+) \+=> Q$} $route -> pin]} {
            error "[file tail $path]: path ($route) is not positive unate to Q"
        }
        dict set delays $pin $condition [list $rise $fall]
    }
    return $delays
}

# Delay of each conditional arc in the fixture at the grid point, for the view of one cell
proc expected_delays {cell} {
    set expected [dict create]
    foreach {pin other} {A B B A} {
        set rise [lindex [dict get $::tables $cell $pin $other cell_rise] 3 3]
        set fall [lindex [dict get $::tables $cell $pin !$other cell_fall] 3 3]
        dict set expected $pin $other [list $rise $rise]
        dict set expected $pin !$other [list $fall $fall]
    }
    return $expected
}

# Run the writer; the status is 0 on success
proc run_writer {args} {
    puts "running char/verilog.tcl $args"
    set status [catch {exec [info nameofexecutable] $::program {*}$args < /dev/null 2>@1} output]
    return [list $status $output]
}

proc write_scratch {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Change the text of one cell group of Liberty text with a command that takes and gives text
proc edit_cell {text cell command} {
    set start [string first "  cell ($cell) \{" $text]
    if {$start < 0} {
        error "no cell $cell"
    }
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $text]
    }
    set part [string range $text $start [expr {$end - 1}]]
    set changed [{*}$command $part]
    if {$changed eq $part} {
        error "the edit left $cell unchanged"
    }
    return [string replace $text $start [expr {$end - 1}] $changed]
}

# Write a changed fixture and run the writer on it for one cell
proc run_changed {name text {cells bacelle__c2_conv_1}} {
    set path [write_scratch [file join $::work changed $name.lib] $text]
    return [run_writer --liberty $path --out [file join $::work changed_out $name] --cells $cells]
}

# Write a behaviour file for conv_1 into its own folder and run the writer with it
proc run_behaviour {name text} {
    set folder [file join $::work behaviour $name]
    write_scratch [file join $folder bacelle__c2_conv_1 bacelle__c2_conv_1.v] $text
    return [run_writer --liberty $::liberty_path --behaviour $folder \
                --out [file join $::work behaviour_out $name] --cells bacelle__c2_conv_1]
}

# Liberty text with input pins A and B added to the cells that hold only Q
proc with_inputs {text} {
    foreach cell {bacelle__c2_conv_1 bacelle__c2_sym_1} {
        set text [edit_cell $text $cell {apply {{part} {add_inputs $part {A B}}}}]
    }
    return $text
}

# Start and end of the timing group of Q from a pin under a when, or without one for an
# empty when, in the text of one cell
proc timing_span {part pin when} {
    set found {}
    set at 0
    while {[set at [string first "related_pin : \"$pin\";" $part $at]] >= 0} {
        set start [string last "      timing () \{\n" $part $at]
        set end [expr {[string first "\n      \}\n" $part $at] + 8}]
        set group [string range $part $start $end]
        if {$when eq "" ? [string first "when :" $group] < 0 : [string first "when : \"$when\";" $group] >= 0} {
            lappend found [list $start $end]
        }
        incr at
    }
    if {[llength $found] != 1} {
        error "[llength $found] timing groups of Q from $pin when $when"
    }
    return [lindex $found 0]
}

# Text of the timing group of Q from a pin under a when
proc timing_text {part pin when} {
    lassign [timing_span $part $pin $when] start end
    return [string range $part $start $end]
}

# Replace the timing group of Q from a pin under a when with the given text
proc replace_timing {part pin when text} {
    lassign [timing_span $part $pin $when] start end
    return [string replace $part $start $end $text]
}

# Change one timing group of conv_1 with a string map and run the writer on it
proc run_group_edit {name pin when map} {
    set text [edit_cell $::fixture bacelle__c2_conv_1 [list apply {{pin when map part} {
        replace_timing $part $pin $when [string map $map [timing_text $part $pin $when]]
    }} $pin $when $map]]
    return [run_changed $name $text]
}

# Add input pins ahead of Q in the text of one cell
proc add_inputs {part pins} {
    set groups [join [lmap pin $pins {string cat "    pin ($pin) \{\n      direction : input;\n    \}\n"}] ""]
    return [string map [list "    pin (Q) \{\n" "$groups    pin (Q) \{\n"] $part]
}

# A C3 made from a C2: its whens in other Liberty forms, and C timed as A
proc c3_cell {part} {
    set a_rise [timing_text $part A B]
    set a_fall [timing_text $part A !B]
    set part [replace_timing $part A B [string map {{when : "B";} {when : "B&C";}} $a_rise]]
    set part [replace_timing $part A !B [string map {{when : "!B";} {when : "!B&!C";}} $a_fall]]
    set part [replace_timing $part B A [string map {{when : "A";} {when : "A&C";}} [timing_text $part B A]]]
    set part [replace_timing $part B !A [string map {{when : "!A";} {when : "!A & !C";}} [timing_text $part B !A]]]
    set c_groups [string map {{related_pin : "A";} {related_pin : "C";} {when : "B";} {when : "A&B";}} $a_rise]
    append c_groups [string map {{related_pin : "A";} {related_pin : "C";} {when : "!B";} {when : "!A&!B";}} $a_fall]
    set part [string map [list "\n    \}\n  \}" "\n$c_groups    \}\n  \}"] $part]
    return [add_inputs [regsub {cell \(\w+\)} $part "cell (bacelle__c3_1)"] C]
}

# A C2 with an active-high reset made from a C2: the data arcs wait for !R and R clears Q
proc reset_cell {part} {
    foreach {pin when new} {A B B&!R A !B !B&!R B A A&!R B !A !A&!R} {
        set part [replace_timing $part $pin $when \
                      [string map [list "when : \"$when\";" "when : \"$new\";"] [timing_text $part $pin $when]]]
    }
    set clear [string map [list {related_pin : "A";} {related_pin : "R";} \
        {timing_sense : positive_unate;} "timing_sense : negative_unate;\n        timing_type : clear;" \
        "        when : \"!B&!R\";\n" ""] [timing_text $part A !B&!R]]
    set part [string map [list "\n    \}\n  \}" "\n$clear    \}\n  \}"] $part]
    return [add_inputs [regsub {cell \(\w+\)} $part "cell (bacelle__c2r_1)"] R]
}

# Compile views and a testbench with specify delays, run it and give the log
proc simulate {name views testbench} {
    set sim [file join $::work $name.vvp]
    puts "compiling $name: iverilog -gspecify [join [lmap view $views {file tail $view}]] [file tail $testbench]"
    exec iverilog -g2012 -gspecify -s tb -o $sim {*}$views $testbench < /dev/null 2>@1
    return [exec vvp -n $sim < /dev/null 2>@1]
}

# Delay of each arc in a log of conditions.v, from the last input edge before each Q edge.
# The first Q edge, when both inputs rise together, sets Q and is not an arc.
proc measured_arcs {log} {
    set arcs [dict create]
    set last {}
    set started 0
    foreach line [split $log \n] {
        if {[regexp {^([ab]) ([01]) at (\S+)$} $line -> input level time]} {
            set last [list $input $time]
        } elseif {[regexp {^q ([01]) at (\S+)$} $line -> level time]} {
            if {!$started} {
                set started 1
                continue
            }
            lassign $last input from
            set arc ${input}_[lindex {fall rise} $level]
            if {[dict exists $arcs $arc]} {
                error "$arc switched Q twice"
            }
            dict set arcs $arc [expr {$time - $from}]
        }
    }
    return $arcs
}

# Arcs of conv_1 whose simulated delay is not the view's path and the fixture's entry, each
# rounded to the 1 ps precision at which iverilog schedules them
proc wrong_arcs {log view} {
    set arcs [measured_arcs $log]
    if {[lsort [dict keys $arcs]] ne {a_fall a_rise b_fall b_rise}} {
        error "arcs [lsort [dict keys $arcs]] in the log"
    }
    set written [specify_delays $view]
    set expected [expected_delays bacelle__c2_conv_1]
    set wrong {}
    foreach {arc pin condition slot} {a_rise A B 0 a_fall A !B 1 b_rise B A 0 b_fall B !A 1} {
        set delay [dict get $arcs $arc]
        foreach source [list $written $expected] {
            if {abs($delay - round([lindex [dict get $source $pin $condition] $slot] * 1000) / 1000.0) > 0.0001} {
                lappend wrong $arc
                break
            }
        }
    }
    return $wrong
}

set ::fixture [with_inputs [read_text $::cut_path]]
set ::liberty_path [write_scratch [file join $::work typical.lib] $::fixture]
set ::tables [liberty_tables $::fixture]
set ::row4 [lindex [dict get $::tables bacelle__c2_conv_1 A B cell_rise] 3]
set ::conv_text [read_text [file join $::project_root cells bacelle__c2_conv_1 bacelle__c2_conv_1.v]]

# Writer on the fixture

set ::out [file join $::work out]
lassign [run_writer --liberty $::liberty_path --out $::out --cells $::cells] ::status ::output

test fixture-cells {the fixture holds three cells, each a cell of the project} {
    list $::cells [lmap cell $::cells {expr {$cell in [flow::cells]}}]
} {{bacelle__c2_conv_1 bacelle__c2_sym_1 bacelle__c2_weak_1} {1 1 1}}

test run-status {the writer ends with status 0 and reports every file it wrote} {
    list $::status [regexp -all -line {^verilog: wrote \S+\.v$} $::output] \
        [lsort [glob -nocomplain -tails -directory $::out *]]
} [list 0 [llength $::cells] [lmap cell $::cells {string cat $cell .v}]]

test fixture-read {the test's own reader finds four 7 by 7 tables for every arc of every cell} {
    set shapes {}
    foreach cell $::cells {
        foreach {pin other} {A B B A} {
            foreach when [list $other !$other] {
                dict for {kind rows} [dict get $::tables $cell $pin $when] {
                    lappend shapes [llength $rows] {*}[lsort -unique [lmap row $rows {llength $row}]]
                }
            }
        }
    }
    list [llength $shapes] [lsort -unique $shapes]
} [list [expr {16 * [llength $::cells]}] 7]

test fixture-discriminates {every chosen entry differs from its neighbours, the other edge and the other input} {
    set clashes {}
    foreach cell $::cells {
        set chosen {}
        foreach {pin other} {A B B A} {
            foreach kind {cell_rise cell_fall} when [list $other !$other] {
                set rows [dict get $::tables $cell $pin $when $kind]
                set value [lindex $rows 3 3]
                lappend chosen $value
                foreach i {2 3 4} {
                    foreach j {2 3 4} {
                        if {($i != 3 || $j != 3) && [lindex $rows $i $j] == $value} {
                            lappend clashes "$cell $pin $kind ($i, $j)"
                        }
                    }
                }
                set transition [string map {cell_rise rise_transition cell_fall fall_transition} $kind]
                if {[lindex [dict get $::tables $cell $pin $when $transition] 3 3] == $value} {
                    lappend clashes "$cell $pin $kind $transition"
                }
            }
        }
        if {[llength [lsort -unique -real $chosen]] != 4} {
            lappend clashes "$cell arcs"
        }
    }
    set clashes
} {}

test delays-exact {each path has its Liberty when and both slots take its one table at entries 3 and 3} {
    set wrong {}
    foreach cell $::cells {
        set delays [specify_delays [file join $::out $cell.v]]
        if {$delays ne [expected_delays $cell]} {
            lappend wrong "$cell: $delays"
        }
    }
    set wrong
} {}

test paths-form {conv_1's paths are in the kit's conditional, positive unate form and the Liberty's order} {
    specify_paths [file join $::out bacelle__c2_conv_1.v]
} [list \
    [list B {A +=> Q} {*}[lrepeat 2 [lindex [dict get $::tables bacelle__c2_conv_1 A B cell_rise] 3 3]]] \
    [list !B {A +=> Q} {*}[lrepeat 2 [lindex [dict get $::tables bacelle__c2_conv_1 A !B cell_fall] 3 3]]] \
    [list A {B +=> Q} {*}[lrepeat 2 [lindex [dict get $::tables bacelle__c2_conv_1 B A cell_rise] 3 3]]] \
    [list !A {B +=> Q} {*}[lrepeat 2 [lindex [dict get $::tables bacelle__c2_conv_1 B !A cell_fall] 3 3]]]]

test header {the first lines name the generator, both sources, the grid point and say not to edit} {
    set head [join [lrange [split [read_text [file join $::out bacelle__c2_conv_1.v]] \n] 0 4] " "]
    lassign [grid_point $::fixture] transition load
    list [string match "// bacelle__c2_conv_1: generated by char/verilog.tcl *" $head] \
        [string match "* cells/bacelle__c2_conv_1/bacelle__c2_conv_1.v *" $head] \
        [string match "* $::liberty_path;*" $head] [string match "*do not edit*" $head] \
        [string match "* $transition ns * $load pF*" $head] [string match "*holds one * delay table carries that delay in both slots.*" $head] \
        [list $transition $load]
} {1 1 1 1 1 1 {0.122474 0.008821836}}

test module-kept {less its header and specify block, the view is the behaviour file} {
    set lines [split [read_text [file join $::out bacelle__c2_conv_1.v]] \n]
    set lines [lrange $lines [expr {[lsearch -exact $lines ""] + 1}] end]
    set start [lsearch -exact $lines "    specify"]
    set end [lsearch -exact $lines "    endspecify"]
    list [lindex $lines [expr {$end + 2}]] [expr {$end - $start}] \
        [expr {[join [lreplace $lines $start [expr {$end + 1}]] \n] eq $::conv_text}]
} {endmodule 5 1}

test reformatted {values on one line, tabs and comments give the same delays} {
    regsub -all {\\\n\s*} $::fixture {} text
    set text [string map {", " " ,\t" "values (" "values /* rows */ (\n"} $text]
    set folder [file join $::work reformatted]
    lassign [run_writer --liberty [write_scratch [file join $::work reformatted.lib] $text] \
                 --out $folder --cells $::cells] status output
    list $status [lmap cell $::cells {
        expr {[specify_delays [file join $folder $cell.v]] eq [specify_delays [file join $::out $cell.v]]}
    }]
} [list 0 [lrepeat [llength $::cells] 1]]

# Runs that must fail

test cut-fixture {the fixture as it is fails, because conv_1 has no input pins, and no view is written} {
    lassign [run_writer --liberty $::cut_path --out [file join $::work cut] --cells $::cells] status output
    list $status [string match "*bacelle__c2_conv_1: timing of Q from A when B: related pin 'A' is not an input of the cell*" $output] \
        [glob -nocomplain -directory [file join $::work cut] *]
} {1 1 {}}

test missing-liberty {a missing Liberty fails and names it} {
    lassign [run_writer --liberty [file join $::work no_such.lib] --out $::work/none --cells $::cells] status output
    list $status [string match "*cannot read *no_such.lib*" $output]
} {1 1}

test missing-behaviour {a missing behaviour file fails and names the cell} {
    lassign [run_writer --liberty $::liberty_path --behaviour [file join $::work no_cells] \
                 --out $::work/none --cells $::cells] status output
    set first [lindex $::cells 0]
    list $status [string match "verilog: $first: cannot read *$first.v*" $output]
} {1 1}

test missing-cell {a cell missing from the Liberty fails and no view is written} {
    set text [string map {"cell (bacelle__c2_sym_1)" "cell (bacelle__c2_other_1)"} $::fixture]
    lassign [run_changed missing_cell $text $::cells] status output
    list $status [string match "*bacelle__c2_sym_1: no cell group in the Liberty*" $output] \
        [glob -nocomplain -directory [file join $::work changed_out missing_cell] *]
} {1 1 {}}

test missing-timing {a missing timing group fails and names the cell, the pin and the edge} {
    set text [edit_cell $::fixture bacelle__c2_conv_1 {apply {{part} {replace_timing $part B !A ""}}}]
    lassign [run_changed missing_timing $text] status output
    list $status [string match "*bacelle__c2_conv_1: no timing group of Q from B holds cell_fall*" $output]
} {1 1}

test missing-input {an input without timing groups fails} {
    set text [edit_cell $::fixture bacelle__c2_conv_1 {apply {{part} {
        replace_timing [replace_timing $part B A ""] B !A ""
    }}}]
    lassign [run_changed missing_input $text] status output
    list $status [string match "*bacelle__c2_conv_1: no timing group of Q from B\n*" $output\n]
} {1 1}

test missing-table {a timing group without a delay table fails} {
    set text [edit_cell $::fixture bacelle__c2_conv_1 {string map {"cell_fall (" "cell_falls ("}}]
    lassign [run_changed missing_table $text] status output
    list $status [string match "*bacelle__c2_conv_1: timing of Q from A when !B: no cell_rise or cell_fall table*" $output]
} {1 1}

test duplicate-when {two timing groups of one pin under one when fail} {
    lassign [run_group_edit duplicate_when B !A {{when : "!A";} {when : "A";}}] status output
    list $status [string match "*bacelle__c2_conv_1: more than one timing group of Q from B when A*" $output]
} {1 1}

test when-not-input {a when that names the output, an unknown pin or the related pin fails} {
    set results {}
    foreach {name when message} {
        output !A&Q "when '!A&Q' names Q, which is not an input of the cell"
        unknown !A&C "when '!A&C' names C, which is not an input of the cell"
        related !B "when '!B' names the related pin B"
    } {
        lassign [run_group_edit when_$name B !A [list {when : "!A";} "when : \"$when\";"]] status output
        lappend results $status [string match "*bacelle__c2_conv_1: timing of Q from B when $when: $message*" $output]
    }
    set results
} {1 1 1 1 1 1}

test when-garbled {a when that cannot be read as a condition fails} {
    set results {}
    foreach {name when message} {
        character !A% "is not pins and inverted pins joined by &"
        bracket (!A) "is not pins and inverted pins joined by &"
        operand !A& "is not pins and inverted pins joined by &"
        or !A|!C "is not pins and inverted pins joined by &"
        postfix A' "is not pins and inverted pins joined by &"
    } {
        lassign [run_group_edit when_$name B !A [list {when : "!A";} "when : \"$when\";"]] status output
        lappend results $status [string match "*timing of Q from B when $when: when '$when' $message*" $output]
    }
    set results
} {1 1 1 1 1 1 1 1 1 1}

test related-not-input {a timing group from a pin that is not an input fails} {
    lassign [run_group_edit related_output B !A {{related_pin : "B";} {related_pin : "Q";}}] status output
    list $status [string match "*bacelle__c2_conv_1: timing of Q from Q when !A: related pin 'Q' is not an input*" $output]
} {1 1}

test timing-sense {negative and non-unate senses give -=> and =>, and an unknown sense fails} {
    set results {}
    foreach {name sense} {negative negative_unate non non_unate} {
        lassign [run_group_edit sense_$name A B [list positive_unate $sense]] status output
        lappend results $status [lindex [specify_paths \
            [file join $::work changed_out sense_$name bacelle__c2_conv_1.v]] 0 1]
    }
    lassign [run_group_edit sense_bad A B {positive_unate positive}] status output
    lappend results $status [string match "*when B: timing_sense 'positive' is not positive_unate, negative_unate or non_unate*" $output]
} {0 {A -=> Q} 0 {A => Q} 1 1}

test timing-type {a timing_type other than combinational, clear or preset fails} {
    lassign [run_group_edit type_setup A B {"timing_sense : positive_unate;" "timing_sense : positive_unate;
        timing_type : setup_rising;"}] status output
    list $status [string match "*when B: timing_type setup_rising cannot be written as a path*" $output]
} {1 1}

test both-tables {a timing group that holds both tables gives cell_rise to the rise slot and cell_fall to the fall} {
    set text [edit_cell $::fixture bacelle__c2_conv_1 {apply {{part} {
        set fall [timing_text $part A !B]
        set table [string range $fall [string first "        cell_fall (" $fall] [string first "        fall_transition (" $fall]-1]
        set rise [timing_text $part A B]
        replace_timing $part A B [string map [list "        rise_transition (" "$table        rise_transition ("] $rise]
    }}}]
    lassign [run_changed both_tables $text] status output
    list $status [lindex [specify_paths [file join $::work changed_out both_tables bacelle__c2_conv_1.v]] 0]
} [list 0 [list B {A +=> Q} [lindex [dict get $::tables bacelle__c2_conv_1 A B cell_rise] 3 3] \
               [lindex [dict get $::tables bacelle__c2_conv_1 A !B cell_fall] 3 3]]]

test table-hole {a row of 6 values fails} {
    set short \"[join [lrange $::row4 0 5] {, }]\"
    set text [edit_cell $::fixture bacelle__c2_conv_1 [list string map [list \"[join $::row4 {, }]\" $short]]]
    lassign [run_changed hole $text] status output
    list $status [string match "*bacelle__c2_conv_1: timing of Q from A when B, cell_rise row 4 holds 6 values, not 7*" $output]
} {1 1}

test table-rows {a table of 6 rows fails} {
    set text [edit_cell $::fixture bacelle__c2_conv_1 {apply {{part} {regsub {("[^"]*"), \\\s*"[^"]*"\);} $part {\1);}}}}]
    lassign [run_changed rows $text] status output
    list $status [string match "*bacelle__c2_conv_1: timing of Q from A when B, cell_rise holds 6 rows, not 7*" $output]
} {1 1}

test table-not-number {an entry that is not a number fails, in the used row or another} {
    set results {}
    foreach word {abc nan} position {3 0} {
        set row [lreplace $::row4 $position $position $word]
        set text [edit_cell $::fixture bacelle__c2_conv_1 \
                      [list string map [list \"[join $::row4 {, }]\" \"[join $row {, }]\"]]]
        lassign [run_changed not_number_$word $text] status output
        lappend results $status [string match "*bacelle__c2_conv_1: timing of Q from A when B, cell_rise row 4: '$word' is not a number*" $output]
    }
    set results
} {1 1 1 1}

test behaviour-no-endmodule {a behaviour file without endmodule fails} {
    lassign [run_behaviour no_endmodule [string map {endmodule ""} $::conv_text]] status output
    list $status [string match "*bacelle__c2_conv_1: *bacelle__c2_conv_1.v holds 0 endmodule lines, not 1*" $output]
} {1 1}

test behaviour-specify {a behaviour file that already holds specify fails} {
    set text [string map {"endmodule" "specify\n        (A => Q) = 1;\n    endspecify\n\nendmodule"} $::conv_text]
    lassign [run_behaviour has_specify $text] status output
    list $status [string match "*bacelle__c2_conv_1: *bacelle__c2_conv_1.v already holds specify*" $output]
} {1 1}

test bad-option {an unknown option fails with the usage} {
    lassign [run_writer --library $::liberty_path] status output
    list $status [string match "*bad option '--library'*usage:*" $output]
} {1 1}

# Cells with other conditions

set ::other_out [file join $::work other_out]
set ::other_text [edit_cell [edit_cell $::fixture bacelle__c2_conv_1 c3_cell] bacelle__c2_sym_1 reset_cell]
lassign [run_writer --liberty [write_scratch [file join $::work other.lib] $::other_text] \
             --behaviour [case_path verilog behaviour] --out $::other_out \
             --cells {bacelle__c3_1 bacelle__c2r_1}] ::other_status ::other_output

test c3-paths {a C3's whens of two pins become Verilog conditions} {
    list $::other_status [lmap path [specify_paths [file join $::other_out bacelle__c3_1.v]] {lrange $path 0 1}]
} {0 {{B&C {A +=> Q}} {!B&!C {A +=> Q}} {A&C {B +=> Q}} {!A&!C {B +=> Q}} {A&B {C +=> Q}} {!A&!B {C +=> Q}}}}

test reset-paths {a reset cell's data arcs wait for !R and its clear arc is an edge path in the kit's form} {
    list $::other_status [specify_paths [file join $::other_out bacelle__c2r_1.v]]
} [list 0 [list \
    [list B&!R {A +=> Q} {*}[lrepeat 2 [lindex [dict get $::tables bacelle__c2_sym_1 A B cell_rise] 3 3]]] \
    [list !B&!R {A +=> Q} {*}[lrepeat 2 [lindex [dict get $::tables bacelle__c2_sym_1 A !B cell_fall] 3 3]]] \
    [list A&!R {B +=> Q} {*}[lrepeat 2 [lindex [dict get $::tables bacelle__c2_sym_1 B A cell_rise] 3 3]]] \
    [list !A&!R {B +=> Q} {*}[lrepeat 2 [lindex [dict get $::tables bacelle__c2_sym_1 B !A cell_fall] 3 3]]] \
    [list {} {posedge R => (Q -: R)} {*}[lrepeat 2 [lindex [dict get $::tables bacelle__c2_sym_1 A !B cell_fall] 3 3]]]]]

test other-compile {iverilog reads the C3 and reset views with specify on} {
    set sim [file join $::work other.vvp]
    list [catch {exec iverilog -g2012 -gspecify -o $sim [file join $::other_out bacelle__c3_1.v] \
                     [file join $::other_out bacelle__c2r_1.v] < /dev/null 2>@1} output] $output
} {0 {}}

test clear-preset {each timing type and sense of the R arc gives the edge and polarity of the kit's form} {
    set routes {}
    foreach {type sense kind} {
        clear positive_unate cell_fall preset positive_unate cell_rise preset negative_unate cell_rise
    } {
        set text [edit_cell $::other_text bacelle__c2r_1 [list apply {{type sense kind part} {
            replace_timing $part R "" [string map [list "timing_type : clear;" "timing_type : $type;" \
                negative_unate $sense cell_fall $kind fall_transition [string map {cell_ ""} $kind]_transition] \
                [timing_text $part R ""]]
        }} $type $sense $kind]]
        set folder [file join $::work ${type}_$sense]
        lassign [run_writer --liberty [write_scratch $folder.lib $text] --behaviour [case_path verilog behaviour] \
                     --out $folder --cells bacelle__c2r_1] status output
        lappend routes $status [lindex [specify_paths [file join $folder bacelle__c2r_1.v]] end 1]
    }
    set routes
} {0 {negedge R => (Q +: R)} 0 {posedge R => (Q +: R)} 0 {negedge R => (Q -: R)}}

test pin-names {a pin group that names two pins fails} {
    set text [edit_cell $::fixture bacelle__c2_conv_1 {string map {"pin (A) \{" "pin (A, C) \{"}}]
    lassign [run_changed pin_names $text] status output
    list $status [string match "*bacelle__c2_conv_1: pin (A, C) does not name one pin*" $output]
} {1 1}

test clear-rise {a clear arc that holds a cell_rise table fails} {
    set text [edit_cell $::other_text bacelle__c2r_1 {string map {"cell_fall (delay_7x7)" "cell_rise (delay_7x7)"}}]
    set path [write_scratch [file join $::work clear_rise.lib] $text]
    lassign [run_writer --liberty $path --behaviour [case_path verilog behaviour] \
                 --out [file join $::work clear_rise] --cells bacelle__c2r_1] status output
    list $status [string match "*bacelle__c2r_1: timing of Q from R when : a clear arc holds cell_rise*" $output]
} {1 1}

# Simulation of one view

test iverilog-delays {iverilog reads every view and conv_1 switches after the stated delays} {
    set sim [file join $::work tb.vvp]
    exec iverilog -g2012 -gspecify -s tb -o $sim {*}[lmap cell $::cells {file join $::out $cell.v}] \
        [case_path verilog tb.v] 2>@1
    set log [exec vvp -n $sim 2>@1]
    puts $log
    set times [dict create]
    foreach {-> level time} [regexp -all -inline -line {^q ([01]) at (\S+)$} $log] {
        dict lappend times $level $time
    }
    set fall [lindex [dict get $::tables bacelle__c2_conv_1 A !B cell_fall] 3 3]
    set rise [lindex [dict get $::tables bacelle__c2_conv_1 B A cell_rise] 3 3]
    list [llength [dict get $times 1]] [llength [dict get $times 0]] \
        [expr {abs([lindex [dict get $times 0] 0] - 4 - $fall) < 0.001}] \
        [expr {abs([lindex [dict get $times 1] 1] - 8 - $rise) < 0.001}]
} {2 1 1 1}


# Conditional paths in simulation

set ::conv_view [file join $::out bacelle__c2_conv_1.v]
set ::conditions_log [simulate conditions [list $::conv_view] [case_path verilog conditions.v]]
puts $::conditions_log

test conditions-sim {each of conv_1's four conditional arcs switches Q after its own delay, to 1 ps} {
    list [llength [dict keys [measured_arcs $::conditions_log]]] [wrong_arcs $::conditions_log $::conv_view]
} {4 {}}

test conditions-swapped {a view with the conditions of A swapped fails the check on A's arcs only} {
    set text [string map {"if (B) (A " "if (!B) (A " "if (!B) (A " "if (B) (A "} [read_text $::conv_view]]
    set view [write_scratch [file join $::work swapped bacelle__c2_conv_1.v] $text]
    list [expr {$text ne [read_text $::conv_view]}] \
        [wrong_arcs [simulate swapped [list $view] [case_path verilog conditions.v]] $::conv_view]
} {1 {a_rise a_fall}}

test conditions-one-ps {a Q edge 1 ps late or early fails the check on its arc only} {
    set fall [lindex [dict get [specify_delays $::conv_view] A !B] 1]
    set results {}
    foreach shift {0.001 -0.001} {
        set time [format %.3f [expr {5.0 + round($fall * 1000) / 1000.0 + $shift}]]
        set log [regsub -line {^q 0 at 5\.\d+$} $::conditions_log "q 0 at $time"]
        lappend results [expr {$log ne $::conditions_log}] [wrong_arcs $log $::conv_view]
    }
    set results
} {1 a_fall 1 a_fall}

test conditions-garbled-log {a log without every arc fails the check} {
    list [catch {wrong_arcs [join [lrange [split $::conditions_log \n] 0 end-3] \n] $::conv_view} message] $message
} {1 {arcs a_fall a_rise b_fall in the log}}

finish
