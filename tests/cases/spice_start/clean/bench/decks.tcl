# Run dicts handed to flow::run_all in each of the ways the benches use
source [file join [file dirname [info script]] .. flow lib.tcl]
source [file join [file dirname [info script]] .. flow jobs.tcl]

# Make one run dict in a proc
proc deck_run {name} {
    return [dict create name $name folder run/$name command {ngspice -b deck.sp} log ngspice.log statuses 0]
}

# Collect runs in a list, sort them, then run them
set runs {}
foreach name {tt ss} {
    lappend runs [dict create name $name folder run/$name command {ngspice -b deck.sp} log ngspice.log statuses {}]
}
set ordered [lsort -index 1 $runs]
set problems [flow::run_all $ordered 2 bench]

# Run one dict given in place, and the dicts of a proc
set problems [flow::run_all [list [dict create name one folder run/one command {ngspice -b one.sp} \
    log one.log statuses {}]] 1 bench]
set batch [list [deck_run ff] [deck_run fs]]
dict for {name problem} [flow::run_all $batch 2 bench] {
    puts "ngspice: $name failed: $problem"
}
puts "bench: [llength $batch] decks ran"
