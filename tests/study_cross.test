# Study cross-checks: comparisons and one full run

source [file join [file dirname [info script]] testlib.tcl]
set ::program [file join $::project_root bench study_cross.tcl]
source $::program

proc fails {script pattern} {
    list [catch {uplevel 1 $script} message] [string match $pattern $message]
}

# Energy runs: raw rise energy grows by 32.4 fJ plus RISE, fall energy by FALL
proc energy_sides {rise fall} {
    set light {load 1e-14 vdd 1.8 energy_rise_fJ 10.0 energy_fall_fJ 20.0}
    set heavy [dict create load 2e-14 vdd 1.8 energy_rise_fJ [expr {10.0 + $rise}] \
                   energy_fall_fJ [expr {20.0 + $fall}]]
    return [list $light $heavy]
}

proc energy_verdict {rise fall} {
    dict get [cross::energy_check {*}[energy_sides $rise $fall] 1.80 0.10] verdict
}

proc writes {rise_a rise_b fall_a fall_b} {
    return [dict create rise_a $rise_a rise_b $rise_b fall_a $fall_a fall_b $fall_b]
}

proc delays {a_rise a_fall b_rise b_fall} {
    return [dict create a_rise_ps $a_rise a_fall_ps $a_fall b_rise_ps $b_rise b_fall_ps $b_fall]
}

set ::fight [writes 1.0 1.0 1.3 1.3]
set ::pex [delays 230 310 235 312]

# Relative agreement

test agrees-inside-above {4.99 % over the reference agrees within 5 %} {
    cross::agrees 1.0499 1.0 0.05
} 1

test agrees-past-above {5.01 % over the reference does not} {
    cross::agrees 1.0501 1.0 0.05
} 0

test agrees-inside-below {4.99 % under the reference agrees within 5 %} {
    cross::agrees 0.9501 1.0 0.05
} 1

test agrees-past-below {5.01 % under the reference does not} {
    cross::agrees 0.9499 1.0 0.05
} 0

test agrees-both-orders {a factor of 2 fails whichever value is the reference} {
    list [cross::agrees 2.0 1.0 0.25] [cross::agrees 1.0 2.0 0.25]
} {0 0}

test agrees-non-number {a value that is not a number fails} {
    fails {cross::agrees never 1.0 0.05} "*cannot read 'never'*"
} {1 1}

test agrees-zero-reference {a zero reference fails} {
    fails {cross::agrees 0.0 0 0.05} "*reference is zero*"
} {1 1}

test below-non-number {a limit test of a non-number fails} {
    fails {cross::below {} 3.24} "*cannot read ''*"
} {1 1}

# Energy: 32.4 fJ within 10 %, fall change under 3.24 fJ

test energy-rise-inside {a rise change of 35.63 fJ passes} {
    energy_verdict 3.23 0
} pass

test energy-rise-past {a rise change of 35.65 fJ fails} {
    energy_verdict 3.25 0
} fail

test energy-rise-short {a rise change of 29.15 fJ fails} {
    energy_verdict -3.25 0
} fail

test energy-no-growth {raw rise energy that does not grow fails} {
    energy_verdict -32.4 0
} fail

test energy-fall-inside {a fall change of -3.23 fJ passes} {
    energy_verdict 0 -3.23
} pass

test energy-fall-past {a fall change of 3.25 fJ fails} {
    energy_verdict 0 3.25
} fail

test energy-hand-figure {the hand figure is 10 fF * (1.80 V)^2} {
    set result [cross::energy_check {*}[energy_sides 0 0] 1.80 0.10]
    format %.3f [dict get $result figures hand_fJ]
} 32.400

test energy-loads-swapped {runs in the wrong order fail} {
    lassign [energy_sides 0 0] light heavy
    fails {cross::energy_check $heavy $light 1.80 0.10} "*load must be the greater*"
} {1 1}

test energy-loads-equal {runs at equal loads fail for their order} {
    lassign [energy_sides 0 0] light
    fails {cross::energy_check $light $light 1.80 0.10} "*load must be the greater*"
} {1 1}

test energy-missing {a run without its fall energy fails} {
    lassign [energy_sides 0 0] light heavy
    dict unset heavy energy_fall_fJ
    fails {cross::energy_check $light $heavy 1.80 0.10} "*no figure energy_fall_fJ*"
} {1 1}

# Write times: every case and the worst within 5 % of the fight bench

test write-inside {every case 4.9 % slow, worst included, passes} {
    set study [writes 1.049 1.049 1.3637 1.3637]
    dict set study worst 1.3637
    dict get [cross::write_check $study $::fight 0.05] verdict
} pass

test write-past {one case 5.1 % slow fails} {
    set study [writes 1.0 1.051 1.3 1.3]
    dict set study worst 1.3
    dict get [cross::write_check $study $::fight 0.05] verdict
} fail

test write-worst-past {a worst that misses the fight bench's worst fails} {
    set study [writes 1.0 1.0 1.3 1.3]
    dict set study worst 1.37
    dict get [cross::write_check $study $::fight 0.05] verdict
} fail

test write-edges-swapped {rise and fall swapped fail} {
    set study [writes 1.3 1.3 1.0 1.0]
    dict set study worst 1.3
    dict get [cross::write_check $study $::fight 0.05] verdict
} fail

test write-never {a write that never lands fails} {
    set study [writes 1.0 1.0 never 1.3]
    dict set study worst never
    fails {cross::write_check $study $::fight 0.05} "*cannot read 'never'*"
} {1 1}

test write-missing {a fight case missing fails} {
    set study [writes 1.0 1.0 1.3 1.3]
    dict set study worst 1.3
    set fight $::fight
    dict unset fight fall_b
    fails {cross::write_check $study $fight 0.05} "*no figure fall_b*"
} {1 1}

# Delays against the Liberty: every arc within 5 %

set ::liberty [delays 225.9 309.1 229.7 311.9]

test delay-inside {an arc 4.9 % slow passes} {
    dict get [cross::delay_check [delays 236.969 309.1 229.7 311.9] $::liberty 0.05 {study liberty}] verdict
} pass

test delay-past {an arc 5.1 % fast fails} {
    dict get [cross::delay_check [delays 225.9 293.336 229.7 311.9] $::liberty 0.05 {study liberty}] verdict
} fail

test delay-edges-swapped {A's rise and fall swapped fail} {
    dict get [cross::delay_check [delays 309.1 225.9 229.7 311.9] $::liberty 0.05 {study liberty}] verdict
} fail

test delay-both-orders {a factor of 2 fails whichever side is the reference} {
    set fast [delays 150 309.1 229.7 311.9]
    set slow [delays 300 309.1 229.7 311.9]
    list [dict get [cross::delay_check $fast $slow 0.05 {study liberty}] verdict] \
         [dict get [cross::delay_check $slow $fast 0.05 {study liberty}] verdict]
} {fail fail}

test delay-labels {the figures carry both labels} {
    dict keys [dict get [cross::delay_check $::liberty $::liberty 0.05 {study liberty}] figures arcs a_rise]
} {study_ps liberty_ps difference_pct}

test delay-missing {an arc missing from the study's figures fails} {
    fails {cross::delay_check [dict remove $::liberty b_fall_ps] $::liberty 0.05 {study liberty}} \
        "*no figure b_fall_ps*"
} {1 1}

# What a swap would move

test swap-margins {swapped edges move an arc at least 35.8 % and swapped inputs at most 1.7 %} {
    set margins [cross::swap_margins $::liberty]
    list [format %.1f [dict get $margins edge_swap_pct]] [format %.1f [dict get $margins pin_swap_pct]]
} {35.8 1.7}

test swap-edges-least {the input whose edges differ least sets the edge margin, in both orders} {
    set a_close [cross::swap_margins [delays 100 110 100 200]]
    set b_close [cross::swap_margins [delays 100 200 100 110]]
    list [dict get $a_close edge_swap_pct] [dict get $b_close edge_swap_pct]
} {10.0 10.0}

test swap-edges-larger-move {each input counts the larger of its two moves} {
    dict get [cross::swap_margins [delays 100 125 100 125]] edge_swap_pct
} 25.0

test swap-pins-greatest {the arcs whose inputs differ most set the input margin, in both orders} {
    set rise_apart [cross::swap_margins [delays 100 200 150 200]]
    set fall_apart [cross::swap_margins [delays 100 200 100 300]]
    list [dict get $rise_apart pin_swap_pct] [dict get $fall_apart pin_swap_pct]
} {50.0 50.0}

test swap-zero {a delay that is not positive fails} {
    fails {cross::swap_margins [delays 0 200 100 110]} "*not positive*"
} {1 1}

test swap-missing {a missing arc fails} {
    fails {cross::swap_margins [dict remove $::liberty a_fall_ps]} "*no figure a_fall_ps*"
} {1 1}

# Liberty delays at the study's point

set ::typical [liberty::load [fixture_path verilog typical.lib]]

test liberty-delays-arcs {every arc is read from the conventional cell's tables} {
    lsort [dict keys [cross::liberty_delays $::typical bacelle__c2_conv_1 0.075 0.01]]
} {a_fall_ps a_rise_ps b_fall_ps b_rise_ps}

test liberty-delays-grid-point {at a grid point the delay is the table's entry} {
    set timing [liberty::arc $::typical bacelle__c2_conv_1 Q A B]
    lassign [liberty::table $::typical $timing cell_rise check] grid first second
    set value [dict get [cross::liberty_delays $::typical bacelle__c2_conv_1 [lindex $first 3] \
                             [lindex $second 3]] a_rise_ps]
    expr {abs($value - 1000.0 * [lindex $grid 3 3]) < 1e-9}
} 1

test liberty-delays-edges {rise comes from cell_rise when B and fall from cell_fall when !B} {
    set timing [liberty::arc $::typical bacelle__c2_conv_1 Q A !B]
    lassign [liberty::table $::typical $timing cell_fall check] grid first second
    set value [dict get [cross::liberty_delays $::typical bacelle__c2_conv_1 [lindex $first 2] \
                             [lindex $second 4]] a_fall_ps]
    expr {abs($value - 1000.0 * [lindex $grid 2 4]) < 1e-9}
} 1

test liberty-delays-thresholds {a Liberty that times delays at 40 % fails} {
    set text [read_text [fixture_path verilog typical.lib]]
    set text [string map {"input_threshold_pct_rise : 50" "input_threshold_pct_rise : 40"} $text]
    fails {cross::liberty_delays [liberty::read_library $text] bacelle__c2_conv_1 0.075 0.01} \
        "*input_threshold_pct_rise is '40', not 50*"
} {1 1}

# Liberty slew of the study's ramp

proc thresholds_changed {map} {
    set text [read_text [fixture_path verilog typical.lib]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the fixture holds none of '$map'"
    }
    return [liberty::read_library $changed]
}

test liberty-slew-study {the study's 0.125 ns ramp spans 0.6 * 0.125 = 0.075 ns between 20 and 80 %} {
    format %.6f [cross::liberty_slew $::typical $study::fast_ramp]
} 0.075000

test liberty-slew-ramp {a longer ramp moves the slew with it: 0.6 * 0.25 = 0.15 ns} {
    format %.6f [cross::liberty_slew $::typical 0.25]
} 0.150000

test liberty-slew-10-90 {a Liberty with 10 to 90 % slews gives 0.8 * 0.125 = 0.1 ns} {
    set library [thresholds_changed {"threshold_pct_rise : 20" "threshold_pct_rise : 10"
        "threshold_pct_fall : 20" "threshold_pct_fall : 10" "threshold_pct_rise : 80" "threshold_pct_rise : 90"
        "threshold_pct_fall : 80" "threshold_pct_fall : 90"}]
    format %.6f [cross::liberty_slew $library $study::fast_ramp]
} 0.100000

test liberty-slew-differ {rise and fall thresholds that differ fail} {
    fails {cross::liberty_slew [thresholds_changed {"slew_upper_threshold_pct_fall : 80" "slew_upper_threshold_pct_fall : 90"}] 0.125} \
        "*rise and fall slew thresholds differ*"
} {1 1}

test liberty-slew-reversed {a lower threshold above the upper one fails} {
    fails {cross::liberty_slew [thresholds_changed {"slew_lower_threshold_pct_rise : 20" "slew_lower_threshold_pct_rise : 85"}] 0.125} \
        "*rise slew thresholds 85 and 80 % are not in order*"
} {1 1}

test liberty-slew-missing {a Liberty without a slew threshold fails} {
    fails {cross::liberty_slew [thresholds_changed {"slew_upper_threshold_pct_fall : 80;" ""}] 0.125} \
        "*slew_upper_threshold_pct_fall is '', not a percentage*"
} {1 1}

test liberty-slew-garbled {a threshold that is no number fails} {
    fails {cross::liberty_slew [thresholds_changed {"slew_lower_threshold_pct_rise : 20" "slew_lower_threshold_pct_rise : twenty"}] 0.125} \
        "*slew_lower_threshold_pct_rise is 'twenty', not a percentage*"
} {1 1}

test liberty-slew-out-of-range {a threshold of 100 % fails} {
    fails {cross::liberty_slew [thresholds_changed {"slew_upper_threshold_pct_rise : 80" "slew_upper_threshold_pct_rise : 100"}] 0.125} \
        "*slew_upper_threshold_pct_rise is '100', not a percentage*"
} {1 1}

test liberty-delays-outside {a load beyond the table fails} {
    fails {cross::liberty_delays $::typical bacelle__c2_conv_1 0.075 0.2} "*outside*"
} {1 1}

test liberty-delays-no-cell {a cell that the Liberty lacks fails} {
    fails {cross::liberty_delays $::typical bacelle__nokit 0.075 0.01} "*no cell group*"
} {1 1}

# Extraction: every arc within 25 % of Magic's parasitic netlist

test extraction-inside {an arc 24.9 % fast passes} {
    dict get [cross::delay_check [delays 230 310 235 234.312] $::pex 0.25 {extracted pex}] verdict
} pass

test extraction-past {an arc 25.1 % slow fails} {
    dict get [cross::delay_check [delays 287.73 310 235 312] $::pex 0.25 {extracted pex}] verdict
} fail

# Injected charge: at most 1 %

test charge-inside {a 0.999 % error passes} {
    dict get [cross::charge_check {charge_error_pct 0.999} {} 1.0] verdict
} pass

test charge-past {a 1.001 % error fails} {
    dict get [cross::charge_check {charge_error_pct 1.001} {} 1.0] verdict
} fail

test charge-missing {figures without the charge error fail} {
    fails {cross::charge_check {hold_qcrit_fC 7.8} {} 1.0} "*no figure charge_error_pct*"
} {1 1}

test charge-garbled {a case's integral that is not a number fails} {
    fails {cross::charge_check {charge_error_pct 0.05} {q1_a1b0 {11.25 x}} 1.0} "*cannot read 'x'*"
} {1 1}

# Netlist renaming and ports

test renamed-bare-ends {the subcircuit is renamed and a bare .ends is kept} {
    set text ".subckt cell A B Q VPWR VGND VPB VNB\nR0 A B 1\n.ends\n"
    lsort [regexp -all -inline -line {^\.(?:subckt \S+|ends.*$)} [cross::renamed $text cell cell_pex]]
} {.ends {.subckt cell_pex}}

test renamed-named-ends {a named .ends is renamed too} {
    set text ".SUBCKT cell A B Q VPWR VGND VPB VNB\nR0 A B 1\n.ENDS cell\n"
    regexp -line {^\.ENDS (\S+)$} [cross::renamed $text cell cell_pex] -> name
    set name
} cell_pex

test renamed-two-subckts {a netlist with two subcircuits fails} {
    set text ".subckt cell A\n.ends\n.subckt other A\n.ends\n"
    fails {cross::renamed $text cell cell_pex} "*one .subckt and one .ends*"
} {1 1}

test renamed-wrong-cell {a netlist of another cell fails} {
    fails {cross::renamed ".subckt other A\n.ends\n" cell cell_pex} "*no .subckt cell*"
} {1 1}

test ports-order {ports out of the study's order fail} {
    fails {cross::check_ports ".subckt cell B A Q VPWR VGND VPB VNB\n.ends\n" cell} "*not 'A B Q*"
} {1 1}

# Program

test program-unknown-check {an unknown check fails before any run} {
    list [catch {exec [info nameofexecutable] $::program --checks nokit \
                     --build [file join [temporaryDirectory] unknown] 2>@1} message] \
         [string match "*unknown check 'nokit'*" $message]
} {1 1}

test program-missing-liberty {a missing Liberty fails before any run} {
    list [catch {exec [info nameofexecutable] $::program --checks delay --liberty nokit.lib \
                     --build [file join [temporaryDirectory] missing] 2>@1} message] \
         [string match "*cannot read*nokit.lib*" $message]
} {1 1}

test program-garbled-liberty {a Liberty that cannot be read fails before any run} {
    set path [file join [temporaryDirectory] garbled.lib]
    flow::write_file $path "library (garbled) \{\n  cell (bacelle__c2_conv_1) \{\n"
    list [catch {exec [info nameofexecutable] $::program --checks delay --liberty $path \
                     --build [file join [temporaryDirectory] garbled] 2>@1} message] \
         [string match "*garbled.lib*" $message]
} {1 1}

# Apply a test bug to a copy of the bench and run the delay check there
proc faulted_run {patch} {
    set copy [patched_copy $patch {bench cells char flow lib template}]
    file link -symbolic [file join $copy build] [file join $::project_root build]
    set build [file join [temporaryDirectory] faulted_cross]
    puts "running the delay check on a copy with $patch"
    set status [catch {exec [info nameofexecutable] [file join $copy bench study_cross.tcl] \
                           --checks delay --build $build 2>@1} output]
    puts $output
    set record [read_text $build.tcl]
    file delete -force $copy $build $build.tcl
    return [list $status $output [join [lrange [split $record \n] 1 end] \n]]
}

test program-edges-swapped {the delay check fails a bench that swaps A's edges} {
    lassign [faulted_run study_edges_swapped.patch] status output record
    set arc [dict get $record delay figures arcs a_rise]
    list $status [string match "*study_cross: FAIL delay*" $output] [dict get $record delay verdict] \
        [expr {[dict get $arc difference_pct] > 30}]
} {1 1 fail 1}

test program-all-pass {every check runs and passes} {
    set build [file join [temporaryDirectory] cross]
    puts "running bench/study_cross.tcl, about 90 s on one core"
    set pipe [open |[list [info nameofexecutable] $::program --build $build --jobs 1 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts "  $line"
    }
    set status [catch {close $pipe}]
    set record [read_text $build.tcl]
    set verdicts {}
    dict for {check result} [join [lrange [split $record \n] 1 end] \n] {
        lappend verdicts $check [dict get $result verdict]
    }
    file delete -force $build $build.tcl
    list $status [string match "# Written by bench/study_cross.tcl*" $record] $verdicts
} {0 1 {energy pass write pass delay pass extraction pass charge pass}}

finish
