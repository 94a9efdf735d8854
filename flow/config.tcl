# Sign-off configuration against the cell folders and the corners

source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval config {}

# A line up to its comment, a # inside a quoted string kept
proc config::uncommented {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

# Lines of a TOML text by table, comments dropped: a list of {table line} pairs
proc config::lines {text} {
    set table ""
    set found {}
    foreach line [split $text \n] {
        if {$line eq "\f"} {
            set table ""
            continue
        }
        set line [string trim [uncommented $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line -> table]} {
            if {[string match {\[\[*} $line]} {
                lappend found [list $table {[[new]]}]
            }
            continue
        }
        lappend found [list $table $line]
    }
    return $found
}

# Quoted strings of a TOML array that may run over several lines
proc config::string_array {value what} {
    if {![regexp {^\[(.*)\]$} $value -> inside]} {
        error "$what is not an array"
    }
    set items {}
    foreach item [split $inside ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![regexp {^"([^"]*)"$} $item -> name]} {
            error "$what holds '$item', not a quoted string"
        }
        lappend items $name
    }
    return $items
}

# The cells of the [library] table
proc config::library_cells {text} {
    set value ""
    set open 0
    foreach pair [lines $text] {
        lassign $pair table line
        if {$open} {
            if {$table ne "library" || [regexp {^\w+\s*=} $line]} {
                error "the cells array of \[library\] does not end"
            }
            append value " $line"
            if {[string match *\] $line]} {
                set open 0
            }
            continue
        }
        if {$table eq "library" && [regexp {^cells\s*=\s*(.*)$} $line -> value]} {
            set open [expr {![string match *\] $value]}]
            set found 1
        }
    }
    if {![info exists found]} {
        error "no cells in \[library\]"
    }
    if {$open} {
        error "the cells array of \[library\] does not end"
    }
    return [string_array $value "\[library\] cells"]
}

# The [[corner]] tables as a dict of name and {process temp vdd}
proc config::corners {text} {
    set corners [dict create]
    set current {}
    foreach pair [concat [lines $text] {{{} {[[end]]}}}] {
        lassign $pair table line
        if {$line in {{[[new]]} {[[end]]}}} {
            if {[dict size $current]} {
                foreach key {name process temp vdd} {
                    if {![dict exists $current $key]} {
                        error "a \[\[corner\]\] has no $key"
                    }
                }
                dict set corners [dict get $current name] \
                    [list [dict get $current process] [dict get $current temp] [dict get $current vdd]]
            }
            set current [expr {$table eq "corner" && $line eq {[[new]]} ? {table corner} : {}}]
            continue
        }
        if {$table ne "corner" || ![dict size $current]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "cannot read '$line' in a \[\[corner\]\]"
        }
        if {$key in {name process}} {
            if {![regexp {^"([^"]*)"$} $value -> value]} {
                error "corner $key '$value' is not a quoted string"
            }
        } elseif {$key in {temp vdd}} {
            if {![string is double -strict $value]} {
                error "corner $key '$value' is not a number"
            }
        }
        dict set current $key $value
    }
    return $corners
}

# Files named by the top-level include key, as paths from the project root
proc config::includes {text} {
    set found {}
    foreach pair [lines $text] {
        lassign $pair table line
        if {$table ne "" || ![regexp {^include\s*=\s*(.*)$} $line -> value]} {
            continue
        }
        if {[regexp {^"([^"]*)"$} $value -> path]} {
            lappend found $path
        } else {
            lappend found {*}[string_array $value "include"]
        }
    }
    return $found
}

# Text of a configuration with every file it includes, read from the project root.
# signoff adds included files up, so their tables are read as if written here. A
# form feed line, which no TOML file holds, starts each file at the top level.
proc config::load {path {root ""}} {
    if {$root eq ""} {
        set root $flow::root
    }
    set text [flow::read_file $path]
    set loaded [list [file normalize $path]]
    set pending [includes $text]
    while {[llength $pending]} {
        set pending [lassign $pending name]
        set included [file normalize [file join $root $name]]
        if {$included in $loaded} {
            error "$name is included twice"
        }
        lappend loaded $included
        if {[catch {flow::read_file $included} part]} {
            error "included $name: $part"
        }
        if {[catch {corners $part} message]} {
            error "included $name: $message"
        }
        lappend pending {*}[includes $part]
        append text "\n\f\n" $part
    }
    return $text
}

# Problems of the configuration against the cell folders and the conditions; empty when it agrees
proc config::problems {text cells} {
    set problems {}
    set named [library_cells $text]
    foreach cell $named {
        if {$cell ni $cells} {
            lappend problems "$cell is in \[library\] cells but has no folder under cells/"
        }
    }
    foreach cell $cells {
        if {$cell ni $named} {
            lappend problems "cells/$cell is missing from \[library\] cells"
        }
    }
    if {[llength $named] != [llength [lsort -unique $named]]} {
        lappend problems "\[library\] cells names a cell twice"
    }

    set corners [corners $text]
    foreach name [dict keys $corners] {
        if {$name ni $flow::signoff_conditions} {
            lappend problems "corner $name is not in flow::signoff_conditions"
            continue
        }
        lassign [dict get $corners $name] process temp vdd
        lassign [flow::condition $name] want_process want_temp want_vdd
        if {$process ne $want_process || $temp != $want_temp || abs($vdd - $want_vdd) > 1e-9} {
            lappend problems "corner $name is $process, $temp C, $vdd V, not $want_process, $want_temp C, $want_vdd V"
        }
    }
    foreach name $flow::signoff_conditions {
        if {![dict exists $corners $name]} {
            lappend problems "flow::signoff_conditions holds $name, which has no \[\[corner\]\]"
        }
    }
    return $problems
}
