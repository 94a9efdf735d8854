# Verilog writer tests

source [file join [file dirname [info script]] testlib.tcl]

set ::work [makeDirectory verilog]
set ::program [file join $::project_root char verilog.tcl]
set ::liberty_path [fixture_path verilog typical.lib]
set ::fixture [read_text $::liberty_path]
set ::cells {bacelle__c2_weak_1 bacelle__c2_conv_1 bacelle__c2_sym_1}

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

# Delays of a generated view as a dict of pin and {rise fall}
proc specify_delays {path} {
    set delays [dict create]
    foreach {-> pin rise fall} [regexp -all -inline -line {^\s*\((\w+) => Q\) = \(([^,()]+), ([^,()]+)\);$} \
                                    [read_text $path]] {
        dict set delays $pin [list $rise $fall]
    }
    return $delays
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

set ::tables [liberty_tables $::fixture]
set ::row4 [lindex [dict get $::tables bacelle__c2_conv_1 A B cell_rise] 3]
set ::conv_text [read_text [file join $::project_root cells bacelle__c2_conv_1 bacelle__c2_conv_1.v]]

# Writer on the fixture

set ::out [file join $::work out]
lassign [run_writer --liberty $::liberty_path --out $::out] ::status ::output

test run-status {the writer ends with status 0 and reports every file it wrote} {
    list $::status [regexp -all -line {^verilog: wrote \S+\.v$} $::output] \
        [lsort [glob -nocomplain -tails -directory $::out *]]
} [list 0 3 [lsort [lmap cell $::cells {string cat $cell .v}]]]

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
} {48 7}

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

test delays-exact {every specify delay is the Liberty's text at transition entry 3 and load entry 3} {
    set wrong {}
    foreach cell $::cells {
        set delays [specify_delays [file join $::out $cell.v]]
        if {[lsort [dict keys $delays]] ne {A B}} {
            lappend wrong "$cell paths [dict keys $delays]"
            continue
        }
        foreach {pin other} {A B B A} {
            set rise [lindex [dict get $::tables $cell $pin $other cell_rise] 3 3]
            set fall [lindex [dict get $::tables $cell $pin !$other cell_fall] 3 3]
            if {[dict get $delays $pin] ne [list $rise $fall]} {
                lappend wrong "$cell $pin: [dict get $delays $pin], not $rise $fall"
            }
        }
    }
    set wrong
} {}

test header {the first lines name the generator, both sources, the grid point and say not to edit} {
    set head [join [lrange [split [read_text [file join $::out bacelle__c2_conv_1.v]] \n] 0 3] " "]
    lassign [grid_point $::fixture] transition load
    list [string match "// bacelle__c2_conv_1: generated by char/verilog.tcl *" $head] \
        [string match "* cells/bacelle__c2_conv_1/bacelle__c2_conv_1.v *" $head] \
        [string match "* tests/fixtures/verilog/typical.lib*" $head] [string match "*do not edit*" $head] \
        [string match "* $transition ns * $load pF*" $head] [list $transition $load]
} {1 1 1 1 1 {0.122474 0.008821836}}

test module-kept {less its header and specify block, the view is the behaviour file} {
    set lines [split [read_text [file join $::out bacelle__c2_conv_1.v]] \n]
    set lines [lrange $lines [expr {[lsearch -exact $lines ""] + 1}] end]
    set start [lsearch -exact $lines "    specify"]
    set end [lsearch -exact $lines "    endspecify"]
    list [lindex $lines [expr {$end + 2}]] [expr {$end - $start}] \
        [expr {[join [lreplace $lines $start [expr {$end + 1}]] \n] eq $::conv_text}]
} {endmodule 3 1}

test reformatted {values on one line, tabs and comments give the same delays} {
    regsub -all {\\\n\s*} $::fixture {} text
    set text [string map {", " " ,\t" "values (" "values /* rows */ (\n"} $text]
    set out [file join $::work reformatted]
    lassign [run_writer --liberty [write_scratch [file join $::work reformatted.lib] $text] \
                 --out $out] status output
    list $status [lmap cell $::cells {
        expr {[specify_delays [file join $out $cell.v]] eq [specify_delays [file join $::out $cell.v]]}
    }]
} {0 {1 1 1}}

# Runs that must fail

test missing-liberty {a missing Liberty fails and names it} {
    lassign [run_writer --liberty [file join $::work no_such.lib] --out $::work/none] status output
    list $status [string match "*cannot read *no_such.lib*" $output]
} {1 1}

test missing-behaviour {a missing behaviour file fails and names the cell} {
    lassign [run_writer --liberty $::liberty_path --behaviour [file join $::work no_cells] \
                 --out $::work/none] status output
    list $status [string match "verilog: bacelle__c2_weak_1: cannot read *bacelle__c2_weak_1.v*" $output]
} {1 1}

test missing-cell {a cell missing from the Liberty fails and no view is written} {
    set text [string map {"cell (bacelle__c2_sym_1)" "cell (bacelle__c2_other_1)"} $::fixture]
    lassign [run_changed missing_cell $text $::cells] status output
    list $status [string match "*bacelle__c2_sym_1: no cell group in the Liberty*" $output] \
        [glob -nocomplain -directory [file join $::work changed_out missing_cell] *]
} {1 1 {}}

test missing-timing {a missing timing group fails and names the cell and the arc} {
    set text [edit_cell $::fixture bacelle__c2_conv_1 {string map {{when : "!A";} {when : "!A&Q";}}}]
    lassign [run_changed missing_timing $text] status output
    list $status [string match "*bacelle__c2_conv_1: no timing group of Q from B when !A*" $output]
} {1 1}

test missing-table {a timing group without its table fails} {
    set text [edit_cell $::fixture bacelle__c2_conv_1 {string map {"cell_fall (" "cell_falls ("}}]
    lassign [run_changed missing_table $text] status output
    list $status [string match "*bacelle__c2_conv_1: timing of Q from A when !B: no cell_fall table*" $output]
} {1 1}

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

finish
