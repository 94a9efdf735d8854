# Keeper fight helpers

namespace eval fight {
    variable edges {rise fall}
    variable orders {a b}
    variable swings {full short}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# List the write cases
proc fight::cases {} {
    variable edges
    variable orders
    variable swings
    set cases {}
    foreach edge $edges {
        foreach order $orders {
            foreach swing $swings {
                lappend cases ${edge}_${order}_$swing
            }
        }
    }
    return $cases
}

# Name a measure
proc fight::measure_name {kind tag case} {
    return [string tolower ${kind}_${tag}_$case]
}

# Raise a bench error tagged with its measure
proc fight::fail {kind name message} {
    return -code error -errorcode [list FIGHT $kind $name] "measure $name: $message"
}

# Sort an ngspice log into values, failed measures and errors
proc fight::read_log {text} {
    set values [dict create]
    set failed {}
    set errors {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error:\s*measure\s+(\S+)} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {[regexp -nocase {^\s*\.meas\S*\s+\S+\s+(\S+)\s.*failed!?\s*$} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*)} $line -> name value]} {
            dict lappend values [string tolower $name] $value
            continue
        }
        if {[regexp -nocase {\yerror\y|too small|aborted|fatal} $line]} {
            lappend errors [string trim $line]
        }
    }
    return [dict create values $values failed [lsort -unique $failed] errors $errors]
}

# Return one measure as a number
proc fight::measure_value {log name} {
    variable number
    set name [string tolower $name]
    if {$name in [dict get $log failed]} {
        fail FAILED $name "failed in ngspice"
    }
    if {![dict exists $log values $name]} {
        fail MISSING $name "missing from the log"
    }
    set found [dict get $log values $name]
    if {[llength $found] != 1} {
        fail GARBLED $name "reported [llength $found] times"
    }
    set value [lindex $found 0]
    if {[string equal -nocase $value failed]} {
        fail FAILED $name "failed in ngspice"
    }
    if {![regexp $number $value]} {
        fail GARBLED $name "cannot read value '$value'"
    }
    return [expr {double($value)}]
}

# Collect write times in ns and hold offsets in V for one size
proc fight::evaluate {log tag vdd} {
    set result [dict create]
    foreach case [cases] {
        lassign [split $case _] edge order swing

        set level [measure_value $log [measure_name hold $tag $case]]
        set old [expr {$edge eq "rise" ? 0.0 : $vdd}]
        dict set result hold $case [expr {abs($level - $old)}]

        set name [measure_name write $tag $case]
        if {[catch {measure_value $log $name} write options]} {
            if {[lindex [dict get $options -errorcode] 1] ne "FAILED"} {
                return -options $options $write
            }
            set write never
        } elseif {$write <= 0} {
            fail GARBLED $name "write time $write is not positive"
        } else {
            set write [expr {$write * 1e9}]
        }
        dict set result write $case $write
    }
    return $result
}

# Pick the greatest write time, a write that never lands counting as worst
proc fight::worst {values} {
    if {![llength $values]} {
        error "no write times to compare"
    }
    foreach value $values {
        if {$value ne "never" && ![string is double -strict $value]} {
            error "write time '$value' is not a number"
        }
    }
    if {"never" in $values} {
        return never
    }
    return [tcl::mathfunc::max {*}$values]
}

# Pick the worst write of both orders for one edge
proc fight::worst_write {result edge swing} {
    variable orders
    set values {}
    foreach order $orders {
        lappend values [dict get $result write ${edge}_${order}_$swing]
    }
    return [worst $values]
}

# Check a write time against the limit
proc fight::within_limit {value limit} {
    if {$value eq "never"} {
        return 0
    }
    # Allow a femtosecond for rounding in the seconds to ns scaling.
    return [expr {$value <= $limit + 1e-6}]
}

# List what one size fails in one condition
proc fight::problems {result tag vdd limit} {
    variable edges
    variable swings
    set problems {}
    dict for {case offset} [dict get $result hold] {
        if {$offset > 0.1 * $vdd} {
            lappend problems [format "%s: Q lost hold by %.0f mV" \
                [measure_name hold $tag $case] [expr {$offset * 1e3}]]
        }
    }
    dict for {case write} [dict get $result write] {
        if {$write eq "never"} {
            lappend problems "[measure_name write $tag $case]: Q never reached its rail"
        }
    }
    foreach edge $edges {
        foreach swing $swings {
            set write [worst_write $result $edge $swing]
            if {$write ne "never" && ![within_limit $write $limit]} {
                lappend problems [format "%s %s: write %.2f ns over %.2f ns" $edge $swing $write $limit]
            }
        }
    }
    return $problems
}

# Read the port order of a subcircuit
proc fight::subckt_ports {text cell} {
    regsub -all {\r} $text {} text
    regsub -all {\n[ \t]*\+} $text { } text
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]
                && [string equal -nocase $name $cell]} {
            lappend found $rest
        }
    }
    if {[llength $found] != 1} {
        error "expected one .subckt $cell, found [llength $found]"
    }
    set ports {}
    foreach token [regexp -all -inline {\S+} [lindex $found 0]] {
        if {[string first = $token] >= 0 || [string equal -nocase $token params:]} {
            break
        }
        lappend ports $token
    }
    return $ports
}

# Subcircuit name and stack device of the sizing model for a stack width.
# The kit models special_nfet_01v8 only from 0.36 to 0.42 um, and
# nfet_01v8 only from 0.42 um up.
proc fight::stack_model {cell wn} {
    if {![string is double -strict $wn]} {
        error "stack width '$wn' is not a number"
    }
    if {$wn < 0.36 - 1e-9} {
        error "stack width $wn um is under 0.36 um (difftap.2b)"
    }
    if {$wn < 0.42 - 1e-9} {
        return [list ${cell}__narrow sky130_fd_pr__special_nfet_01v8]
    }
    return [list $cell sky130_fd_pr__nfet_01v8]
}

# Write the sizing model once for each stack device
proc fight::sizing_model {template cell} {
    set text ""
    foreach wn {0.36 0.42} {
        lassign [stack_model $cell $wn] name device
        append text [string map [list @CELL@ $name @STACK_NFET@ $device] $template] \n
    }
    return $text
}

# Read the default sizes from the sizing model's .subckt line
proc fight::model_defaults {template} {
    regsub -all {\r} $template {} text
    regsub -all {\n[ \t]*\+} $text { } text
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+\S+\s+(.*)$} $line -> rest]} {
            lappend found $rest
        }
    }
    if {[llength $found] != 1} {
        error "expected one .subckt in the sizing model, found [llength $found]"
    }
    set defaults [dict create]
    foreach token [regexp -all -inline {\S+} [lindex $found 0]] {
        if {[regexp {^([A-Za-z]\w*)=(.*)$} $token -> key value]} {
            if {![string is double -strict $value]} {
                error "sizing model default $key '$value' is not a number"
            }
            dict set defaults [string tolower $key] $value
        }
    }
    foreach key {wn wp wkn wkp lkn lkp} {
        if {![dict exists $defaults $key]} {
            error "sizing model has no default for $key"
        }
    }
    return $defaults
}
