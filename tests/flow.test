# Flow library tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root flow lib.tcl]

proc problems_of {name} {
    return [flow::check_special_nfets [read_text [case_path netlist $name.spice]]]
}

# netlist guard
test guard-l018 {special_nfet_01v8 at L = 0.18 um passes} {
    problems_of ok_special_l018
} {}

test guard-l0181 {special_nfet_01v8 just past 0.18 um is refused} {
    llength [problems_of bad_special_l0181]
} 1

test guard-keeper {a 0.36/1.0 keeper is refused} {
    string match {*XMNKEEP*L = 1.0 um*} [problems_of bad_special_keeper]
} 1

test guard-garbled {an L with a unit suffix or no number is refused} {
    llength [problems_of bad_special_garbled]
} 2

test guard-no-l {a special_nfet_01v8 without L is refused} {
    string match {*without L*} [problems_of bad_special_no_l]
} 1

test guard-continuation {L on a continuation line is read, nfet_01v8 is not limited} {
    problems_of ok_nfet_keeper
} {}

test guard-missing-file {a missing netlist is an error} -body {
    problems_of no_such_netlist
} -returnCodes error -match glob -result {*no_such_netlist*}

# plain numbers
test number-plain {a plain number is read} {
    flow::plain_number 0.42
} 0.42

test number-quoted {a quoted plain number is read} {
    flow::plain_number '0.15'
} 0.15

test number-suffix {a unit suffix is refused} -body {
    flow::plain_number 0.15u
} -returnCodes error -match glob -result {not a plain number*}

# HOME choice
set scratch [makeDirectory home_scratch]
set plain_file [makeFile {} home_file]

test home-set {a writable HOME is kept} {
    flow::pick_home $scratch /fallback
} $scratch

test home-empty {an empty HOME falls back} {
    flow::pick_home "" /fallback
} /fallback

test home-missing {a HOME that does not exist falls back} {
    flow::pick_home [file join $scratch no_such_folder] /fallback
} /fallback

test home-file {a HOME that is a file falls back} {
    flow::pick_home $plain_file /fallback
} /fallback

test home-read-only {a folder that root cannot write falls back} {
    flow::pick_home /proc/1 /fallback
} /fallback

test models-found {the kit's combined models are found under PDK_ROOT} -body {
    file tail [flow::models]
} -result sky130.lib.spice

test models-no-root {a PDK_ROOT without the kit fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [temporaryDirectory] nokit]
} -body {
    flow::models
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {cannot read *nokit/sky130A/libs.tech/combined/sky130.lib.spice}

test models-unset {an unset PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    flow::models
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

finish
