# Sign-off configuration tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root flow config.tcl]

set ::base [read_text [case_path config base.toml]]
set ::two {bacelle__one_1 bacelle__two_1}

proc changed {from to} {
    set text [string map [list $from $to] $::base]
    if {$text eq $::base} {
        error "the case text holds no '$from'"
    }
    return $text
}

# The project's own configuration

test project-agrees {signoff/celements.toml names every cell folder, and its included file the flow's corners} {
    puts "reading signoff/celements.toml and the files it includes"
    config::problems [config::load [file join $::project_root signoff celements.toml]] [flow::cells]
} {}

test project-corners-locked {the corners stand in the locked file only} {
    set own [read_text [file join $::project_root signoff celements.toml]]
    set locked [read_text [file join $::project_root signoff celements.limits.toml]]
    list [config::includes $own] [dict size [config::corners $own]] [dict keys [config::corners $locked]]
} [list signoff/celements.limits.toml 0 $flow::signoff_conditions]

# Cell lists

test cells-read {the cells of [library], a trailing comment aside} {
    config::library_cells $::base
} {bacelle__one_1 bacelle__two_1}

test cells-lines {a cells array over several lines} {
    config::library_cells [changed {cells = ["bacelle__one_1", "bacelle__two_1"]} \
                               "cells = \[\n    \"bacelle__one_1\",\n    \"bacelle__two_1\",\n\]"]
} {bacelle__one_1 bacelle__two_1}

test cells-agree {a configuration that names exactly the folders has no problem} {
    config::problems $::base $::two
} {}

test cells-extra {a configured cell without a folder is named} {
    config::problems $::base {bacelle__one_1}
} {{bacelle__two_1 is in [library] cells but has no folder under cells/}}

test cells-missing {a folder missing from the configuration is named} {
    config::problems $::base {bacelle__one_1 bacelle__two_1 bacelle__three_1}
} {{cells/bacelle__three_1 is missing from [library] cells}}

test cells-both {a swap of one name gives both problems} {
    config::problems $::base {bacelle__one_1 bacelle__zwei_1}
} {{bacelle__two_1 is in [library] cells but has no folder under cells/} {cells/bacelle__zwei_1 is missing from [library] cells}}

test cells-twice {a cell named twice is a problem} {
    config::problems [changed {"bacelle__two_1"]} {"bacelle__two_1", "bacelle__two_1"]}] $::two
} {{[library] cells names a cell twice}}

test cells-garbled {an unquoted entry fails} -body {
    config::library_cells [changed {"bacelle__two_1"]} {bacelle__two_1]}]
} -returnCodes error -result {[library] cells holds 'bacelle__two_1', not a quoted string}

test cells-open {an array that never closes fails} -body {
    config::library_cells [changed {"bacelle__two_1"]} {"bacelle__two_1",}]
} -returnCodes error -result {the cells array of [library] does not end}

test cells-none {a [library] without cells fails} -body {
    config::library_cells [changed {cells = } {names = }]
} -returnCodes error -result {no cells in [library]}

test cells-other-table {cells in another table are not taken} -body {
    config::library_cells [string map {"\[library\]" "\[other\]"} $::base]
} -returnCodes error -result {no cells in [library]}

# Corners

test corners-read {every [[corner]] with its process, temperature and supply} {
    dict get [config::corners $::base] ss_n40C_1v60
} {ss -40 1.6}

test corners-temperature {a corner at another temperature than its name's is named} {
    config::problems [changed "temp = 125\n\n\[\[spec\]\]" "temp = 100\n\n\[\[spec\]\]"] $::two
} {{corner fs_125C_1v60 is fs, 100 C, 1.6 V, not fs, 125 C, 1.60 V}}

test corners-supply {a supply 0.05 V off is named} {
    config::problems [changed "vdd = 1.8" "vdd = 1.85"] $::two
} {{corner tt_027C_1v80 is tt, 27 C, 1.85 V, not tt, 27 C, 1.80 V}}

test corners-unknown {a corner the flow does not run is named} {
    config::problems [changed {name = "sf_125C_1v60"} {name = "sf_100C_1v60"}] $::two
} {{corner sf_100C_1v60 is not in flow::signoff_conditions} {flow::signoff_conditions holds sf_125C_1v60, which has no [[corner]]}}

test corners-old-name {the slow corner under its old name is named} {
    config::problems [changed {name = "ss_n40C_1v60"} {name = "ss_m40C_1v60"}] $::two
} {{corner ss_m40C_1v60 is not in flow::signoff_conditions} {flow::signoff_conditions holds ss_n40C_1v60, which has no [[corner]]}}

test corners-no-temperature {a corner without its temperature fails} -body {
    config::corners [changed "vdd = 1.8\ntemp = 27" "vdd = 1.8"]
} -returnCodes error -result {a [[corner]] has no temp}

test corners-garbled {a temperature that is no number fails} -body {
    config::corners [changed "temp = 27" "temp = warm"]
} -returnCodes error -result {corner temp 'warm' is not a number}

# Included files

proc loaded {name} {
    set folder [case_path config include]
    return [config::load [file join $folder $name] $folder]
}

test include-corners {the corners of an included file are read} {
    list [config::problems [loaded main.toml] $::two] [dict keys [config::corners [loaded main.toml]]]
} [list {} $flow::signoff_conditions]

test include-top-level {the included file's keys are read at the top level, not in the last table} {
    expr {[list {} {kind = "cells"}] in [config::lines [loaded main.toml]]}
} 1

test include-none {without its included file the configuration lacks every corner} {
    llength [config::problems [read_text [case_path config include main.toml]] $::two]
} 6

test include-missing {a missing included file fails} -body {
    loaded missing.toml
} -returnCodes error -match glob -result {included nosuch.limits.toml: cannot read *nosuch.limits.toml}

test include-garbled {an included file with a garbled corner fails} -body {
    loaded uses_garbled.toml
} -returnCodes error -result {included garbled.toml: corner temp 'warm' is not a number}

test include-unquoted {an include that is no quoted string fails} -body {
    loaded unquoted.toml
} -returnCodes error -result {include is not an array}

test include-self {a file that includes itself fails} -body {
    loaded self.toml
} -returnCodes error -result {self.toml is included twice}

test include-in-table {an include key inside a table is not an include} {
    config::includes "\[library\]\ninclude = \"limits.toml\"\n"
} {}

# Conditions

test conditions-names {conditions are named as the kit names its corners} {
    list [llength $flow::sweep_conditions] [lrange $flow::sweep_conditions 0 2] $flow::slow
} {15 {tt_n40C_1v80 tt_027C_1v80 tt_125C_1v80} ss_n40C_1v60}

test conditions-slow {the slow corner is ss at -40 C and 1.60 V} {
    flow::condition $flow::slow
} {ss -40 1.60}

test conditions-list {a named list and a comma list} {
    list [flow::condition_list pex] [flow::condition_list sf_125C_1v60,tt_027C_1v80]
} {{tt_027C_1v80 ss_n40C_1v60} {sf_125C_1v60 tt_027C_1v80}}

test conditions-unknown {an unknown condition in a comma list fails} -body {
    flow::condition_list tt_027C_1v80,ss_m40C_1v60
} -returnCodes error -result {unknown condition 'ss_m40C_1v60'}

test conditions-text {a condition as it is printed} {
    flow::condition_text sf_n40C_1v60
} {sf -40 C 1.60 V}

# Cell folders

test folders-read {the cell folders, sorted} {
    flow::cells [case_path config folders]
} {bacelle__one_1 bacelle__two_1}

test folders-bare {a cell folder without its layout script fails} -body {
    flow::cells [case_path config bare]
} -returnCodes error -result {cells/bacelle__one_1 has no layout.tcl}

test folders-none {a project without cell folders fails} -body {
    flow::cells [case_path config]
} -returnCodes error -match glob -result {no cell folder under *}

test config-missing {a missing configuration fails} -body {
    flow::read_file [case_path config missing.toml]
} -returnCodes error -match glob -result {cannot read *missing.toml}

finish
