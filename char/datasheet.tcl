#!/usr/bin/env tclsh
# C2 datasheet timing from the typical Liberty

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
source [file join $here charlib.tcl]
source [file join $here liberty.tcl]

namespace eval datasheet {
    # Input transition of the arc tables: index_1 entry, from 0
    variable transition_entry 3

    # Plot styles: a colour for each edge of Q and dashes for each input
    variable colours {rise #1f5fa8 fall #c0392b}
    variable dashes {A {} B {6 4} RESET_B {2 3}}

    # Plot size and margins in pixels
    variable width 640
    variable height 400
    variable margin_left 72
    variable margin_right 24
    variable margin_top 40
    variable margin_bottom 56
}

proc usage {{status 1}} {
    puts stderr "usage: tclsh char/datasheet.tcl \[--liberty FILE\] \[--out DIR\] \[--cells LIST\]"
    exit $status
}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

# A number as it stands, or an error naming what it is
proc datasheet::number {text what} {
    if {![regexp $liberty::number $text]} {
        error "$what: '$text' is not a number"
    }
    return $text
}

# Value of a simple attribute that must be a number
proc datasheet::value {body name what} {
    set text [liberty::attribute $body $name]
    if {$text eq ""} {
        error "$what: no $name"
    }
    return [number $text "$what $name"]
}

# One entry scaled to the shown unit and rounded to its places
proc datasheet::shown_number {text scale places} {
    return [format %.${places}f [expr {$text * $scale}]]
}

# Loads and other figures that span decades keep four digits
proc datasheet::shown_digits {text scale} {
    return [format %.4g [expr {$text * $scale}]]
}

# Corner and thresholds of the library
proc datasheet::conditions {library} {
    set body [lindex $library 3]
    set name [liberty::attribute $body default_operating_conditions]
    if {$name eq ""} {
        set found [liberty::find $body group operating_conditions]
    } else {
        set found [liberty::find $body group operating_conditions $name]
    }
    set group [liberty::single $found library operating_conditions]
    set name [lindex $group 2 0]
    set what "operating_conditions ($name)"
    set result [dict create corner $name]
    foreach key {process voltage temperature} {
        dict set result $key [value [lindex $group 3] $key $what]
    }

    # Give one figure where rise and fall agree
    foreach key {input_threshold_pct output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        set rise [value $body ${key}_rise library]
        set fall [value $body ${key}_fall library]
        if {$rise == $fall} {
            dict set result $key "$rise %"
        } else {
            dict set result $key "$rise % rising, $fall % falling"
        }
    }
    return $result
}

# Arcs of a cell to Q, in the characteriser's order: input, edge of Q, when, colour
# and dashes
proc datasheet::arcs {cell} {
    variable colours
    variable dashes
    set arcs {}
    foreach {arc pin type when} [dict get [char::kind_entry [char::kind $cell]] timings] {
        set edge [lindex [split $arc _] end]
        if {![dict exists $dashes $pin]} {
            error "$cell: no plot style for pin $pin"
        }
        lappend arcs $pin $edge $when [dict get $colours $edge] [dict get $dashes $pin]
    }
    return $arcs
}

# Figures of one cell, every one an entry of the Liberty as it stands
proc datasheet::figures {library cell} {
    variable transition_entry
    set group [liberty::single [liberty::find [lindex $library 3] group cell $cell] $cell \
                   "cell group in the Liberty"]
    set body [lindex $group 3]
    set result [dict create]

    # Input capacitance
    set arcs [arcs $cell]
    dict set result arc_list $arcs
    set inputs [lmap low [dict get [char::kind_entry [char::kind $cell]] inputs] {string toupper $low}]
    foreach pin $inputs {
        set inner [lindex [liberty::single [liberty::find $body group pin $pin] $cell "pin ($pin)"] 3]
        dict set result capacitance $pin [list [value $inner rise_capacitance "$cell: pin ($pin)"] \
                                              [value $inner fall_capacitance "$cell: pin ($pin)"]]
    }

    # Leakage of each state and the cell's mean
    set states [liberty::find $body group leakage_power]
    if {![llength $states]} {
        error "$cell: no leakage_power group"
    }
    set total 0.0
    set leakage {}
    foreach state $states {
        set inner [lindex $state 3]
        set when [liberty::attribute $inner when]
        if {$when eq ""} {
            error "$cell: leakage_power without when (line [lindex $state 4])"
        }
        set power [value $inner value "$cell: leakage_power when $when"]
        lappend leakage $when $power
        set total [expr {$total + $power}]
    }
    dict set result leakage $leakage

    # The table calls cell_leakage_power the mean, so check that it is
    set mean [value $body cell_leakage_power $cell]
    set states_mean [expr {$total / [llength $states]}]
    if {abs($mean - $states_mean) > 1e-5 * abs($states_mean) + 1e-12} {
        error "$cell: cell_leakage_power $mean is not the mean [format %.7g $states_mean] of the states"
    }
    dict set result mean $mean

    # Arcs at one input transition, across every load
    set output [lindex [liberty::single [liberty::find $body group pin Q] $cell "pin (Q)"] 3]
    set transition {}
    set loads {}
    foreach {pin edge when colour dashes} $arcs {
        set what [string trimright "$cell: Q from $pin when $when"]
        set timing [liberty::related $output timing Q $pin $when $cell]
        set power [liberty::related $output internal_power Q $pin $when $cell]
        set rows {}
        foreach {source kind} [list $timing cell_$edge $timing ${edge}_transition $power ${edge}_power] {
            lassign [liberty::table $library $source $kind $what] grid first second
            if {[llength $first] <= $transition_entry} {
                error "$what, $kind: index_1 holds [llength $first] values, too few for entry $transition_entry"
            }

            # One transition and one set of loads for the whole cell
            set entry_transition [lindex $first $transition_entry]
            if {![llength $loads]} {
                set transition $entry_transition
                set loads $second
            } elseif {$entry_transition != $transition || [llength $second] != [llength $loads]
                      || [lsearch -exact [lmap a $second b $loads {expr {$a == $b}}] 0] >= 0} {
                error "$what, $kind: index differs from the cell's other tables"
            }
            lappend rows [lindex $grid $transition_entry]
        }
        dict set result arcs "$pin $edge" [list $when {*}$rows]
    }
    dict set result transition $transition
    dict set result loads $loads
    dict set result pulses [pulses $library $body $cell]
    return $result
}

# Least pulse of each pulsed pin of a cell, as a dict of pin and edge and the table's
# transitions and widths
proc datasheet::pulses {library body cell} {
    set result [dict create]
    foreach key [char::pulse_keys [char::kind $cell]] {
        lassign $key low edge
        set pin [string toupper $low]
        set what "$cell: pin ($pin)"
        set inner [lindex [liberty::single [liberty::find $body group pin $pin] $cell "pin ($pin)"] 3]
        set found {}
        foreach group [liberty::find $inner group timing] {
            if {[liberty::attribute [lindex $group 3] timing_type] eq "min_pulse_width"} {
                lappend found $group
            }
        }
        set timing [liberty::single $found $what "min_pulse_width timing group"]
        set related [liberty::attribute [lindex $timing 3] related_pin]
        if {$related ne $pin} {
            error "$what: the min_pulse_width group is related to '$related', not $pin"
        }
        set kind ${edge}_constraint
        set table [liberty::single [liberty::find [lindex $timing 3] group $kind] $what "$kind table"]
        set transitions [liberty::index $library $table index_1 "$what, $kind"]
        set rows [lindex [liberty::single [liberty::find [lindex $table 3] complex values] "$what, $kind" values] 2]
        if {[llength $rows] != 1} {
            error "$what, $kind holds [llength $rows] rows, not 1"
        }
        set widths [liberty::entries [lindex $rows 0] [llength $transitions] "$what, $kind"]
        dict set result $key [list $transitions $widths]
    }
    return $result
}

# reStructuredText list-table from a title and rows of cells, the first row the header
proc datasheet::list_table {title rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row $rows {
        set mark "   * - "
        foreach cell $row {
            lappend lines "$mark$cell"
            set mark "     - "
        }
    }
    lappend lines ""
    return $lines
}

# Timing include of one cell's datasheet
proc datasheet::timing_text {cell figures conditions liberty} {
    variable transition_entry
    set transition [shown_number [dict get $figures transition] 1000 1]
    set loads [lmap load [dict get $figures loads] {shown_digits $load 1000}]
    set lines [list ".. $cell.timing.rst: generated by char/datasheet.tcl from" \
                   "   [flow::shown $liberty]; do not edit." ""]

    lappend lines "The arc tables are taken at an input transition of $transition ps (index_1 entry" \
        "$transition_entry, counted from 0), and their columns are the loads of index_2 in fF." ""

    set rows [list {figure value} \
                  [list corner [dict get $conditions corner]] \
                  [list {process factor} [dict get $conditions process]] \
                  [list {voltage (V)} [dict get $conditions voltage]] \
                  [list {temperature (C)} [dict get $conditions temperature]] \
                  [list {delay threshold, input} [dict get $conditions input_threshold_pct]] \
                  [list {delay threshold, Q} [dict get $conditions output_threshold_pct]] \
                  [list {transition thresholds} "[dict get $conditions slew_lower_threshold_pct] to\
                      [dict get $conditions slew_upper_threshold_pct]"]]
    lappend lines {*}[list_table Conditions $rows]

    set rows [list {pin rise fall}]
    dict for {pin pair} [dict get $figures capacitance] {
        lappend rows [list $pin {*}[lmap value $pair {shown_number $value 1000 3}]]
    }
    lappend lines {*}[list_table "Input capacitance (fF)" $rows]

    set rows [list {state leakage}]
    foreach {when power} [dict get $figures leakage] {
        lappend rows [list "``$when``" [shown_digits $power 1]]
    }
    lappend rows [list "mean (``cell_leakage_power``)" [shown_digits [dict get $figures mean] 1]]
    lappend lines {*}[list_table "Leakage (nW)" $rows]

    foreach position {1 2 3} title [list "Delay (ps)" "Output transition (ps)" "Internal energy (fJ)"] \
            places {1 1 2} {
        set rows [list [list arc when {*}$loads]]
        dict for {arc parts} [dict get $figures arcs] {
            lassign $arc pin edge
            set when [lindex $parts 0]
            lappend rows [list "$pin to Q $edge" [expr {$when eq "" ? "any" : "``$when``"}] \
                              {*}[lmap value [lindex $parts $position] {shown_number $value 1000 $places}]]
        }
        lappend lines {*}[list_table "$title by load (fF)" $rows]
    }

    # Least pulse of each pulsed pin, where the cell has one
    dict for {key parts} [dict get $figures pulses] {
        lassign $key low edge
        lassign $parts transitions widths
        set pin [string toupper $low]
        set level [expr {$edge eq "fall" ? "low" : "high"}]
        set rows [list [list pin {*}[lmap value $transitions {shown_number $value 1000 1}]] \
                      [list "$pin $level" {*}[lmap value $widths {shown_number $value 1000 1}]]]
        lappend lines {*}[list_table "Least $pin $level pulse (ps) by input transition (ps)" $rows]
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

# Step of 1, 2 or 5 times a power of ten that covers most in at most count steps
proc datasheet::step {most count} {
    set power [expr {10.0 ** floor(log10($most / $count))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {ceil($most / $step) <= $count} {
            return $step
        }
    }
    return [expr {10 * $power}]
}

# Marker of a point: a dot for A and an open square for B, which can lie on top of A
proc datasheet::marker {pin x y colour {class point}} {
    if {$pin eq "A"} {
        return "  <circle class=\"$class\" cx=\"$x\" cy=\"$y\" r=\"2.5\" fill=\"$colour\"/>"
    }
    return "  <rect class=\"$class\" x=\"[format %.1f [expr {$x - 3}]]\" y=\"[format %.1f [expr {$y - 3}]]\"\
        width=\"6\" height=\"6\" fill=\"white\" stroke=\"$colour\" stroke-width=\"1.2\"/>"
}

# Delay against load of one cell as a plain SVG line plot
proc datasheet::svg_text {cell figures liberty} {
    variable width
    variable height
    variable margin_left
    variable margin_right
    variable margin_top
    variable margin_bottom
    set left $margin_left
    set top $margin_top
    set plot_width [expr {$width - $margin_left - $margin_right}]
    set plot_height [expr {$height - $margin_top - $margin_bottom}]
    set transition [shown_number [dict get $figures transition] 1000 1]
    set loads [lmap load [dict get $figures loads] {expr {$load * 1000}}]
    if {[tcl::mathfunc::min {*}$loads] <= 0} {
        error "$cell: a load of index_2 is not above 0, so it has no place on the log axis"
    }
    set most 0.0
    dict for {arc parts} [dict get $figures arcs] {
        foreach value [lindex $parts 1] {
            set most [expr {max($most, $value * 1000)}]
        }
    }
    if {$most <= 0} {
        error "$cell: no delay above 0 to plot"
    }

    # Scales: log load with a margin each side, linear delay from 0
    set low [expr {log10([tcl::mathfunc::min {*}$loads]) - 0.1}]
    set high [expr {log10([tcl::mathfunc::max {*}$loads]) + 0.1}]
    set step [step $most 10]
    set ceiling [expr {$step * ceil($most / $step)}]
    set x [list apply {{low high left plot_width load} {
        expr {$left + $plot_width * (log10($load) - $low) / ($high - $low)}
    }} $low $high $left $plot_width]
    set y [list apply {{top plot_height ceiling delay} {
        expr {$top + $plot_height * (1 - $delay / $ceiling)}
    }} $top $plot_height $ceiling]

    set lines [list "<!-- $cell.delay.svg: generated by char/datasheet.tcl from" \
                   "     [string map {-- "- -"} [flow::shown $liberty]]; do not edit. -->"]
    lappend lines "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\"\
        viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">"
    lappend lines "  <rect width=\"$width\" height=\"$height\" fill=\"white\"/>"
    lappend lines "  <text x=\"[expr {$left + $plot_width / 2}]\" y=\"24\" text-anchor=\"middle\"\
        font-size=\"14\">$cell, input transition $transition ps</text>"

    # Grid and tick labels: loads at 1, 2 and 5 per decade, delays at each step
    lappend lines "  <g stroke=\"#d0d0d0\" stroke-width=\"1\">"
    set labels {}
    for {set decade [expr {int(floor($low))}]} {$decade <= ceil($high)} {incr decade} {
        foreach factor {1 2 5} {
            set load [expr {$factor * 10.0 ** $decade}]
            if {log10($load) < $low || log10($load) > $high} {
                continue
            }
            set at [format %.1f [{*}$x $load]]
            lappend lines "    <line x1=\"$at\" y1=\"$top\" x2=\"$at\" y2=\"[expr {$top + $plot_height}]\"/>"
            lappend labels "  <text x=\"$at\" y=\"[expr {$top + $plot_height + 16}]\"\
                text-anchor=\"middle\">[format %g $load]</text>"
        }
    }
    for {set delay 0.0} {$delay <= $ceiling + $step / 2} {set delay [expr {$delay + $step}]} {
        set at [format %.1f [{*}$y $delay]]
        lappend lines "    <line x1=\"$left\" y1=\"$at\" x2=\"[expr {$left + $plot_width}]\" y2=\"$at\"/>"
        lappend labels "  <text x=\"[expr {$left - 6}]\" y=\"[expr {$at + 4}]\"\
            text-anchor=\"end\">[format %g $delay]</text>"
    }
    lappend lines "  </g>" {*}$labels
    lappend lines "  <rect x=\"$left\" y=\"$top\" width=\"$plot_width\" height=\"$plot_height\"\
        fill=\"none\" stroke=\"black\"/>"

    # Axis labels
    lappend lines "  <text x=\"[expr {$left + $plot_width / 2}]\" y=\"[expr {$height - 14}]\"\
        text-anchor=\"middle\">load (fF)</text>"
    set middle [expr {$top + $plot_height / 2}]
    lappend lines "  <text x=\"18\" y=\"$middle\" text-anchor=\"middle\"\
        transform=\"rotate(-90 18 $middle)\">delay (ps)</text>"

    # One line and its points per arc
    set arcs [dict get $figures arc_list]
    foreach {pin edge when colour dashes} $arcs {
        set points {}
        foreach load $loads value [lindex [dict get $figures arcs "$pin $edge"] 1] {
            lappend points [format %.1f,%.1f [{*}$x $load] [{*}$y [expr {$value * 1000}]]]
        }
        set dash [expr {[llength $dashes] ? " stroke-dasharray=\"[join $dashes ,]\"" : ""}]
        lappend lines "  <polyline class=\"arc\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"$dash\
            points=\"[join $points { }]\"/>"
        foreach point $points {
            lappend lines [marker $pin {*}[split $point ,] $colour]
        }
    }

    # Legend in the top left corner, where the delays are least
    set legend_x [expr {$left + 12}]
    set legend_y [expr {$top + 12}]
    lappend lines "  <rect x=\"$legend_x\" y=\"$legend_y\" width=\"150\" height=\"[expr {[llength $arcs] / 5 * 18 + 8}]\"\
        fill=\"white\" stroke=\"#808080\"/>"
    set row [expr {$legend_y + 16}]
    foreach {pin edge when colour dashes} $arcs {
        set dash [expr {[llength $dashes] ? " stroke-dasharray=\"[join $dashes ,]\"" : ""}]
        lappend lines "  <line x1=\"[expr {$legend_x + 8}]\" y1=\"[expr {$row - 4}]\" x2=\"[expr {$legend_x + 36}]\"\
            y2=\"[expr {$row - 4}]\" stroke=\"$colour\" stroke-width=\"1.5\"$dash/>"
        lappend lines [marker $pin [expr {$legend_x + 22}] [expr {$row - 4}] $colour legend]
        set condition [expr {$when eq "" ? "" : " ($when)"}]
        lappend lines "  <text x=\"[expr {$legend_x + 44}]\" y=\"$row\">$pin to Q $edge$condition</text>"
        incr row 18
    }
    lappend lines "</svg>" ""
    return [join $lines \n]
}

if {[catch {flow::options $argv [dict create liberty [file join $top lib bacelle__$flow::typical.lib] \
        out [file join $top doc cells] cells $char::cells]} option]} {
    if {$option eq "help"} {
        usage 0
    }
    puts stderr "datasheet: $option"
    usage
}
set liberty [file normalize [dict get $option liberty]]
set out [file normalize [dict get $option out]]
set cells [dict get $option cells]
if {[catch {liberty::check_cells $cells} message]} {
    fail $message
}

# Read the Liberty and check its units
if {[catch {liberty::load $liberty} library]} {
    fail $library
}
if {[catch {datasheet::conditions $library} conditions]} {
    fail "[flow::shown $liberty]: $conditions"
}

# Build every file before writing any, so that a failure leaves no partial set
set files {}
foreach cell $cells {
    if {[catch {
        set figures [datasheet::figures $library $cell]
        dict set files $cell.timing.rst [datasheet::timing_text $cell $figures $conditions $liberty]
        dict set files $cell.delay.svg [datasheet::svg_text $cell $figures $liberty]
    } message]} {
        fail $message
    }
}

# Write the files
dict for {name text} $files {
    set path [file join $out $name]
    flow::write_text $path $text
    puts "datasheet: wrote $path"
}
