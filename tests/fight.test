# Keeper fight parser tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root bench fightlib.tcl]

# Read one case log
proc load_log {name} {
    return [fight::read_log [read_text [case_path fight $name]]]
}

proc load_text {name} {
    return [read_text [case_path fight $name]]
}

# Return the error code of a failing script
proc error_code {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error: $message"
    }
    return [lrange [dict get $options -errorcode] 0 2]
}

# Limit
test limit-just-over {5.01 ns fails a 5.0 ns limit} -body {
    fight::within_limit 5.01 5.0
} -result 0

test limit-just-under {4.99 ns meets a 5.0 ns limit} -body {
    fight::within_limit 4.99 5.0
} -result 1

test limit-at-limit {5.0 ns meets a 5.0 ns limit} -body {
    fight::within_limit [expr {5.0e-9 * 1e9}] 5.0
} -result 1

test limit-never {a write that never lands fails the limit} -body {
    fight::within_limit never 5.0
} -result 0

test limit-log-over {a log with a 5.01 ns write fails the check} -body {
    set result [fight::evaluate [load_log limit_over.out] s0 1.6]
    list [format %.2f [fight::worst_write $result fall full]] [fight::problems $result s0 1.6 5.0]
} -result {5.01 {{fall full: write 5.01 ns over 5.00 ns}}}

test limit-log-under {a log with a 4.99 ns write passes the check} -body {
    set result [fight::evaluate [load_log limit_under.out] s0 1.6]
    list [format %.2f [fight::worst_write $result fall full]] [fight::problems $result s0 1.6 5.0]
} -result {4.99 {}}

# Worst pick
test worst-plain {the greatest of unequal values wins in either order} -body {
    list [fight::worst {2.7 1.3}] [fight::worst {1.3 2.7}]
} -result {2.7 2.7}

test worst-never {a write that never lands is the worst} -body {
    list [fight::worst {1.2 never 3.0}] [fight::worst {never 0.5}]
} -result {never never}

test worst-garbled {a non-number in the list is an error} -body {
    fight::worst {1.2 1.2x}
} -returnCodes error -result {write time '1.2x' is not a number}

test worst-orders {the worst of both orders is picked for every edge} -body {
    set result [fight::evaluate [load_log orders.out] s0 1.6]
    set picked {}
    foreach edge {rise fall} {
        foreach swing {full short} {
            lappend picked [format %.1f [fight::worst_write $result $edge $swing]]
        }
    }
    set picked
} -result {2.7 3.9 3.4 4.2}

# Bad measures
test measure-missing {a missing measure is an error naming it} -body {
    error_code {fight::evaluate [load_log missing.out] s0 1.6}
} -result {FIGHT MISSING write_s0_fall_a_short}

test measure-missing-message {the message names the missing measure} -body {
    catch {fight::evaluate [load_log missing.out] s0 1.6} message
    set message
} -result {measure write_s0_fall_a_short: missing from the log}

test measure-garbled {a value with trailing junk is an error naming it} -body {
    error_code {fight::evaluate [load_log garbled.out] s0 1.6}
} -result {FIGHT GARBLED write_s0_rise_a_full}

test measure-failed-value {a measure reported as failed is an error} -body {
    error_code {fight::measure_value [load_log failed.out] write_s0_rise_a_full}
} -result {FIGHT FAILED write_s0_rise_a_full}

test measure-failed-write {a failed write counts as never and fails the check} -body {
    set result [fight::evaluate [load_log failed.out] s0 1.6]
    list [fight::worst_write $result rise full] [fight::problems $result s0 1.6 5.0]
} -result {never {{write_s0_rise_a_full: Q never reached its rail}}}

test measure-ngspice-failed {an ngspice measure error counts as never} -body {
    set log [load_log never.out]
    set result [fight::evaluate $log s0 1.6]
    list [dict get $log failed] [fight::worst_write $result fall short] \
        [fight::within_limit [fight::worst_write $result fall short] 5.0]
} -result {write_s0_fall_b_short never 0}

test measure-negative {a write time that is not positive is an error} -body {
    set log [fight::read_log "write_s0_rise_a_full = -1.0e-10 targ= 1 trig= 2"]
    dict set log values hold_s0_rise_a_full 0.0
    error_code {fight::evaluate $log s0 1.6}
} -result {FIGHT GARBLED write_s0_rise_a_full}

test measure-repeated {a measure reported twice is an error} -body {
    error_code {fight::measure_value [fight::read_log "x = 1.0\nx = 2.0"] x}
} -result {FIGHT GARBLED x}

# Hold and simulator errors
test hold-lost {a hold outside 10 % of the rail fails} -body {
    set result [fight::evaluate [load_log hold_lost.out] s0 1.6]
    fight::problems $result s0 1.6 5.0
} -result {{hold_s0_rise_b_full: Q lost hold by 412 mV}}

test ngspice-abort {a timestep abort is reported as an ngspice error} -body {
    set log [load_log timestep.out]
    list [llength [dict get $log errors]] [string match *Timestep* [lindex [dict get $log errors] 0]]
} -result {2 1}

test clean-log {a clean log has no errors and no failures} -body {
    set log [load_log limit_under.out]
    list [dict get $log errors] [dict get $log failed]
} -result {{} {}}

# Port order
test ports-continued {port order is read across a continuation line} -body {
    fight::subckt_ports [load_text ports.spice] bacelle__c2_weak_1
} -result {VGND VNB VPB VPWR Q B A}

test ports-params {parameters after the ports are dropped} -body {
    fight::subckt_ports [load_text ports_params.spice] bacelle__c2_weak_1
} -result {Q A B VPWR VGND VPB VNB}

test ports-absent {a file without the cell is an error} -body {
    fight::subckt_ports [load_text ports_missing.spice] bacelle__c2_weak_1
} -returnCodes error -result {expected one .subckt bacelle__c2_weak_1, found 0}

# Signoff mode set-up
proc run_signoff_mode {settings args} {
    set words {}
    foreach {name value} $settings {
        lappend words SIGNOFF_$name=$value
    }
    set bench [file join $::project_root bench fight.tcl]
    set status [catch {exec env -u SIGNOFF_HEADER {*}$words [info nameofexecutable] \
                           $bench --signoff {*}$args < /dev/null 2>@1} output]
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

set complete {HEADER /dev/null NETLIST /dev/null DIR /tmp CORNER sf_1v60 PROCESS sf TEMP -40 VDD 1.6}

test signoff-missing {a missing SIGNOFF_ variable stops the run} -body {
    run_signoff_mode [dict remove $complete NETLIST]
} -result {1 {fight: --signoff needs SIGNOFF_NETLIST}}

test signoff-garbled {a SIGNOFF_VDD that is no number stops the run} -body {
    run_signoff_mode [dict replace $complete VDD 1.6V]
} -result {1 {fight: SIGNOFF_VDD and SIGNOFF_TEMP must be numbers}}

test signoff-sizes {size options are refused in signoff mode} -body {
    run_signoff_mode $complete --lk 2
} -result {1 {fight: --signoff takes its netlist and condition from signoff}}

# Short swing
proc run_short {value} {
    set bench [file join $::project_root bench fight.tcl]
    set status [catch {exec [info nameofexecutable] $bench --short $value --netlist /dev/null \
                           < /dev/null 2>@1} output]
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

test short-at-half {a 0.5 V short swing is refused} -body {
    run_short 0.5
} -result {1 {fight: --short must be above 0 and below 0.5 V}}

test short-zero {a zero short swing is refused} -body {
    run_short 0
} -result {1 {fight: --short must be above 0 and below 0.5 V}}

test short-garbled {a short swing that is no number is refused} -body {
    run_short 0.1V
} -result {1 {fight: --short must be a number}}

test short-inside {0.49 V passes the check and reaches the netlist} -body {
    run_short 0.49
} -match glob -result {1 {fight: /dev/null: expected one .subckt*}}

# Stack device of the sizing model
test stack-narrow {a 0.36 um stack takes special_nfet_01v8} -body {
    fight::stack_model cell 0.36
} -result {cell__narrow sky130_fd_pr__special_nfet_01v8}

test stack-under {a stack just under 0.36 um is refused} -body {
    fight::stack_model cell 0.359
} -returnCodes error -result {stack width 0.359 um is under 0.36 um (difftap.2b)}

test stack-below-plain {a stack just under 0.42 um still takes special_nfet_01v8} -body {
    lindex [fight::stack_model cell 0.419] 1
} -result sky130_fd_pr__special_nfet_01v8

test stack-plain {a 0.42 um stack takes nfet_01v8} -body {
    fight::stack_model cell 0.42
} -result {cell sky130_fd_pr__nfet_01v8}

test stack-garbled {a stack width that is no number is refused} -body {
    fight::stack_model cell 0.36u
} -returnCodes error -result {stack width '0.36u' is not a number}

test stack-option-under {fight.tcl refuses --wn 0.35} -body {
    set status [catch {exec [info nameofexecutable] [file join $::project_root bench fight.tcl] \
                           --wn 0.35 < /dev/null 2>@1} output]
    list $status [lindex [split [string trim $output] \n] 0]
} -result {1 {fight: --wn stack width 0.35 um is under 0.36 um (difftap.2b)}}

test model-both {the sizing model holds one subcircuit for each stack device} -body {
    set text [fight::sizing_model [read_text [file join $::project_root bench fight_cell.sp]] cell]
    list [regexp -all -line {^\.subckt cell } $text] [regexp -all -line {^\.subckt cell__narrow } $text] \
        [regexp -all {XN[AB] \S+ \S+ \S+ VNB sky130_fd_pr__special_nfet_01v8} $text] \
        [regexp -all {XN[AB] \S+ \S+ \S+ VNB sky130_fd_pr__nfet_01v8} $text] [string first @ $text]
} -result {1 1 2 2 -1}

test defaults-read {the default sizes are read from the .subckt line} -body {
    fight::model_defaults ".subckt c A B\n+ wn=0.36 wp=1.35 wkn=0.42 wkp=0.5\n+ lkn=1.7 lkp=1.8\nM1\n.ends"
} -result {wn 0.36 wp 1.35 wkn 0.42 wkp 0.5 lkn 1.7 lkp 1.8}

test defaults-missing {a sizing model without a keeper length is refused} -body {
    fight::model_defaults ".subckt c A B wn=0.36 wp=1.35 wkn=0.42 wkp=0.42 lkn=1.7\n.ends"
} -returnCodes error -result {sizing model has no default for lkp}

test defaults-garbled {a default that is no number is refused} -body {
    fight::model_defaults ".subckt c A B wn=0.36u wp=1.35 wkn=0.42 wkp=0.42 lkn=1.7 lkp=1.7\n.ends"
} -returnCodes error -result {sizing model default wn '0.36u' is not a number}

test defaults-none {a text without a .subckt is refused} -body {
    fight::model_defaults "* nothing here"
} -returnCodes error -result {expected one .subckt in the sizing model, found 0}

finish
