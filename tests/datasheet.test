# Datasheet timing tests

source [file join [file dirname [info script]] testlib.tcl]

set ::work [makeDirectory datasheet]
set ::program [file join $::project_root char datasheet.tcl]
set ::liberty_path [case_path datasheet typical.lib]
set ::fixture [read_text $::liberty_path]
set ::cell bacelle__c2_weak_1
set ::arcs {A rise B A fall !B B rise A B fall !A}

# Read the fixture's Q tables line by line into a dict of cell, related pin, when and table kind
proc liberty_tables {text} {
    set tables [dict create]
    set kind ""
    foreach line [split $text \n] {
        regexp {^\s*cell \((\w+)\)} $line -> cell
        regexp {^\s*related_pin : "(\w+)";} $line -> pin
        regexp {^\s*when : "(!?\w+)";} $line -> when
        if {[regexp {^\s*(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \((delay|energy)_7x7\) \{} \
                 $line -> kind]} {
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

# Index lists of the fixture's delay template
proc template_index {text name} {
    if {![regexp "lu_table_template \\(delay_7x7\\) \\{\[^\\}\]*$name \\(\"(\[^\"\]*)\"\\);" $text -> list]} {
        error "no $name in delay_7x7"
    }
    return [split [string map {" " ""} $list] ,]
}

# List-tables of a generated file as a dict of title and rows, the header row first
proc rst_tables {text} {
    set tables [dict create]
    set title ""
    foreach line [split $text \n] {
        if {[regexp {^\.\. list-table:: (.*)$} $line -> title]} {
            dict set tables $title {}
            continue
        }
        if {$title eq ""} {
            continue
        }
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            dict lappend tables $title [list $cell]
        } elseif {[regexp {^     - (.*)$} $line -> cell]} {
            set rows [dict get $tables $title]
            lset rows end [list {*}[lindex $rows end] $cell]
            dict set tables $title $rows
        }
    }
    return $tables
}

# The row of a table whose first cell is given
proc table_row {tables title first} {
    foreach row [dict get $tables $title] {
        if {[lindex $row 0] eq $first} {
            return [lrange $row 1 end]
        }
    }
    error "$title: no row $first"
}

# Title of the one table whose title starts with the given text
proc table_title {tables start} {
    set found [lsearch -all -inline -glob [dict keys $tables] "$start*"]
    if {[llength $found] != 1} {
        error "[llength $found] tables start with '$start'"
    }
    return [lindex $found 0]
}

# Mismatches of shown numbers against Liberty entries times scale, within half the last place
proc mismatches {shown entries scale places what} {
    set wrong {}
    if {[llength $shown] != [llength $entries]} {
        return [list "$what: [llength $shown] values, not [llength $entries]"]
    }
    foreach value $shown entry $entries {
        if {![string is double -strict $value]
                || abs($value - $entry * $scale) > 0.5 * 10.0 ** -$places + 1e-9} {
            lappend wrong "$what: $value for $entry"
        }
    }
    return $wrong
}

# Run the generator; the status is 0 on success
proc run_generator {args} {
    puts "running char/datasheet.tcl $args"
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

# Write a changed fixture, run the generator on it for one cell, and check the edit took
proc run_changed {name from to {cells bacelle__c2_weak_1}} {
    if {[string first $from $::fixture] < 0} {
        error "no '$from' in the fixture"
    }
    set path [write_scratch [file join $::work changed $name.lib] [string map [list $from $to] $::fixture]]
    return [run_generator --liberty $path --out [file join $::work changed_out $name] --cells $cells]
}

set ::tables [liberty_tables $::fixture]
set ::transitions [template_index $::fixture index_1]
set ::loads [template_index $::fixture index_2]

# Generator on the fixture

set ::out [file join $::work out]
lassign [run_generator --liberty $::liberty_path --out $::out --cells $::cell] ::status ::output
set ::timing_path [file join $::out $::cell.timing.rst]
set ::svg_path [file join $::out $::cell.delay.svg]
set ::timing [expr {[file exists $::timing_path] ? [read_text $::timing_path] : ""}]
set ::svg [expr {[file exists $::svg_path] ? [read_text $::svg_path] : ""}]
set ::shown [rst_tables $::timing]
regexp {input transition of (\S+) ps \(index_1 entry\s+(\d+),} $::timing -> ::stated ::entry

test run-status {the generator ends with status 0 and reports both files} {
    list $::status [regexp -all -line {^datasheet: wrote \S+\.(rst|svg)$} $::output] \
        [lsort [glob -nocomplain -tails -directory $::out *]]
} [list 0 2 [lsort [list $::cell.timing.rst $::cell.delay.svg]]]

test fixture-read {the test's own reader finds six 7 by 7 tables for every arc} {
    set shapes {}
    foreach {pin edge when} $::arcs {
        dict for {kind rows} [dict get $::tables $::cell $pin $when] {
            lappend shapes [llength $rows] {*}[lsort -unique [lmap row $rows {llength $row}]]
        }
    }
    list [llength $shapes] [lsort -unique $shapes] [llength $::transitions] [llength $::loads]
} {24 7 7 7}

test fixture-discriminates {every shown entry stands apart from its neighbour rows, the other edge and the other input} {
    set clashes {}
    foreach {pin edge when} $::arcs {
        set other_pin [expr {$pin eq "A" ? "B" : "A"}]
        set other_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        set other_when [expr {[string index $when 0] eq "!" ? [string range $when 1 end] : "!$when"}]
        foreach {kind other places} [list cell_$edge cell_$other_edge 1 ${edge}_transition \
                                         ${other_edge}_transition 1 ${edge}_power ${other_edge}_power 2] {
            set rows [dict get $::tables $::cell $pin $when $kind]
            set gap [expr {10.0 ** -$places / 1000}]
            for {set j 0} {$j < 7} {incr j} {
                set value [lindex $rows 3 $j]
                set others [list [lindex $rows 2 $j] [lindex $rows 4 $j] \
                                [lindex [dict get $::tables $::cell $pin $other_when $other] 3 $j]]
                foreach neighbour [list [expr {[string index $when 0] eq "!" ? "!$pin" : $pin}]] {
                    lappend others [lindex [dict get $::tables $::cell $other_pin $neighbour $kind] 3 $j]
                }
                foreach neighbour $others {
                    if {abs($neighbour - $value) <= $gap} {
                        lappend clashes "$pin $kind column $j: $value and $neighbour"
                    }
                }
            }
        }
    }
    set clashes
} {}

test header {the first lines name the generator and the Liberty and say not to edit} {
    set head [join [lrange [split $::timing \n] 0 1] " "]
    list [string match ".. $::cell.timing.rst: generated by char/datasheet.tcl from *" $head] \
        [string match "* tests/cases/datasheet/typical.lib; do not edit.*" $head]
} {1 1}

test stated-transition {the stated input transition is index_1 at the stated entry, in ps} {
    list $::entry [expr {abs($::stated - [lindex $::transitions $::entry] * 1000) <= 0.05}]
} {3 1}

test conditions {the corner and its process, voltage and temperature are the library's} {
    set title Conditions
    lmap first {corner {process factor} {voltage (V)} {temperature (C)}} {table_row $::shown $title $first}
} {tt_027C_1v80 1 1.80 27}

test loads {the columns of every arc table are index_2 in fF} {
    set wrong {}
    foreach start {Delay {Output transition} {Internal energy}} {
        set header [lindex [dict get $::shown [table_title $::shown $start]] 0]
        lappend wrong {*}[lrange $header 0 1]
        foreach column [lrange $header 2 end] load $::loads {
            if {abs($column - $load * 1000) > 0.0005 * $load * 1000} {
                lappend wrong "$start: $column for $load"
            }
        }
    }
    set wrong
} {arc when arc when arc when}

test delays-exact {every delay and transition is the Liberty's entry times 1000 at the stated entry} {
    set wrong {}
    foreach {pin edge when} $::arcs {
        set arc "$pin to Q $edge"
        foreach start {Delay {Output transition}} kind [list cell_$edge ${edge}_transition] {
            set row [table_row $::shown [table_title $::shown $start] $arc]
            if {[lindex $row 0] ne "``$when``"} {
                lappend wrong "$arc when [lindex $row 0]"
            }
            set entries [lindex [dict get $::tables $::cell $pin $when $kind] $::entry]
            lappend wrong {*}[mismatches [lrange $row 1 end] $entries 1000 1 "$arc $kind"]
        }
    }
    set wrong
} {}

test energy-exact {every energy is the matching internal_power group's entry in fJ} {
    set wrong {}
    foreach {pin edge when} $::arcs {
        set arc "$pin to Q $edge"
        set row [table_row $::shown [table_title $::shown "Internal energy"] $arc]
        set entries [lindex [dict get $::tables $::cell $pin $when ${edge}_power] $::entry]
        lappend wrong {*}[mismatches [lrange $row 1 end] $entries 1000 2 "$arc ${edge}_power"]
    }
    set wrong
} {}

test capacitance {pin capacitance is the rise and fall capacitance in fF} {
    set wrong {}
    foreach pin {A B} {
        if {![regexp "pin \\($pin\\) \\{\[^\\}\]*rise_capacitance : (\\S+);\\s*fall_capacitance : (\\S+);" \
                  $::fixture -> rise fall]} {
            error "no capacitance of $pin in the fixture"
        }
        lappend wrong {*}[mismatches [table_row $::shown "Input capacitance (fF)" $pin] [list $rise $fall] \
                              1000 3 "pin $pin"]
    }
    set wrong
} {}

test leakage {every leakage state and the mean are the library's in nW} {
    set cell_text [string range $::fixture [string first "cell ($::cell)" $::fixture] end]
    regexp {cell_leakage_power : (\S+);} $cell_text -> mean
    set states [regexp -all -inline {leakage_power \(\) \{\s*when : "([^"]*)";\s*value : (\S+);} $cell_text]
    set rows [lrange [dict get $::shown "Leakage (nW)"] 1 end]
    set wrong {}
    foreach {-> when value} $states row [lrange $rows 0 end-1] {
        if {[lindex $row 0] ne "``$when``" || abs([lindex $row 1] - $value) > 0.0005 * $value} {
            lappend wrong $row
        }
    }
    set last [lindex $rows end]
    list [expr {[llength $states] / 3}] [llength $rows] $wrong [lindex $last 0] \
        [expr {abs([lindex $last 1] - $mean) <= 0.0005 * $mean}]
} {6 7 {} {mean (``cell_leakage_power``)} 1}

test svg-header {the plot's first line says it is generated and by what} {
    set lines [split $::svg \n]
    list [string match "<!-- $::cell.delay.svg: generated by char/datasheet.tcl from" [lindex $lines 0]] \
        [string match "*tests/cases/datasheet/typical.lib; do not edit. -->" [lindex $lines 1]] \
        [string match "<svg xmlns=\"http://www.w3.org/2000/svg\" *" [lindex $lines 2]] [lindex $lines end-1]
} {1 1 1 </svg>}

test svg-points {the plot holds four lines of seven points, one marker for each, and four legend entries} {
    set lines [regexp -all -inline {<polyline class="arc"[^>]* points="([^"]*)"/>} $::svg]
    list [regexp -all {class="point"} $::svg] [regexp -all {class="legend"} $::svg] \
        [expr {[llength $lines] / 2}] [lsort -unique [lmap {-> points} $lines {llength $points}]] \
        [regexp -all {>load \(fF\)</text>} $::svg] [regexp -all {>delay \(ps\)</text>} $::svg]
} {28 4 4 7 1 1}

test svg-order {each line runs left to right and its height follows the delays of its arc} {
    set wrong {}
    set lines [regexp -all -inline {<polyline class="arc"[^>]* points="([^"]*)"/>} $::svg]
    foreach {-> points} $lines {pin edge when} $::arcs {
        set delays [lindex [dict get $::tables $::cell $pin $when cell_$edge] $::entry]
        set previous {}
        foreach point $points delay $delays {
            lassign [split $point ,] x y
            if {[llength $previous]} {
                lassign $previous px py pdelay
                if {$x <= $px || ($delay > $pdelay) != ($y < $py)} {
                    lappend wrong "$pin $edge at $point"
                }
            }
            set previous [list $x $y $delay]
        }
    }
    set wrong
} {}

# Runs that must fail

test missing-liberty {a missing Liberty fails and names it} {
    lassign [run_generator --liberty [file join $::work no_such.lib] --out $::work/none] status output
    list $status [string match "datasheet: cannot read *no_such.lib*" $output]
} {1 1}

test missing-cell {a cell missing from the Liberty fails, names the cell and writes nothing} {
    lassign [run_changed missing_cell "cell ($::cell)" "cell (bacelle__c2_other_1)"] status output
    list $status [string match "*$::cell: no cell group in the Liberty*" $output] \
        [glob -nocomplain -directory [file join $::work changed_out missing_cell] *]
} {1 1 {}}

test incomplete-cell {a cell without input pins fails before any file is written} {
    lassign [run_generator --liberty [fixture_path verilog typical.lib] --out [file join $::work partial]] status output
    list $status [string match "*bacelle__c2_conv_1: no pin (A)*" $output] \
        [glob -nocomplain -directory [file join $::work partial] *]
} {1 1 {}}

test missing-table {a timing group without its transition table fails and names the arc} {
    lassign [run_changed missing_table "fall_transition (" "fall_slope ("] status output
    list $status [string match "*$::cell: Q from A when !B: no fall_transition table*" $output]
} {1 1}

test missing-energy {an arc without its internal_power group fails} {
    set from "related_pin : \"B\";\n        when : \"!A\";\n        fall_power"
    lassign [run_changed missing_energy $from [string map {!A !A&Q} $from]] status output
    list $status [string match "*$::cell: no internal_power group of Q from B when !A*" $output]
} {1 1}

test garbled-entry {a garbled table entry fails, in the shown row or another} {
    set results {}
    set row [lindex [dict get $::tables $::cell A B cell_rise] 0]
    foreach position {0 5} {
        set from "\"[join $row {, }]\""
        set to "\"[join [lreplace $row $position $position 1.2.3] {, }]\""
        lassign [run_changed garbled_$position $from $to] status output
        lappend results $status [string match "*$::cell: Q from A when B, cell_rise row 1: '1.2.3' is not a number*" $output]
    }
    set results
} {1 1 1 1}

test garbled-attribute {a garbled capacitance or leakage value fails} {
    set results {}
    foreach {name from to message} {
        capacitance "rise_capacitance : 0.002708656;" "rise_capacitance : 2.7f;"
            "pin (A) rise_capacitance: '2.7f' is not a number"
        leakage "value : 0.2611296;" "value : none;" "leakage_power when !A&!B value: 'none' is not a number"
    } {
        lassign [run_changed garbled_$name $from $to] status output
        lappend results $status [string match "*$::cell: $message*" $output]
    }
    set results
} {1 1 1 1}

test units {a time or load unit other than 1ns and 1pF fails} {
    set results {}
    foreach {name from to message} {
        time {time_unit : "1ns";} {time_unit : "1ps";} "time_unit is '1ps', not 1ns"
        load "capacitive_load_unit (1, pf);" "capacitive_load_unit (1, ff);"
            "capacitive_load_unit is (1, ff), not (1, pf)"
    } {
        lassign [run_changed units_$name $from $to] status output
        lappend results $status [string match "*units_$name.lib: $message*" $output]
    }
    set results
} {1 1 1 1}

test bad-option {an unknown option fails with the usage} {
    lassign [run_generator --library $::liberty_path] status output
    list $status [string match "*bad option '--library'*usage:*" $output]
} {1 1}

# Least pulse table of a reset cell

set ::reset_cell bacelle__c2_conv_reset_1
set ::reset_fixture [read_text [case_path datasheet reset.lib]]

# Write a changed reset case, run the generator on it, and check the edit took
proc run_reset {name {from {}} {to {}}} {
    if {$from ne "" && [string first $from $::reset_fixture] < 0} {
        error "no '$from' in the reset case"
    }
    set path [write_scratch [file join $::work reset $name.lib] [string map [list $from $to] $::reset_fixture]]
    set out [file join $::work reset_out $name]
    lassign [run_generator --liberty $path --out $out --cells $::reset_cell] status output
    set path [file join $out $::reset_cell.timing.rst]
    return [list $status $output [expr {[file exists $path] ? [read_text $path] : ""}]]
}

# Index and values of the case's pulse table
regexp {lu_table_template \(pulse_width_7\) \{[^\}]*index_1 \("([^"]*)"\);} $::reset_fixture -> ::pulse_index
regexp {timing_type : min_pulse_width;\s*fall_constraint \(pulse_width_7\) \{\s*values \("([^"]*)"\);} \
    $::reset_fixture -> ::pulse_values
set ::pulse_index [split [string map {" " ""} $::pulse_index] ,]
set ::pulse_values [split [string map {" " ""} $::pulse_values] ,]
lassign [run_reset plain] ::reset_status ::reset_output ::reset_timing
set ::reset_shown [rst_tables $::reset_timing]
set ::pulse_title "Least RESET_B low pulse (ps) by input transition (ps)"

test pulse-case-read {the test's own reader finds seven transitions and seven widths in the reset case} {
    list [llength $::pulse_index] [llength $::pulse_values] [llength [lsort -unique $::pulse_values]]
} {7 7 7}

test pulse-run {the generator writes the reset cell's files with status 0} {
    list $::reset_status [regexp -all -line {^datasheet: wrote \S+\.(rst|svg)$} $::reset_output]
} {0 2}

test pulse-table {the pulse table's columns are index_1 and its row the fall_constraint entries, both in ps} {
    set rows [dict get $::reset_shown $::pulse_title]
    set header [lindex $rows 0]
    set row [lindex $rows 1]
    list [llength $rows] [lindex $header 0] [lindex $row 0] \
        [mismatches [lrange $header 1 end] $::pulse_index 1000 1 transition] \
        [mismatches [lrange $row 1 end] $::pulse_values 1000 1 width]
} {2 pin {RESET_B low} {} {}}

test pulse-table-last {the pulse table closes the file, after the arc tables, with one newline} {
    list [lindex [dict keys $::reset_shown] end] [string match "*\n\n" $::reset_timing] \
        [string match "*\n" $::reset_timing]
} [list $::pulse_title 0 1]

test pulse-none-plain {a cell without a pulsed input gets no pulse table} {
    lsearch -all -inline -glob [dict keys $::shown] Least*
} {}

test pulse-missing-group {a reset cell without its min_pulse_width group fails and writes nothing} {
    lassign [run_reset missing_group "timing_type : min_pulse_width;" "timing_type : min_period;"] status output text
    list $status [string match "*$::reset_cell: pin (RESET_B): no min_pulse_width timing group*" $output] $text
} {1 1 {}}

test pulse-other-related {a min_pulse_width group related to another pin fails} {
    lassign [run_reset related "related_pin : \"RESET_B\";\n        timing_type : min_pulse_width;" \
                 "related_pin : \"A\";\n        timing_type : min_pulse_width;"] status output
    list $status [string match "*pin (RESET_B): the min_pulse_width group is related to 'A', not RESET_B*" $output]
} {1 1}

test pulse-garbled {a garbled width fails} {
    set from "values (\"[join $::pulse_values {, }]\")"
    set to "values (\"[join [lreplace $::pulse_values 2 2 0.2x] {, }]\")"
    lassign [run_reset garbled $from $to] status output
    list $status [string match "*pin (RESET_B), fall_constraint: '0.2x' is not a number*" $output]
} {1 1}

test pulse-short {a pulse table one width short fails} {
    set from "values (\"[join $::pulse_values {, }]\")"
    set to "values (\"[join [lrange $::pulse_values 0 end-1] {, }]\")"
    lassign [run_reset short $from $to] status output
    list $status [string match "*pin (RESET_B), fall_constraint holds 6 values, not 7*" $output]
} {1 1}

test pulse-missing-template {a pulse table whose template is missing fails} {
    lassign [run_reset template "lu_table_template (pulse_width_7)" "lu_table_template (pulse_other_7)"] status output
    list $status [string match "*pin (RESET_B), fall_constraint: no lu_table_template (pulse_width_7)*" $output]
} {1 1}

finish
