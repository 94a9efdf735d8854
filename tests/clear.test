# Reset bench: log, limits, deck and a run at tt

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root bench clearlib.tcl]

set ::log [read_text [case_path clear log.txt]]
set ::clear [file join $::project_root bench clear.tcl]

# Run the post step on a log, as signoff runs it
proc post {text} {
    set path [file join [temporaryDirectory] run.log]
    flow::write_file $path $text
    set status [catch {exec [info nameofexecutable] $::clear post --log $path < /dev/null 2>@1} output]
    file delete $path
    return [list $status $output]
}

# Run clear.tcl, whose paths are the project's
proc clear_command {args} {
    set status [catch {exec [info nameofexecutable] $::clear {*}$args < /dev/null 2>@1} output]
    return [list $status $output]
}

# One printed figure, or "missing"
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return missing
    }
    return $value
}

# Count of printed figures
proc figure_count {output} {
    return [regexp -all -line {^\S+ = \S+$} $output]
}

proc near {value wanted tolerance} {
    return [expr {abs($value - $wanted) <= $tolerance}]
}

# Replace text that must be in the log, so that an edit cannot miss silently
proc edited {text args} {
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "'$old' is not in the log"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# Drop the lines of a log that match a pattern
proc without {text pattern} {
    set kept [lsearch -all -inline -not -regexp [split $text \n] $pattern]
    if {[llength $kept] == [llength [split $text \n]]} {
        error "no line matches '$pattern'"
    }
    return [join $kept \n]
}

# Post on an edited log: exit status, a part of the output, and how many figures it printed
proc broken {text pattern} {
    lassign [post $text] status output
    list $status [string match $pattern $output] [figure_count $output]
}

# Figures of the hand-written log

test post-figures {post prints every figure of both columns} {
    lassign [post $::log] status output
    list $status [figure_count $output] [figure $output c2_reset_fails] [figure $output c2_reset_clear_ps] \
        [figure $output c2_reset_pulse_ps] [figure $output c2_reset_handshake_rise_ps] \
        [figure $output c2_reset_handshake_fall_ps] [figure $output maj3_and2_fails] \
        [figure $output maj3_and2_clear_ps] [figure $output maj3_and2_pulse_ps] \
        [figure $output maj3_and2_handshake_rise_ps] [figure $output maj3_and2_handshake_fall_ps]
} {0 12 0 250 181 240 300 0 230 353 390 560}

test post-energy-hand {clear energy is the supply charge less leakage over the window} {
    # 1.8 V * (10 fC - 0.2 nA * 2.5 ns) = 17.9991 fJ, 1.8 V * (20 fC - 1 nA * 2.5 ns) = 35.9955 fJ
    lassign [post $::log] status output
    list $status [near [figure $output c2_reset_clear_energy_fJ] 17.9991 1e-4] \
        [near [figure $output maj3_and2_clear_energy_fJ] 35.9955 1e-4]
} {0 1 1}

# Slowest clear, wherever it lies among the entries with Q high

proc slowest {text name} {
    set figures [clear::figures [clear::read_log $text] $name]
    list [format %.3f [dict get $figures clear_ps]] [dict get $figures clear_from]
}

test clear-greatest-middle {the slowest clear is the middle entry's, 250 ps from q1_a1b0} {
    slowest $::log c2_reset
} {250.000 q1_a1b0}

test clear-greatest-first {with the first two delays swapped it is the first entry's} {
    slowest [edited $::log "c2_reset delay q1_a1b1 2.2e-10" "c2_reset delay q1_a1b1 2.5e-10" \
                 "c2_reset delay q1_a1b0 2.5e-10" "c2_reset delay q1_a1b0 2.2e-10"] c2_reset
} {250.000 q1_a1b1}

test clear-greatest-last {a slower last entry takes it, 260 ps from q1_a0b1} {
    slowest [edited $::log "c2_reset delay q1_a0b1 2.1e-10" "c2_reset delay q1_a0b1 2.6e-10"] c2_reset
} {260.000 q1_a0b1}

test clear-greatest-reversed {the kit column's first-entry greatest moves to the last entry when they swap} {
    list [slowest $::log maj3_and2] \
        [slowest [edited $::log "maj3_and2 delay q1_a1b1 2.3e-10" "maj3_and2 delay q1_a1b1 2.29e-10" \
                      "maj3_and2 delay q1_a0b1 2.29e-10" "maj3_and2 delay q1_a0b1 2.3e-10"] maj3_and2]
} {{230.000 q1_a1b1} {230.000 q1_a0b1}}

test greatest-orders {the greatest pair in either order, and never above every number} {
    list [clear::greatest {1 x 2 y}] [clear::greatest {2 y 1 x}] [clear::greatest {1 x never y 3 z}] \
        [clear::greatest {3 z never y}]
} {{2 y} {2 y} {never y} {never y}}

test greatest-empty {nothing to pick from fails} {
    catch {clear::greatest {}}
} 1

# Behaviour limits, 10 % and 90 % of VDD, 0.18 V and 1.62 V at 1.8 V

proc fails_of {text {name c2_reset}} {
    lassign [post $text] status output
    list $status [figure $output ${name}_fails]
}

test low-inside {Q at 0.1799 V under reset passes} {
    fails_of [edited $::log "c2_reset low q1_a1b0 0.002" "c2_reset low q1_a1b0 0.1799"]
} {0 0}

test low-past {Q at 0.1801 V under reset is one failed check, and says which} {
    set text [edited $::log "c2_reset low q1_a1b0 0.002" "c2_reset low q1_a1b0 0.1801"]
    lassign [post $text] status output
    list $status [figure $output c2_reset_fails] [string match "*c2_reset: Q below under reset from q1_a1b0*" $output]
} {0 1 1}

test low-past-q0 {Q rising to 0.1801 V under reset from a low entry fails too} {
    fails_of [edited $::log "c2_reset low q0_a0b1 0.002" "c2_reset low q0_a0b1 0.1801"]
} {0 1}

test release-inside {Q at 0.1799 V after the release passes} {
    fails_of [edited $::log "c2_reset release q0_a1b0 0.001" "c2_reset release q0_a1b0 0.1799"]
} {0 0}

test release-past {Q at 0.1801 V after the release fails, naming the inputs it was released with} {
    set text [edited $::log "c2_reset release q0_a1b0 0.001" "c2_reset release q0_a1b0 0.1801"]
    lassign [post $text] status output
    list $status [figure $output c2_reset_fails] [string match "*released from q0_a1b0 with inputs at 10*" $output]
} {0 1 1}

test state-high-inside {a high entry at 1.6201 V is reached} {
    fails_of [edited $::log "c2_reset state q1_a0b1 1.8" "c2_reset state q1_a0b1 1.6201"]
} {0 0}

test state-high-past {a high entry at 1.6199 V is not reached} {
    fails_of [edited $::log "c2_reset state q1_a0b1 1.8" "c2_reset state q1_a0b1 1.6199"]
} {0 1}

test state-low-inside {a low entry at 0.1799 V is reached} {
    fails_of [edited $::log "c2_reset state q0_a0b0 1.0e-7" "c2_reset state q0_a0b0 0.1799"]
} {0 0}

test state-low-past {a low entry at 0.1801 V is not reached} {
    fails_of [edited $::log "c2_reset state q0_a0b0 1.0e-7" "c2_reset state q0_a0b0 0.1801"]
} {0 1}

test handshake-rise-inside {Q at 1.6201 V after the handshake rise passes} {
    fails_of [edited $::log "c2_reset handshake rise 1.8" "c2_reset handshake rise 1.6201"]
} {0 0}

test handshake-rise-past {Q at 1.6199 V after the handshake rise fails} {
    fails_of [edited $::log "c2_reset handshake rise 1.8" "c2_reset handshake rise 1.6199"]
} {0 1}

test handshake-fall-inside {Q at 0.1799 V after the handshake fall passes} {
    fails_of [edited $::log "c2_reset handshake fall 1.0e-7" "c2_reset handshake fall 0.1799"]
} {0 0}

test handshake-fall-past {Q at 0.1801 V after the handshake fall fails} {
    fails_of [edited $::log "c2_reset handshake fall 1.0e-7" "c2_reset handshake fall 0.1801"]
} {0 1}

test fails-counted {two failed checks count 2, in their own column only} {
    set text [edited $::log "maj3_and2 release q0_a0b1 0.001" "maj3_and2 release q0_a0b1 0.9" \
                  "maj3_and2 low q1_a1b1 0.002" "maj3_and2 low q1_a1b1 1.7"]
    lassign [post $text] status output
    list $status [figure $output maj3_and2_fails] [figure $output c2_reset_fails]
} {0 2 0}

# Delays that never came

test never-cleared {an entry that never cleared prints no clear figure and counts as failed} {
    set text [edited $::log "c2_reset low q1_a0b1 0.002" "c2_reset low q1_a0b1 1.7" \
                  "c2_reset delay q1_a0b1 2.1e-10" "c2_reset delay q1_a0b1 never"]
    lassign [post $text] status output
    list $status [figure $output c2_reset_clear_ps] [figure $output c2_reset_fails] \
        [string match "*c2_reset_clear_ps: Q never got there*" $output] [figure $output maj3_and2_clear_ps]
} {0 missing 1 1 230}

test never-but-cleared {a missing delay where the checks say Q cleared fails} {
    broken [edited $::log "c2_reset delay q1_a1b1 2.2e-10" "c2_reset delay q1_a1b1 never"] \
        "*clear from q1_a1b1: no delay in the log, although Q got there*"
} {1 1 0}

test never-handshake {a handshake that never rose prints neither handshake delay} {
    set text [edited $::log "c2_reset handshake rise 1.8 2.4e-10" "c2_reset handshake rise 0.5 never" \
                  "c2_reset handshake fall 1.0e-7 3.0e-10" "c2_reset handshake fall 1.0e-7 never"]
    lassign [post $text] status output
    list $status [figure $output c2_reset_fails] [figure $output c2_reset_handshake_rise_ps] \
        [figure $output c2_reset_handshake_fall_ps]
} {0 1 missing missing}

test never-where-number {never in a field that is always measured fails} {
    broken [edited $::log "c2_reset low q0_a0b0 0.002" "c2_reset low q0_a0b0 never"] "*cannot read 'never'*"
} {1 1 0}

# Pulse search bracket, step and check run

test search-low-end-clears {a search whose shortest pulse already clears has no bracket} {
    broken [edited $::log "c2_reset pulse q1_a1b0 0 " "c2_reset pulse q1_a1b0 1 "] "*10 ps pulse already clears Q*"
} {1 1 0}

test search-high-end-holds {a search whose longest pulse does not clear has no bracket} {
    broken [edited $::log "c2_reset pulse q1_a1b0 0 " "c2_reset pulse q1_a1b0 2 "] "*no pulse up to 2000 ps clears Q*"
} {1 1 0}

test search-unknown-state {an unknown search state fails} {
    broken [edited $::log "maj3_and2 pulse q1_a1b0 0 " "maj3_and2 pulse q1_a1b0 3 "] "*unknown search state*"
} {1 1 0}

test search-step-inside {a bracket of 0.99 ps is within the step} {
    set text [edited $::log "c2_reset pulse q1_a1b0 0 1.8e-10 1.81e-10" "c2_reset pulse q1_a1b0 0 1.8011e-10 1.81e-10"]
    lassign [post $text] status output
    list $status [figure $output c2_reset_pulse_ps]
} {0 181}

test search-step-past {a bracket of 1.02 ps did not finish} {
    broken [edited $::log "c2_reset pulse q1_a1b0 0 1.8e-10 1.81e-10" "c2_reset pulse q1_a1b0 0 1.7998e-10 1.81e-10"] \
        "*not within 1 ps*"
} {1 1 0}

test search-reversed {a bracket whose ends are swapped fails} {
    broken [edited $::log "c2_reset pulse q1_a1b0 0 1.8e-10 1.81e-10" "c2_reset pulse q1_a1b0 0 1.81e-10 1.8e-10"] \
        "*not within 1 ps*"
} {1 1 0}

test search-check-inside {Q at 0.1799 V after the found pulse has cleared} {
    set text [edited $::log "1.8102e-10 1.8 1.0e-7" "1.8102e-10 1.8 0.1799"]
    lindex [post $text] 0
} 0

test search-check-past {Q at 0.1801 V after the found pulse did not clear again} {
    broken [edited $::log "1.8102e-10 1.8 1.0e-7" "1.8102e-10 1.8 0.1801"] "*did not clear again*"
} {1 1 0}

test search-check-before {Q at 1.6199 V before the check pulse was not high} {
    broken [edited $::log "1.8102e-10 1.8 1.0e-7" "1.8102e-10 1.6199 1.0e-7"] "*before the check pulse, not high*"
} {1 1 0}

test search-width-inside {a check pulse 0.9 ps wider than the bound is within 1 ps} {
    set text [edited $::log "1.8102e-10 1.8 1.0e-7" "1.819e-10 1.8 1.0e-7"]
    lindex [post $text] 0
} 0

test search-width-past {a check pulse 1.1 ps wider than the bound fails} {
    broken [edited $::log "1.8102e-10 1.8 1.0e-7" "1.821e-10 1.8 1.0e-7"] "*check pulse is 182.100 ps wide, not 181.000 ps*"
} {1 1 0}

# Broken logs fail and print no figure

test log-garbled-number {a value that is not a number fails} {
    broken [edited $::log "c2_reset delay q1_a1b0 2.5e-10" "c2_reset delay q1_a1b0 2.5e-1O"] "*cannot read '2.5e-1O'*"
} {1 1 0}

test log-garbled-short {a supply line cut short fails} {
    broken [edited $::log "c2_reset supply q1_a1b0 -1.0e-14 -2.0e-10" "c2_reset supply q1_a1b0 -1.0e-14"] \
        "*garbled clear line*"
} {1 1 0}

test log-garbled-kind {an unknown kind of line fails} {
    broken [edited $::log "c2_reset low q0_a0b0 0.002" "c2_reset lower q0_a0b0 0.002"] "*garbled clear line*"
} {1 1 0}

test log-garbled-setup {a setup line without its window fails} {
    broken [edited $::log " window 2.5e-9" ""] "*garbled setup line*"
} {1 1 0}

test log-twice {a line reported twice fails} {
    broken [edited $::log "clear: done" "clear: c2_reset low q0_a0b0 0.002\nclear: done"] "*reported twice*"
} {1 1 0}

test log-missing-end {a log that stops before its end fails} {
    broken [without $::log {^clear: done}] "*stops before its end*"
} {1 1 0}

test log-after-end {a line after the end fails} {
    broken "$::log\nclear: c2_reset low q0_a0b0 0.002\n" "*line after the end*"
} {1 1 0}

test log-ngspice-error {an ngspice error line fails} {
    broken [edited $::log "clear: done" "Error: no such vector l_c2_reset_q0_a0b0\nclear: done"] \
        "*ngspice: Error: no such vector*"
} {1 1 0}

test log-missing-low {a log without one low window fails} {
    broken [without $::log {^clear: c2_reset low q1_a0b1 }] "*c2_reset: no low figure for q1_a0b1*"
} {1 1 0}

test log-missing-delay {a log without one clear delay fails} {
    broken [without $::log {^clear: maj3_and2 delay q1_a1b0 }] "*maj3_and2: no delay figure for q1_a1b0*"
} {1 1 0}

test log-missing-pulse {a log without the search's line fails} {
    broken [without $::log {^clear: c2_reset pulse }] "*c2_reset: no pulse figure*"
} {1 1 0}

test log-missing-supply {a log without the supply line fails} {
    broken [without $::log {^clear: maj3_and2 supply }] "*maj3_and2: no supply figure*"
} {1 1 0}

test log-missing-handshake {a log without the handshake fall fails} {
    broken [without $::log {^clear: c2_reset handshake fall }] "*c2_reset: no handshake figure for fall*"
} {1 1 0}

test log-missing-column {a log without the kit column fails} {
    broken [without $::log {^clear: maj3_and2 }] "*maj3_and2: not in the log*"
} {1 1 0}

test log-missing-setup {a log without its setup line fails} {
    broken [without $::log {^clear: setup }] "*no setup line*"
} {1 1 0}

test log-energy-sign {a supply that takes charge back gives no energy} {
    broken [edited $::log "c2_reset supply q1_a1b0 -1.0e-14" "c2_reset supply q1_a1b0 1.0e-14"] \
        "*clear energy * fJ is not positive*"
} {1 1 0}

test log-zero-delay {a zero clear delay fails} {
    broken [edited $::log "c2_reset delay q1_a1b1 2.2e-10" "c2_reset delay q1_a1b1 0"] "*delay is not positive*"
} {1 1 0}

test log-empty {an empty log fails} {
    broken "" "*stops before its end*"
} {1 1 0}

test post-signoff-dir {without --log, post reads run.log in SIGNOFF_DIR, as signoff runs it} {
    set dir [file join [temporaryDirectory] signoff_dir]
    file mkdir $dir
    flow::write_file [file join $dir run.log] $::log
    set ::env(SIGNOFF_DIR) $dir
    lassign [clear_command post] status output
    unset ::env(SIGNOFF_DIR)
    file delete -force $dir
    list $status [figure $output c2_reset_pulse_ps]
} {0 181}

test post-no-log {without --log or SIGNOFF_DIR, post fails} {
    lassign [clear_command post] status output
    list $status [string match "*post needs --log or SIGNOFF_DIR*" $output]
} {1 1}

test log-missing-file {a log file that does not exist fails} {
    lassign [clear_command post --log [file join [temporaryDirectory] nokit.log]] status output
    list $status [string match "*nokit.log*" $output]
} {1 1}

# Inputs and the deck

test steps-handshake-entry {the handshake entry parts, rises, is released at 00, then raises and lowers both} {
    list [clear::input_steps a q0_a0b0] [clear::input_steps b q0_a0b0]
} {{0 0 1 0 6 1 8 0 15 1 20 0} {0 0 1 0 6 1 8 0 15 1 20 0}}

test steps-high-entry {q1_a0b1 holds Q high with B high, then is released at 01} {
    list [clear::input_steps a q1_a0b1] [clear::input_steps b q1_a0b1]
} {{0 1 1 0 6 1 8 0} {0 1 1 1 6 1 8 1}}

test steps-unknown-entry {an entry that is not in the list fails} {
    catch {clear::input_steps a q1_a1b2}
} 1

set ::deck [clear::deck $clear::columns "" "* kit stand-ins"]

test deck-title {the deck begins with its title line} {
    lindex [split $::deck \n] 0
} {bacelle reset bench}

test deck-signoff-supplies {the signoff deck holds no models, corner, supply value or cell netlist} {
    list [regexp -nocase -line {^\s*\.(lib|include|temp|param)\M} $::deck] [regexp -line {^\.subckt bacelle__} $::deck] \
        [regexp -line {^Vpwr vpwr 0 \{vdd\}$} $::deck]
} {0 0 1}

test deck-instances {each column has six entries and a pulse instance, each with 10 fF on Q} {
    list [regexp -all -line {^Xc2_reset_\S+ .* bacelle__c2_conv_reset_1$} $::deck] \
        [regexp -all -line {^Xmaj3_and2_\S+ .* clear_maj3_and2_rc$} $::deck] \
        [regexp -all -line {^C\S+ q_\S+ 0 1e-14$} $::deck]
} {7 7 14}

test deck-energy-supply {the energy instance of each column has its own supply} {
    list [regexp -line {^Xc2_reset_q1_a1b0 \S+ \S+ \S+ \S+ vdd_c2_reset 0 vdd_c2_reset 0 bacelle__c2_conv_reset_1$} $::deck] \
        [regexp -line {^Vdd_maj3_and2 vdd_maj3_and2 0 \{vdd\}$} $::deck]
} {1 1}

test deck-wrapper {maj3_1 drives and2_1, whose output is Q and feeds back to C} {
    regexp -inline {\.subckt clear_maj3_and2_rc [^\n]*\n[^\n]*\n[^\n]*\n\.ends} $::deck
} [list ".subckt clear_maj3_and2_rc A B RESET_B Q VPWR VGND VPB VNB
X0 A B Q VGND VNB VPB VPWR x study_maj3_1_rc
X1 x RESET_B VGND VNB VPB VPWR Q study_and2_1_rc
.ends"]

test deck-ramps {all 74 input edges of the deck's sources take 0.125 ns} {
    set ramps {}
    foreach {-> points} [regexp -all -inline -line {^V(?:a|b|rb)_\S+ \S+ 0 pwl\(([^)]*)\)$} $::deck] {
        set previous {}
        foreach {time level} $points {
            if {[llength $previous] && [lindex $previous 1] ne $level} {
                lappend ramps [format %.4f [expr {[string trimright $time n] - [string trimright [lindex $previous 0] n]}]]
            }
            set previous [list $time $level]
        }
    }
    list [llength $ramps] [lsort -unique $ramps]
} {74 0.1250}

test deck-search-steps {10 to 2000 ps within 1 ps takes 11 bisection steps} {
    list [flow::bisection_steps 10 2000 1] [regexp -line {^repeat 11$} $::deck]
} {11 1}

test deck-needs-references {the kit column without the kit's netlists fails} {
    list [catch {clear::deck $clear::columns "" ""} message] [string match "*needs the kit's RC netlists*" $message]
} {1 1}

# A folder of the kit's netlists: the maj3_1 case from the release tests and a stand-in and2_1
proc reference_folder {name with_and2} {
    set folder [file join [temporaryDirectory] $name]
    file mkdir $folder
    file copy -force [case_path release maj3_1_rc.spice] [file join $folder sky130_fd_sc_hd__maj3_1.spice]
    if {$with_and2} {
        flow::write_file [file join $folder sky130_fd_sc_hd__and2_1.spice] \
            ".subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X\nR0 A X 1\n.ends\n"
    }
    return $folder
}

test references-missing-and2 {a folder without the and2_1 netlist fails, naming it} {
    set folder [reference_folder no_and2 0]
    set status [catch {clear::reference_text $folder} message]
    file delete -force $folder
    list $status [string match "*sky130_fd_sc_hd__and2_1.spice*" $message]
} {1 1}

test deck-command {the deck command renames both kit cells and writes the title line} {
    set folder [reference_folder references 1]
    set out [file join [temporaryDirectory] clear.sp]
    lassign [clear_command deck --references $folder --out $out] status output
    set text [read_text $out]
    file delete -force $folder $out
    list $status [lindex [split $text \n] 0] [regexp -line {^\.subckt study_maj3_1_rc A B C } $text] \
        [regexp -line {^\.subckt study_and2_1_rc A B } $text] [regexp -line {^\.subckt sky130_fd_sc_hd__} $text]
} {0 {bacelle reset bench} 1 1 0}

test run-bad-jobs {a run with no jobs fails} {
    lassign [clear_command run --jobs 0] status output
    list $status [string match "*--jobs must be 1 to 8*" $output]
} {1 1}

test run-unknown-condition {a run at an unknown condition fails} {
    lassign [clear_command run --conditions nokit_027C_1v80] status output
    list $status [string match "*unknown condition 'nokit_027C_1v80'*" $output]
} {1 1}

test run-missing-netlist {a netlists folder without the reset cell fails before ngspice} {
    lassign [clear_command run --conditions tt_027C_1v80 --netlists tests/cases/clear] status output
    list $status [string match "*cannot read*bacelle__c2_conv_reset_1.spice*" $output] [string match "*started*" $output]
} {1 1 0}

# Pulse shapes in ngspice against their hand geometry. A triangle under the 0.125 ns
# ramp dips to VDD * (1 - (w + 0.125 ns) / 0.25 ns): 0.828 V at 10 ps, 0.468 V at 60 ps.

proc pulse_shapes {widths} {
    set lines [list "reset bench pulse shapes" ".param vdd=1.8"]
    foreach width $widths {
        lappend lines "Vrb_w${width}_pulse rb_w${width}_pulse 0 pwl(0 1.8)" "R$width rb_w${width}_pulse 0 1k"
    }
    lappend lines ".control" "let vrun = 1.8"
    foreach width $widths {
        lappend lines {*}[clear::alter_pulse w$width [expr {$width * 1e-12}]]
    }
    lappend lines "tran 1p 4n 0 1p"
    foreach width $widths {
        lappend lines "meas tran w_$width trig v(rb_w${width}_pulse) val=0.9 fall=1 targ v(rb_w${width}_pulse) val=0.9 rise=1" \
            "meas tran m_$width min v(rb_w${width}_pulse)" "echo \"shape: $width \$&w_$width \$&m_$width\""
    }
    lappend lines "echo \"shape: done\"" ".endc" ".end" ""
    set dir [file join [temporaryDirectory] shapes]
    file mkdir $dir
    flow::write_file [file join $dir deck.sp] [join $lines \n]
    puts "running the pulse shapes at [join $widths {, }] ps"
    set output [run_ngspice $dir deck.sp]
    file delete -force $dir
    set shapes [dict create]
    foreach entry [flow::tagged_lines $output shape] {
        lassign [lindex $entry 1] width measured lowest
        dict set shapes $width [list [expr {$measured * 1e12}] $lowest]
    }
    return $shapes
}

test pulse-shapes {each pulse is its width wide at 50 %, within 0.2 ps, and reaches its hand floor within 10 mV} {
    set shapes [pulse_shapes {10 60 125 400}]
    set misses {}
    foreach {width floor} {10 0.828 60 0.468 125 0 400 0} {
        lassign [dict get $shapes $width] measured lowest
        if {![near $measured $width 0.2] || ![near $lowest $floor 0.01]} {
            lappend misses "$width ps: [format %.3f $measured] ps wide, down to [format %.3f $lowest] V"
        }
    }
    set misses
} {}

# One run of the bench at tt, with a column that cannot clear beside the two real ones

set ::corner $flow::typical
set ::netlist [file join $::project_root build extracted $clear::cell.spice]
if {![file readable $::netlist]} {
    set ::netlist [file join $::project_root build schematic $clear::cell.spice]
}

proc bench_log {} {
    set columns [dict merge $clear::columns {maj3_fed clear_maj3_fed}]
    set setup [study::setup [flow::models] $::corner [list $::netlist [case_path clear no_reset.sp]]]
    set deck [clear::deck $columns $setup [clear::reference_text [file join $::project_root build pex]]]
    set dir [file join [temporaryDirectory] bench]
    file mkdir $dir
    flow::write_file [file join $dir deck.sp] $deck
    puts "running the reset bench at $::corner on [flow::shown $::netlist]"
    set output [run_ngspice $dir deck.sp]
    file delete -force $dir
    return [clear::read_log $output]
}

set ::bench [bench_log]
set ::figures [clear::figures $::bench c2_reset]
puts "c2_reset at $::corner: $::figures"

test run-no-fails {neither real column fails a check} {
    concat [clear::failures $::bench c2_reset] [clear::failures $::bench maj3_and2]
} {}

test run-sane {the cell's figures lie in sane ranges} {
    set misses {}
    foreach {name low high} {clear_ps 30 1000 pulse_ps 30 1000 clear_energy_fJ 2 200
                             handshake_rise_ps 30 1000 handshake_fall_ps 30 1000} {
        set value [dict get $::figures $name]
        if {$value eq "never" || $value < $low || $value > $high} {
            lappend misses "$name $value"
        }
    }
    set misses
} {}

test run-kit-figures {the kit construction's figures read without error} {
    dict get [clear::figures $::bench maj3_and2] fails
} 0

test run-cannot-clear {a column without reset fails the six low windows and the four releases with an input high} {
    lmap message [clear::failures $::bench maj3_fed] {
        lindex [regexp -inline {under reset from q\d_a\db\d|released from q\d_a\db\d} $message] 0
    }
} {{under reset from q0_a0b0} {under reset from q0_a1b0} {released from q0_a1b0} {under reset from q0_a0b1} {released from q0_a0b1} {under reset from q1_a1b1} {under reset from q1_a1b0} {released from q1_a1b0} {under reset from q1_a0b1} {released from q1_a0b1}}

test run-cannot-clear-search {its pulse search finds no bracket} {
    list [catch {clear::pulse_ps $::bench maj3_fed} message] [string match "*no pulse up to 2000 ps clears Q*" $message]
} {1 1}

# Second simulation, a plain deck written here with single instances at 2 ps steps.
# The handshake instance holds both inputs high under reset before it is released, as
# the bench's does, because the node between its series nfets floats once both inputs
# are low and keeps that charge (235.7 against 231.9 ps rise at tt on the schematic
# netlist without it).

proc second_log {figures} {
    lassign [flow::condition $::corner] process temperature vdd
    set ramp 0.125
    set width [expr {[dict get $figures pulse_ps] / 1000.0}]
    if {$width * 0.95 < $ramp} {
        error "the found width, [dict get $figures pulse_ps] ps, is under the ramp: this check writes trapezoids only"
    }
    set cell $clear::cell
    regexp {^q1_a([01])b([01])$} [dict get $figures clear_from] -> a b
    set lines [list "reset bench second simulation" ".lib \"[flow::models]\" $process" ".temp $temperature" \
                   ".option klu" ".include \"$::netlist\"" "Vpwr vpwr 0 $vdd" "Vhigh high 0 $vdd" \
                   "Vheld held 0 pwl(0 $vdd 0.2n $vdd 0.325n 0)"]
    foreach {name factor} {plus 1.05 minus 0.95} {
        set end [expr {1.0 + $width * $factor}]
        lappend lines "Vrb_$name rb_$name 0 pwl(0 $vdd 1n $vdd 1.125n 0 ${end}n 0 [expr {$end + $ramp}]n $vdd)" \
            "X$name high held rb_$name q_$name vpwr 0 vpwr 0 $cell" "C$name q_$name 0 10f"
    }
    lappend lines "Va_delay a_delay 0 pwl(0 $vdd 1n $vdd 1.125n [expr {$a * $vdd}])" \
        "Vb_delay b_delay 0 pwl(0 $vdd 1n $vdd 1.125n [expr {$b * $vdd}])" \
        "Vrb_delay rb_delay 0 pwl(0 $vdd 3n $vdd 3.125n 0)" \
        "Xdelay a_delay b_delay rb_delay q_delay vpwr 0 vpwr 0 $cell" "Cdelay q_delay 0 10f"
    lappend lines "Vrb_hs rb_hs 0 pwl(0 0 2n 0 2.125n $vdd)" \
        "Vin_hs in_hs 0 pwl(0 $vdd 1n $vdd 1.125n 0 5n 0 5.125n $vdd 10n $vdd 10.125n 0)" \
        "Xhs in_hs in_hs rb_hs q_hs vpwr 0 vpwr 0 $cell" "Chs q_hs 0 10f"
    lappend lines "Vdd_clear vdd_clear 0 $vdd" "Vdd_twin vdd_twin 0 $vdd" \
        "Xclear high held rb_delay q_clear vdd_clear 0 vdd_clear 0 $cell" "Cclear q_clear 0 10f" \
        "Xtwin high held high q_twin vdd_twin 0 vdd_twin 0 $cell" "Ctwin q_twin 0 10f"
    set half [expr {$vdd / 2}]
    lappend lines ".control" "tran 1p 14n 0 2p" \
        "meas tran plus max v(q_plus) from=5n to=6n" "meas tran minus min v(q_minus) from=5n to=6n" \
        "meas tran delay trig v(rb_delay) val=$half fall=1 targ v(q_delay) val=$half fall=1" \
        "meas tran up trig v(in_hs) val=$half rise=1 td=4.5n targ v(q_hs) val=$half rise=1 td=4.5n" \
        "meas tran down trig v(in_hs) val=$half fall=1 td=9.5n targ v(q_hs) val=$half fall=1 td=9.5n" \
        "meas tran clear integ i(vdd_clear) from=3n to=5.5n" "meas tran twin integ i(vdd_twin) from=3n to=5.5n" \
        "echo \"second: \$&plus \$&minus \$&delay \$&up \$&down \$&clear \$&twin\"" "echo \"second: done\"" \
        ".endc" ".end" ""
    set dir [file join [temporaryDirectory] second]
    file mkdir $dir
    flow::write_file [file join $dir deck.sp] [join $lines \n]
    puts "running the second simulation at $::corner"
    set output [run_ngspice $dir deck.sp]
    file delete -force $dir
    set entries [flow::tagged_lines $output second]
    if {[llength $entries] != 1 || [llength [lindex $entries 0 1]] != 7} {
        error "garbled second simulation log"
    }
    set values [dict create vdd $vdd]
    foreach name {plus minus delay up down clear twin} value [lindex $entries 0 1] {
        dict set values $name [flow::number $value $name]
    }
    return $values
}

set ::second [second_log $::figures]
puts "second simulation: $::second"

test second-pulse {5 % over the least pulse clears Q and 5 % under it does not} {
    set vdd [dict get $::second vdd]
    list [expr {[dict get $::second plus] < 0.1 * $vdd}] [expr {[dict get $::second minus] > 0.9 * $vdd}]
} {1 1}

test second-clear-delay {the slowest clear equals a single instance's within 2 %} {
    set single [expr {[dict get $::second delay] * 1e12}]
    set bench [dict get $::figures clear_ps]
    expr {abs($bench - $single) <= 0.02 * $single ? "ok" : "bench $bench ps, single $single ps"}
} ok

test second-handshake {both handshake delays equal a single instance's within 2 %} {
    set misses {}
    foreach {figure name} {handshake_rise_ps up handshake_fall_ps down} {
        set single [expr {[dict get $::second $name] * 1e12}]
        set bench [dict get $::figures $figure]
        if {abs($bench - $single) > 0.02 * $single} {
            lappend misses "$figure: bench $bench ps, single $single ps"
        }
    }
    set misses
} {}

test second-energy {the clear energy equals the supply charge above a twin that keeps RESET_B high, within 5 %} {
    set single [expr {-[dict get $::second vdd] * ([dict get $::second clear] - [dict get $::second twin]) * 1e15}]
    set bench [dict get $::figures clear_energy_fJ]
    expr {abs($bench - $single) <= 0.05 * $single ? "ok" : "bench $bench fJ, twin $single fJ"}
} ok

finish
