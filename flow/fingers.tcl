#!/usr/bin/env tclsh
# Finger convention check

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval fingers {
    # Widths and lengths agree within 0.001 um. Magic writes them to 0.005 um or finer.
    variable tolerance 0.001

    # Pairing steps before a cell is reported undecided
    variable step_limit 100000
}

# Ports and devices of the .subckt CELL of a netlist. A missing file, a line
# that is not a kit MOSFET, a size that is not a plain number or a netlist
# without its .ends is an error.
proc fingers::read_netlist {path cell} {
    set shown [flow::shown $path]
    if {![file readable $path]} {
        error "cannot read $shown"
    }
    set lines [flow::spice_lines [flow::read_file $path] 1]

    # Read the one .subckt
    set ports {}
    set devices {}
    set state before
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {[^\s=]+='[^']*'|[^\s=]+="[^"]*"|\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$state eq "before" && $first eq ".subckt" && [lindex $words 1] eq $cell
                && ![string match *=* [lrange $words 2 end]]} {
            set ports [lrange $words 2 end]
            set state inside
        } elseif {$state eq "inside" && $first eq ".ends"} {
            set state after
        } elseif {$state eq "inside" && [string match x* $first]} {
            lappend devices [read_device $words "$shown:$number"]
        } else {
            error "$shown:$number: cannot read '$line'"
        }
    }
    if {$state ne "after"} {
        error "$shown: no .subckt $cell with its .ends"
    }
    return [dict create ports $ports devices $devices]
}

# One device line as a dict: name, model, drain, gate, source, bulk, w, l,
# nf, mult and m as written ("" when absent), and count, its multiplier
proc fingers::read_device {words where} {
    lassign $words name drain gate source bulk model
    if {[llength $words] < 6 || ![regexp {^sky130_fd_pr__\w*fet\w*$} $model]} {
        error "$where: cannot read '[join $words]' as a kit MOSFET"
    }
    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]\w*)=(.+)$} $word -> key value]} {
            error "$where: cannot read '$word' of $name"
        }
        dict set params [string tolower $key] $value
    }
    set device [dict create name $name model $model drain $drain gate $gate source $source bulk $bulk]

    # Read sizes and multipliers
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "$where: $name has no [string toupper $key]"
        }
        if {[catch {flow::plain_number [dict get $params $key]} value]} {
            error "$where: $name: $value"
        }
        dict set device $key $value
    }
    foreach key {nf mult m} {
        set value ""
        if {[dict exists $params $key]} {
            set value [string trim [dict get $params $key] "'\""]
            if {![string is digit -strict $value] || $value < 1} {
                error "$where: $name: $key '$value' is not a whole number from 1"
            }
            set value [scan $value %d]
        }
        dict set device $key $value
    }
    set count [dict get $device m]
    if {$count eq ""} {
        set count [dict get $device mult]
    }
    if {$count eq ""} {
        set count 1
    }
    dict set device count $count
    if {[dict get $device nf] eq ""} {
        dict set device nf 1
    }
    return $device
}

# Devices grouped by model, gate, the unordered pair of source and drain, and bulk
proc fingers::branches {devices} {
    set branches [dict create]
    foreach device $devices {
        dict lappend branches [branch_key $device] $device
    }
    return $branches
}

proc fingers::branch_key {device} {
    dict with device {
        return [list $model $gate [lsort [list $drain $source]] $bulk]
    }
}

proc fingers::key_nets {key} {
    lassign $key model gate channel bulk
    return [list $gate {*}$channel $bulk]
}

# Net colours after iterative refinement from the ports, shared by both sides:
# a net's colour is its old colour with the model, role and colours of every
# branch it touches. Returns a dict of net to colour for each side.
proc fingers::colours {schematic_branches layout_branches ports} {
    set sides [list $schematic_branches $layout_branches]
    foreach side {0 1} {
        set colour($side) [dict create]
        dict for {key devices} [lindex $sides $side] {
            foreach net [key_nets $key] {
                dict set colour($side) $net [expr {$net in $ports ? "port $net" : "internal"}]
            }
        }
    }
    set classes 0
    while 1 {
        set names [dict create]
        foreach side {0 1} {
            set touches [dict create]
            dict for {key devices} [lindex $sides $side] {
                lassign $key model gate channel bulk
                lassign [lmap net [key_nets $key] {dict get $colour($side) $net}] g a b k
                set pair [lsort [list $a $b]]
                dict lappend touches $gate [list $model gate $pair $k]
                dict lappend touches [lindex $channel 0] [list $model channel $g $b $k]
                dict lappend touches [lindex $channel 1] [list $model channel $g $a $k]
                dict lappend touches $bulk [list $model bulk $g $pair]
            }
            set next($side) [dict create]
            dict for {net old} $colour($side) {
                set signature [list $old [lsort [dict get $touches $net]]]
                if {![dict exists $names $signature]} {
                    dict set names $signature [dict size $names]
                }
                dict set next($side) $net [dict get $names $signature]
            }
        }
        array set colour [array get next]
        if {[dict size $names] == $classes} {
            break
        }
        set classes [dict size $names]
    }
    return [list $colour(0) $colour(1)]
}

# Problems of one schematic branch against the layout fingers it pairs with
proc fingers::size_problems {devices fingers} {
    variable tolerance
    set problems {}

    # Check each device's own parameters
    set count 0
    set counts {}
    foreach device $devices {
        lassign [lmap key {name nf mult m count} {dict get $device $key}] name nf mult m copies
        if {$nf != 1} {
            lappend problems "$name: nf $nf, must be 1"
        }
        if {$mult ne "" && $m ne "" && $mult != $m} {
            lappend problems "$name: mult $mult against m $m"
        }
        incr count $copies
        lappend counts $copies
    }
    foreach finger $fingers {
        if {[dict get $finger count] != 1 || [dict get $finger nf] != 1} {
            lappend problems "finger [dict get $finger name]: nf [dict get $finger nf] m [dict get $finger count], must be 1"
        }
    }

    # Compare the finger count
    set names [join [lmap device $devices {dict get $device name}] ", "]
    set found [llength $fingers]
    if {$count != $found} {
        lappend problems "$names: m [join $counts +] against $found finger[expr {$found == 1 ? "" : "s"}]"
    }

    # Pair each device's copies with the fingers, both in order of W then L
    set copies {}
    foreach device $devices {
        for {set i 0} {$i < [dict get $device count]} {incr i} {
            lappend copies [list [dict get $device w] [dict get $device l] [dict get $device name]]
        }
    }
    set copies [lsort -real -index 0 [lsort -real -index 1 $copies]]
    set sizes [lsort -real -index 0 [lsort -real -index 1 \
                   [lmap finger $fingers {list [dict get $finger w] [dict get $finger l]}]]]
    set seen {}
    foreach copy $copies size $sizes {
        if {$copy eq "" || $size eq ""} {
            break
        }
        lassign $copy width length name
        lassign $size finger_width finger_length
        foreach label {W L} what {width length} value [list $width $length] finger_value [list $finger_width $finger_length] {
            set problem "$name: $label $value against finger $what $finger_value"
            if {abs($value - $finger_value) > $tolerance + 1e-9 && $problem ni $seen} {
                lappend seen $problem
                lappend problems $problem
            }
        }
    }
    return $problems
}

# Layout branch key of a schematic branch under a pairing of nets, or "" when
# one of its nets is unpaired
proc fingers::image {key pairing} {
    lassign $key model gate channel bulk
    set nets {}
    foreach net [key_nets $key] {
        if {![dict exists $pairing $net] || [dict get $pairing $net] eq ""} {
            return ""
        }
        lappend nets [dict get $pairing $net]
    }
    lassign $nets gate drain source bulk
    return [list $model $gate [lsort [list $drain $source]] $bulk]
}

# Pair the internal nets of the schematic with those of the layout so that
# most branches find their layout branch, then fewest sizes disagree. The
# search is depth first in the order of the refined colours and stops at a
# pairing where everything agrees, or after step_limit steps.
proc fingers::pair {schematic_branches layout_branches ports} {
    variable step_limit
    lassign [colours $schematic_branches $layout_branches $ports] schematic_colour layout_colour

    # Internal nets, and the branches of each schematic net
    set schematic_nets [lsort [lmap net [dict keys $schematic_colour] {expr {$net in $ports ? [continue] : $net}}]]
    set layout_nets [lsort [lmap net [dict keys $layout_colour] {expr {$net in $ports ? [continue] : $net}}]]
    set touching [dict create]
    foreach net $schematic_nets {
        dict set touching $net {}
    }
    dict for {key devices} $schematic_branches {
        foreach net [lsort -unique [key_nets $key]] {
            if {$net ni $ports} {
                dict lappend touching $net $key
            }
        }
    }

    # Order the schematic nets: most branches already placed, then fewest candidates
    set placed $ports
    set order {}
    set left $schematic_nets
    while {[llength $left]} {
        set best ""
        foreach net $left {
            set ready 0
            foreach key [dict get $touching $net] {
                set others [lsearch -all -inline -not -exact [key_nets $key] $net]
                if {[llength [lmap other $others {expr {$other in $placed ? [continue] : $other}}]] == 0} {
                    incr ready
                }
            }
            set colour [dict get $schematic_colour $net]
            set choices [llength [lmap other $layout_nets {
                expr {[dict get $layout_colour $other] == $colour ? $other : [continue]}}]]
            set rank [list $ready $choices $net]
            if {$best eq "" || [ahead $rank $best]} {
                set best $rank
            }
        }
        set net [lindex $best 2]
        lappend order $net
        lappend placed $net
        set left [lsearch -all -inline -not -exact $left $net]
    }

    # Candidates of each net: same colour first, then the others, then unpaired
    set candidates [dict create]
    foreach net $schematic_nets {
        set colour [dict get $schematic_colour $net]
        set same [lmap other $layout_nets {expr {[dict get $layout_colour $other] == $colour ? $other : [continue]}}]
        set others [lmap other $layout_nets {expr {[dict get $layout_colour $other] != $colour ? $other : [continue]}}]
        dict set candidates $net [concat $same $others [list ""]]
    }

    # Score branches of ports only, then search
    set pairing [dict create]
    foreach port $ports {
        dict set pairing $port $port
    }
    set state [dict create matched 0 unmatched 0 problems 0]
    dict for {key devices} $schematic_branches {
        if {[llength [lmap net [key_nets $key] {expr {$net in $ports ? [continue] : $net}}]] == 0} {
            set state [score $state $key $pairing $schematic_branches $layout_branches]
        }
    }
    variable progress [dict create best "" steps 0 stopped 0 done 0 \
                           schematic [dict size $schematic_branches] layout [dict size $layout_branches] \
                           limit $step_limit]
    search $order $pairing {} $state $candidates $touching $schematic_branches $layout_branches

    set result [dict create steps [dict get $progress steps] \
                    decided [expr {[dict get $progress done] || ![dict get $progress stopped]}]]
    if {[dict get $progress best] eq ""} {
        dict set result pairing $pairing
    } else {
        dict set result pairing [dict get $progress best pairing]
    }
    return $result
}

# Whether a net ranks ahead of another: more branches placed, fewer choices, name
proc fingers::ahead {rank other} {
    lassign $rank ready choices net
    lassign $other other_ready other_choices other_net
    if {$ready != $other_ready} {
        return [expr {$ready > $other_ready}]
    }
    if {$choices != $other_choices} {
        return [expr {$choices < $other_choices}]
    }
    return [expr {[string compare $net $other_net] < 0}]
}

# Add one completed branch to the running score
proc fingers::score {state key pairing schematic_branches layout_branches} {
    set target [image $key $pairing]
    if {$target eq "" || ![dict exists $layout_branches $target]} {
        dict incr state unmatched
    } else {
        dict incr state matched
        dict incr state problems [llength [size_problems [dict get $schematic_branches $key] \
                                               [dict get $layout_branches $target]]]
    }
    return $state
}

proc fingers::search {order pairing used state candidates touching schematic_branches layout_branches} {
    variable progress
    dict incr progress steps
    if {[dict get $progress steps] > [dict get $progress limit]} {
        dict set progress stopped 1
        return
    }

    # Prune a pairing that cannot beat the best one
    set bound [expr {min([dict get $progress schematic] - [dict get $state unmatched], [dict get $progress layout])}]
    set best [dict get $progress best]
    if {$best ne ""} {
        set best_matched [dict get $best matched]
        if {$bound < $best_matched
                || ($bound == $best_matched && [dict get $state problems] >= [dict get $best problems])} {
            return
        }
    }

    # Keep a complete pairing
    if {![llength $order]} {
        dict set state pairing $pairing
        dict set progress best $state
        if {[dict get $state matched] == [dict get $progress schematic]
                && [dict get $state matched] == [dict get $progress layout] && [dict get $state problems] == 0} {
            dict set progress done 1
        }
        return
    }

    # Try each candidate for the next net
    set order [lassign $order net]
    foreach candidate [dict get $candidates $net] {
        if {$candidate ne "" && [dict exists $used $candidate]} {
            continue
        }
        set next_pairing [dict replace $pairing $net $candidate]
        set next_state $state
        foreach key [dict get $touching $net] {
            set complete 1
            foreach other [key_nets $key] {
                if {![dict exists $next_pairing $other]} {
                    set complete 0
                }
            }
            if {$complete} {
                set next_state [score $next_state $key $next_pairing $schematic_branches $layout_branches]
            }
        }
        set next_used $used
        if {$candidate ne ""} {
            dict set next_used $candidate 1
        }
        search $order $next_pairing $next_used $next_state $candidates $touching $schematic_branches $layout_branches
        if {[dict get $progress done] || [dict get $progress stopped]} {
            return
        }
    }
}

proc fingers::describe {device} {
    dict with device {
        return "[string map {sky130_fd_pr__ {}} $model] between $drain and $source under $gate (bulk $bulk)"
    }
}

# Compare a schematic with the layout's LVS netlist, both as read by
# read_netlist. Returns a dict of devices, fingers, the devices and fingers
# that agree, the problems and the pairing of nets.
proc fingers::compare {schematic layout} {
    variable step_limit
    set schematic_branches [branches [dict get $schematic devices]]
    set layout_branches [branches [dict get $layout devices]]
    set result [dict create devices [llength [dict get $schematic devices]] \
                    fingers [llength [dict get $layout devices]] \
                    devices_agree 0 fingers_agree 0 problems {} pairing {}]

    # Pair the ports by name
    set ports [dict get $schematic ports]
    if {[lsort $ports] ne [lsort [dict get $layout ports]]} {
        dict set result problems [list "ports differ: schematic $ports, layout [dict get $layout ports]"]
        return $result
    }

    # Pair the internal nets through the devices
    set found [pair $schematic_branches $layout_branches $ports]
    if {![dict get $found decided]} {
        dict set result problems [list "pairing of nets undecided after $step_limit steps"]
        return $result
    }
    set pairing [dict get $found pairing]
    dict set result pairing [dict filter $pairing script {net other} {expr {$net ni $ports}}]

    # Compare each branch with its layout branch
    set problems {}
    set claimed {}
    dict for {key devices} $schematic_branches {
        set target [image $key $pairing]
        if {$target eq "" || ![dict exists $layout_branches $target]} {
            foreach device $devices {
                lappend problems "[dict get $device name]: no finger of [describe $device]"
            }
            continue
        }
        lappend claimed $target
        set fingers [dict get $layout_branches $target]
        set branch_problems [size_problems $devices $fingers]
        if {![llength $branch_problems]} {
            dict incr result devices_agree [llength $devices]
            dict incr result fingers_agree [llength $fingers]
        }
        lappend problems {*}$branch_problems
    }
    dict for {key fingers} $layout_branches {
        if {$key ni $claimed} {
            foreach finger $fingers {
                lappend problems "finger [dict get $finger name] of [describe $finger] belongs to no device"
            }
        }
    }
    dict set result problems $problems
    return $result
}

# Check one cell from its two netlists; a file that cannot be read is a problem
proc fingers::check_cell {cell schematic_dir lvs_dir} {
    if {[catch {
        set schematic [read_netlist [file join $schematic_dir $cell.spice] $cell]
        set layout [read_netlist [file join $lvs_dir $cell.spice] $cell]
    } message]} {
        return [dict create devices 0 fingers 0 devices_agree 0 fingers_agree 0 problems [list $message] pairing {}]
    }
    return [compare $schematic $layout]
}

# Print a line for each cell and each problem; return the number of cells that disagree
proc fingers::report {cells schematic_dir lvs_dir} {
    set failed 0
    foreach cell $cells {
        set result [check_cell $cell $schematic_dir $lvs_dir]
        dict with result {
            puts "$cell: $devices_agree of $devices devices and $fingers_agree of $fingers fingers agree"
            foreach problem $problems {
                puts "$cell $problem"
            }
        }
        if {[llength [dict get $result problems]]} {
            incr failed
        }
    }
    puts "fingers: [expr {[llength $cells] - $failed}] of [llength $cells] cells agree"
    return $failed
}

# Stop here when sourced
if {![info exists ::argv0] || [file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

set usage "usage: tclsh flow/fingers.tcl \[--schematic DIR\] \[--lvs DIR\] \[CELL ...\]"
set schematic_dir [file join $flow::root build schematic]
set lvs_dir [file join $flow::root build lvs]
set cells {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        --schematic - --lvs {
            if {![llength $argv]} {
                puts stderr $usage
                exit 2
            }
            set argv [lassign $argv [string range $word 2 end]_dir]
        }
        -* {
            puts stderr $usage
            exit 2
        }
        default {
            lappend cells $word
        }
    }
}
if {![llength $cells] && [catch {flow::cells} cells]} {
    puts "fingers: $cells"
    exit 1
}
exit [expr {[fingers::report $cells $schematic_dir $lvs_dir] > 0}]
