# Runner that writes the start-up file ahead of each run
proc flow::start_run {run} {
    spice_init [dict get $run folder]
    cd [dict get $run folder]
    return [open [list | {*}[dict get $run command] 2>@1] r]
}

proc flow::run_all {runs jobs label} {
    foreach run $runs {
        close [start_run $run]
    }
    return {}
}
