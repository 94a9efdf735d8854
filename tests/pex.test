# Parasitic extraction tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root flow lib.tcl]

# resistors
test resistors-counted {wire resistors are counted} {
    flow::count_resistors [read_text [case_path pex extracted_ok.spice]]
} 2

test resistors-none {a C-only netlist has none} {
    flow::count_resistors [read_text [case_path pex extracted_no_resistor.spice]]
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

test reference-inner-node {the inverted node keeps the kit's name a_27_47} {
    expr {[file exists $reference] && [regexp -line {^X\S* \S*a_27_47\S* } [read_text $reference]]}
} 1

finish
