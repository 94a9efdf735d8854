# Options, files and the job runner

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval flow {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Write a file whole, making its folder first
proc flow::write_text {path text} {
    file mkdir [file dirname $path]
    write_file $path $text
}

# Read --key value options over their defaults into a dict; -h and --help give the error "help"
proc flow::options {arguments defaults} {
    set option $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments flag]
        if {$flag in {-h --help}} {
            error help
        }
        set key [string range $flag 2 end]
        if {![string match --* $flag] || ![dict exists $option $key] || ![llength $arguments]} {
            error "bad option '$flag'"
        }
        set arguments [lassign $arguments value]
        dict set option $key $value
    }
    return $option
}

# Read one number from a log field
proc flow::number {value what} {
    variable number_pattern
    if {![regexp $number_pattern $value]} {
        error "$what: cannot read '$value' as a number"
    }
    return [expr {double($value)}]
}

# Runs of ngspice on deck.sp in each folder, from pairs of name and folder
proc flow::deck_runs {pairs} {
    set runs {}
    foreach {name folder} $pairs {
        lappend runs [dict create name $name folder $folder command {ngspice -b deck.sp} \
                          log ngspice.log statuses 0]
    }
    return $runs
}

# Run commands in their folders, a few at a time, each with its output in its log.
# A run is a dict of name, folder, command, log and the exit statuses it may end with.
# Returns a dict of name and problem for every run that did not end well; the
# seconds that each run took stay in flow::seconds.
proc flow::run_all {runs jobs label} {
    variable running 0
    variable problems [dict create]
    variable seconds
    array unset seconds
    set ::env(OMP_NUM_THREADS) 1
    set queue $runs
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue run]
            start_run $run $label
        }
        if {$running} {
            vwait flow::finished
        }
    }
    return $problems
}

proc flow::start_run {run label} {
    variable running
    variable started
    variable problems
    set name [dict get $run name]

    spice_init [dict get $run folder]
    set here [pwd]
    cd [dict get $run folder]
    set status [catch {open [list | {*}[dict get $run command] 2>@1] r} pipe]
    cd $here
    if {$status} {
        dict set problems $name "cannot start [lindex [dict get $run command] 0]: $pipe"
        return
    }
    set log [open [file join [dict get $run folder] [dict get $run log]] w]
    set started($name) [clock milliseconds]
    incr running
    puts "$label: $name started"
    fcopy $pipe $log -command [list flow::finish_run $run $pipe $log $label]
}

proc flow::finish_run {run pipe log label bytes {copy_error {}}} {
    variable running
    variable started
    variable problems
    variable seconds
    set name [dict get $run name]
    close $log
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] ni [dict get $run statuses]} {
            dict set problems $name "[lindex [dict get $run command] 0] exited badly: $message"
        }
    }
    if {$copy_error ne ""} {
        dict set problems $name "log copy failed: $copy_error"
    }
    incr running -1
    set seconds($name) [expr {([clock milliseconds] - $started($name)) / 1000.0}]
    puts [format "%s: %s done in %.1f s" $label $name $seconds($name)]
    set ::flow::finished $name
}
