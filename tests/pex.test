# Parasitic extraction tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root flow lib.tcl]

proc census_of {name {subckt ""}} {
    return [flow::device_census [read_text [case_path pex $name.spice]] $subckt]
}

proc differences {extracted} {
    return [flow::census_differences [census_of reference cell] [census_of $extracted]]
}

# SPICE numbers
test value-suffix {scale suffixes are read} {
    lmap text {420000u 1e+06u 1.5meg 0.2f} {format %.4g [flow::spice_value $text]}
} {0.42 1 1.5e+06 2e-16}

test value-garbled {a unit word is refused} -body {
    flow::spice_value 0.65um
} -returnCodes error -match glob -result {not a SPICE number*}

# device census
test census-m {m counts each finger} {
    census_of reference cell
} {{nfet_01v8 0.420 1.600} {nfet_01v8 0.650 0.150} {pfet_01v8 0.675 0.150} {pfet_01v8 0.675 0.150}}

test census-match {an extraction with the same devices and wire resistors matches} {
    differences extracted_ok
} {}

test census-length {a keeper of another length is reported on both sides} {
    differences extracted_short_keeper
} {{nfet_01v8 0.420 1.400: 0 in the reference, 1 extracted} {nfet_01v8 0.420 1.600: 1 in the reference, 0 extracted}}

test census-missing {a missing finger is reported} {
    differences extracted_one_finger
} {{pfet_01v8 0.675 0.150: 2 in the reference, 1 extracted}}

test census-extra {an extra device is reported the other way round} {
    flow::census_differences [census_of extracted_one_finger] [census_of reference cell]
} {{pfet_01v8 0.675 0.150: 1 in the reference, 2 extracted}}

test census-garbled {a size SPICE cannot read is refused} -body {
    census_of extracted_garbled
} -returnCodes error -match glob -result {not a SPICE number*}

test census-half-m {an m that is not a whole count is refused} -body {
    census_of reference_half_m cell
} -returnCodes error -match glob -result {*not a whole count}

test census-no-subckt {a missing .subckt is refused} -body {
    census_of reference no_such_cell
} -returnCodes error -result {no .subckt no_such_cell}

# resistors
test resistors-counted {wire resistors are counted} {
    flow::count_resistors [read_text [case_path pex extracted_ok.spice]]
} 2

test resistors-none {a C-only netlist has none} {
    flow::count_resistors [read_text [case_path pex extracted_short_keeper.spice]]
} 0

# The study's reference: the kit's maj3_1 extracted from its own layout
set reference [file join $::project_root build pex sky130_fd_sc_hd__maj3_1.spice]
puts "pex.test: extracting sky130_fd_sc_hd__maj3_1"
set status [catch {exec tclsh [file join $::project_root flow bacelle.tcl] pex sky130_fd_sc_hd__maj3_1 \
                       < /dev/null 2>@1} output]
puts $output

test reference-built {the flow extracts the kit's maj3_1} {
    list $status [file exists $reference]
} {0 1}

test reference-resistors {the reference netlist holds wire resistors} {
    expr {[file exists $reference] && [flow::count_resistors [read_text $reference]] > 0}
} 1

test reference-devices {the reference netlist holds the kit's 14 devices} {
    expr {[file exists $reference] ? [llength [flow::device_census [read_text $reference]]] : 0}
} 14

test reference-inner-node {the inverted node keeps the kit's name a_27_47} {
    expr {[file exists $reference] && [regexp -line {^X\S* \S*a_27_47\S* } [read_text $reference]]}
} 1

finish
