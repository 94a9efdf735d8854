# Reset bench: columns, kit wrapper and post step

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root bench studylib.tcl]

set ::study [file join $::project_root bench study.tcl]

# Run study.tcl, whose paths are the project's
proc study {args} {
    set status [catch {exec [info nameofexecutable] $::study {*}$args 2>@1} output]
    return [list $status $output]
}

# One printed figure, or "missing"
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return missing
    }
    return $value
}

# Columns and kit cells

test columns-reset {the reset columns, each at the base load} {
    lmap column [study::columns signoff reset] {
        list [dict get $column name] [dict get $column subckt] [dict get $column parts]
    }
} {{c2_conv bacelle__c2_conv_1 delay} {c2_reset study_c2_reset_held {delay hold}} {maj3_and2 study_maj3_and2_rc_held delay}}

test kit-reset {the reset bench's wrapper takes maj3_1 and and2_1, and holds the reset cell} {
    list [study::kit reset] [study::kit release] [study::held_cells reset] [study::held_cells study]
} {{sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__and2_1} sky130_fd_sc_hd__maj3_2 bacelle__c2_conv_reset_1 {}}

test columns-reset-pex {the reset bench has no pex set} {
    list [catch {study::columns pex reset} message] [string match "*known: signoff*" $message]
} {1 1}

# Deck

test deck-reset-wrappers {the deck renames both kit cells, feeds X back through and2_1 and ties RESET_B high} -body {
    set out [file join [temporaryDirectory] reset.sp]
    lassign [study deck --bench reset --out $out \
                 --reference {tests/cases/release/maj3_1_rc.spice tests/fixtures/reset/and2_1_rc.spice}] status output
    set text [read_text $out]
    file delete $out
    list $status [lindex [split $text \n] 0] \
        [regexp -line {^X0 A B Q VGND VNB VPB VPWR X study_maj3_1_rc$} $text] \
        [regexp -line {^X1 X VPWR VGND VNB VPB VPWR Q study_and2_1_rc$} $text] \
        [regexp -line {^X0 A B VPWR Q VPWR VGND VPB VNB bacelle__c2_conv_reset_1$} $text] \
        [regexp -line {^Xc2_reset_q1_a1b0 .* study_c2_reset_held$} $text] \
        [regexp -line {^Vs_c2_reset_q1_a1b0 hi_c2_reset_q1_a1b0 xc2_reset_q1_a1b0\.x0\.qn 0$} $text]
} -result {0 {bacelle C2 reset bench} 1 1 1 1 1}

test deck-reset-one-reference {one reference netlist for the two kit cells fails} {
    lassign [study deck --bench reset --out [file join [temporaryDirectory] nokit.sp] \
                 --reference tests/cases/release/maj3_1_rc.spice] status output
    list $status [string match "*lists 1 netlists for the 2 kit cells*" $output]
} {1 1}

test deck-reset-swapped-references {the kit netlists in the wrong order fail} {
    lassign [study deck --bench reset --out [file join [temporaryDirectory] nokit.sp] \
                 --reference {tests/fixtures/reset/and2_1_rc.spice tests/cases/release/maj3_1_rc.spice}] status output
    list $status [string match "*one sky130_fd_sc_hd__maj3_1*" $output]
} {1 1}

test run-missing-held-netlist {a run whose netlists lack the held cell fails before ngspice} -setup {
    set folder [file join [temporaryDirectory] held_netlists]
    file mkdir $folder
    flow::write_file [file join $folder bacelle__c2_conv_1.spice] ".subckt bacelle__c2_conv_1 A B Q VPWR VGND VPB VNB\n.ends\n"
} -body {
    lassign [study run --bench reset --conditions tt_027C_1v80 --netlists $folder \
                 --build [file join [temporaryDirectory] nokit_build]] status output
    list $status [string match "*cannot read*bacelle__c2_conv_reset_1.spice*" $output] [string match "*started*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1 0}

# Shared readers

test supply-joules {a supply's energy is its charge less the leakage over the window, times the supply} -body {
    # 20 fC drawn, 1 uA of leakage over 3.5 ns is 3.5 fC, so 16.5 fC at 1.8 V is 29.7 fJ
    format %.4g [study::supply_joules {vdd 1.8 load 1e-14 window 3.5e-9} -2e-14 -1e-6]
} -result 2.97e-14

test setup-line-garbled {a setup line with a field out of place fails} -body {
    study::setup_line {setup vdd 1.8 window 1e-14 load 3.5e-9} "study: setup vdd 1.8 window 1e-14 load 3.5e-9"
} -returnCodes error -result {garbled setup line 'study: setup vdd 1.8 window 1e-14 load 3.5e-9'}

test kit-text-missing {a kit netlist that cannot be read fails, naming it} -body {
    study::kit_text reset [list [case_path release maj3_1_rc.spice] [file join [temporaryDirectory] nokit_and2_1.spice]]
} -returnCodes error -match glob -result {*nokit_and2_1.spice: cannot read *}

# Post step, on the study lines of one run

test post-reset {post prints the reset cell's hold and the ratios of its slowest arcs} -body {
    lassign [study post --bench reset --log tests/cases/reset/log.txt] status output
    set reset [figure $output c2_reset_a_rise_ps]
    set kit [figure $output maj3_and2_a_rise_ps]
    set conv [figure $output c2_conv_a_rise_ps]
    list $status [figure $output c2_reset_hold_qcrit_fC] [figure $output c2_reset_maj3_ratio] \
        [format %.4f [expr {$reset / $kit}]] [figure $output c2_reset_conv_ratio] [format %.4f [expr {$reset / $conv}]]
} -result {0 6.84252 0.5865 0.5865 1.1616 1.1616}

test post-reset-no-hold {a log without the reset cell's hold lines fails} -body {
    set path [file join [temporaryDirectory] nohold.log]
    flow::write_file $path [join [lsearch -all -inline -not [split [read_text [case_path reset log.txt]] \n] \
                                      "study: c2_reset hold *"] \n]
    lassign [study post --bench reset --log $path] status output
    file delete $path
    list $status [string match "*c2_reset: no hold figures in the log*" $output]
} -result {1 1}

finish
