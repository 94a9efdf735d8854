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

# Devices of a netlist as dicts of name, model and parameters
proc flow::spice_devices {text} {
    set devices {}
    foreach line [spice_lines $text] {
        if {![string match -nocase {x*} $line]} {
            continue
        }
        set words [regexp -all -inline {[^\s=]+='[^']*'|\S+} $line]
        set params [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[dict size $params] == 0} {
                set model $word
            }
        }
        lappend devices [dict create name [lindex $words 0] model $model params $params]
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
