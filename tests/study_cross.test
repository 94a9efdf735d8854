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

# Delays: every arc within 25 % of the parasitic netlist

test delay-inside {an arc 24.9 % fast passes} {
    dict get [cross::delay_check [delays 230 310 235 234.312] $::pex 0.25] verdict
} pass

test delay-past {an arc 25.1 % slow fails} {
    dict get [cross::delay_check [delays 287.73 310 235 312] $::pex 0.25] verdict
} fail

test delay-both-orders {swapped netlists judge a factor of 2 the same way} {
    set fast [delays 100 310 235 312]
    set slow [delays 200 310 235 312]
    list [dict get [cross::delay_check $fast $slow 0.25] verdict] \
         [dict get [cross::delay_check $slow $fast 0.25] verdict]
} {fail fail}

test delay-missing {an arc missing from the extracted figures fails} {
    fails {cross::delay_check [dict remove [delays 230 310 235 312] b_fall_ps] $::pex 0.25} \
        "*no figure b_fall_ps*"
} {1 1}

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
} {0 1 {energy pass write pass delay pass charge pass}}

finish
