# bacelle flow library

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# HOME for the tools: xschem and Magic crash with HOME unset, and xschem
# fails with HOME empty, so fall back to a fresh folder under build/.
proc flow::pick_home {env_home fallback} {
    if {$env_home ne "" && [file isdirectory $env_home] && [file writable $env_home]} {
        return $env_home
    }
    return $fallback
}

proc flow::setup_home {} {
    variable root
    set current ""
    if {[info exists ::env(HOME)]} {
        set current $::env(HOME)
    }
    set home [pick_home $current [file join $root build home]]
    file mkdir $home [file join $home .xschem]
    set ::env(HOME) $home
    return $home
}

# Whole text of a file; a missing file is an error that names it
proc flow::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc flow::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Join SPICE continuation lines and drop comments
proc flow::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match {[*]*} [string trimleft $line]] || [string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Plain number; the kit's device sizes are in um with no unit suffix
proc flow::plain_number {text} {
    set text [string trim $text "'\""]
    if {![string is double -strict $text]} {
        error "not a plain number: '$text'"
    }
    return [expr {double($text)}]
}

# Devices of a netlist as dicts of name, model, nodes and parameters
proc flow::spice_devices {text} {
    set devices {}
    foreach line [spice_lines $text] {
        if {![string match -nocase {x*} $line]} {
            continue
        }
        set words [regexp -all -inline {[^\s=]+='[^']*'|\S+} $line]
        set params [dict create]
        set model ""
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[dict size $params] == 0} {
                if {$model ne ""} {
                    lappend nodes $model
                }
                set model $word
            }
        }
        lappend devices [dict create name [lindex $words 0] model $model nodes $nodes params $params]
    }
    return $devices
}

# The kit models special_nfet_01v8 only from L 0.15 to 0.18 um, so a
# longer one would fail every simulation while LVS still passes.
proc flow::check_special_nfets {text} {
    set problems {}
    set count 0
    foreach device [spice_devices $text] {
        if {![string match -nocase {*special_nfet_01v8} [dict get $device model]]} {
            continue
        }
        incr count
        set name [dict get $device name]
        if {![dict exists $device params l]} {
            lappend problems "$name: special_nfet_01v8 without L"
            continue
        }
        if {[catch {plain_number [dict get $device params l]} length]} {
            lappend problems "$name: special_nfet_01v8 with unreadable L '[dict get $device params l]'"
            continue
        }
        if {$length > 0.18 + 1e-9} {
            lappend problems "$name: special_nfet_01v8 with L = $length um, above 0.18 um"
        }
    }
    return $problems
}

# SPICE number with an optional scale suffix
proc flow::spice_value {text} {
    set text [string trim $text "'\""]
    array set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])$} $text -> number suffix]} {
        return [expr {$number * $scale([string tolower $suffix])}]
    }
    error "not a SPICE number: '$text'"
}

# Body of one .subckt, or the whole text when no name is given
proc flow::subckt_text {text name} {
    if {$name eq ""} {
        return $text
    }
    set body {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
                set inside 1
            }
        } elseif {[lindex $words 0] eq ".ends"} {
            return [join $body \n]
        } else {
            lappend body $line
        }
    }
    error "no .subckt $name"
}

# MOS devices as sorted "model W L" entries, one for each m, W and L in um
proc flow::device_census {text {name ""}} {
    set entries {}
    foreach device [spice_devices [subckt_text $text $name]] {
        set model [dict get $device model]
        if {![regexp {^sky130_fd_pr__([np]fet\w*)$} $model -> kind]} {
            continue
        }
        set params [dict get $device params]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "[dict get $device name]: no $key"
            }
            set $key [spice_value [dict get $params $key]]
        }
        set copies 1
        foreach key {m mult} {
            if {[dict exists $params $key]} {
                set count [spice_value [dict get $params $key]]
                if {$count != int($count) || $count < 1} {
                    error "[dict get $device name]: $key = $count is not a whole count"
                }
                set copies [expr {$copies * int($count)}]
            }
        }
        for {set index 0} {$index < $copies} {incr index} {
            lappend entries [format "%s %.3f %.3f" $kind $w $l]
        }
    }
    return [lsort $entries]
}

# Differences between two device censuses, as readable lines
proc flow::census_differences {reference extracted} {
    set problems {}
    set want {}
    set have {}
    foreach entry $reference {
        dict incr want $entry
    }
    foreach entry $extracted {
        dict incr have $entry
    }
    foreach entry [lsort -unique [concat $reference $extracted]] {
        set wanted [expr {[dict exists $want $entry] ? [dict get $want $entry] : 0}]
        set found [expr {[dict exists $have $entry] ? [dict get $have $entry] : 0}]
        if {$wanted != $found} {
            lappend problems "$entry: $wanted in the reference, $found extracted"
        }
    }
    return $problems
}

# Resistors in a netlist
proc flow::count_resistors {text} {
    set count 0
    foreach line [spice_lines $text] {
        if {[string match -nocase {r*} $line]} {
            incr count
        }
    }
    return $count
}

# The kit's combined ngspice models
proc flow::models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

# Fields of the lines of an ngspice log that start with "TAG:", up to the line "TAG: done".
# An ngspice error, a line after the end or a log without its end fails.
proc flow::tagged_lines {text tag} {
    set found {}
    set done 0
    set prefix "$tag:"
    foreach line [split [string map {\r \n} $text] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\y|\yerror:|too small|aborted|fatal|no such vector|failed} $line]} {
            error "ngspice: $line"
        }
        if {![string match "$prefix*" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} [string range $line [string length $prefix] end]]
        if {$done} {
            error "line after the end: '$line'"
        }
        if {$fields eq "done"} {
            set done 1
            continue
        }
        lappend found [list $line $fields]
    }
    if {!$done} {
        error "the log stops before its end"
    }
    return $found
}

# Path as it is shown in messages and headers: from the project root when it is inside
proc flow::shown {path} {
    variable root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}
