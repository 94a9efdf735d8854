# Liberty reader

namespace eval liberty {
    # Liberty tokens: gaps of white space, continuation backslashes and comments, then a
    # string, a mark or a word
    variable token_pattern {(?:\s|\\[ \t\r]*\n|/\*(?:[^*]|\*+[^*/])*\*+/)*("(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\/]+)}
    variable gap_pattern {^(?:\s|\\[ \t\r]*\n|/\*(?:[^*]|\*+[^*/])*\*+/)*$}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Tokens of Liberty text, each {kind text line}: kind is word, string or the mark itself
proc liberty::tokens {text} {
    variable token_pattern
    variable gap_pattern
    set tokens {}
    set at 0
    set line 1
    foreach {whole part} [regexp -all -inline -indices $token_pattern $text] {
        lassign $whole start end
        lassign $part first last
        if {$start != $at} {
            unreadable $text $at
        }
        incr line [regexp -all \n [string range $text $start [expr {$first - 1}]]]
        set word [string range $text $first $last]
        if {[string index $word 0] eq "\""} {
            lappend tokens [list string [string range $word 1 end-1] $line]
        } elseif {[string length $word] == 1 && [string first $word "(){}:;,"] >= 0} {
            lappend tokens [list $word $word $line]
        } else {
            lappend tokens [list word $word $line]
        }
        incr line [regexp -all \n $word]
        set at [expr {$end + 1}]
    }
    if {![regexp $gap_pattern [string range $text $at end]]} {
        unreadable $text $at
    }
    return $tokens
}

# Fail at the first text after index that is not white space
proc liberty::unreadable {text at} {
    regexp -start $at -indices {\S} $text first
    set first [lindex $first 0]
    set stop [string first \n $text $first]
    if {$stop < 0} {
        set stop [string length $text]
    }
    set line [expr {[regexp -all \n [string range $text 0 $first]] + 1}]
    error "line $line: unreadable text '[string range $text $first [expr {$stop - 1}]]'"
}

# Statements from the token at index up to a closing brace or the end. A statement is
# {group NAME ARGS BODY LINE}, {complex NAME ARGS LINE} or {attribute NAME VALUE LINE}.
proc liberty::statements {tokens indexName} {
    upvar 1 $indexName index
    set body {}
    while {$index < [llength $tokens]} {
        lassign [lindex $tokens $index] kind name line
        if {$kind eq "\}"} {
            break
        }
        if {$kind ne "word"} {
            error "line $line: '$name' where a name should be"
        }
        incr index
        lassign [lindex $tokens $index] kind text
        if {$kind eq ":"} {
            incr index
            set value {}
            while {[lindex $tokens $index 0] in {word string}} {
                lappend value [lindex $tokens $index 1]
                incr index
            }
            if {[lindex $tokens $index 0] ne ";" || ![llength $value]} {
                error "line $line: attribute $name has no value ended by ';'"
            }
            incr index
            lappend body [list attribute $name [join $value " "] $line]
        } elseif {$kind eq "("} {
            incr index
            set arguments [arguments $tokens index $name $line]
            if {[lindex $tokens $index 0] eq "\{"} {
                incr index
                set inner [statements $tokens index]
                if {[lindex $tokens $index 0] ne "\}"} {
                    error "line $line: group $name ([join $arguments {, }]) is not closed"
                }
                incr index
                lappend body [list group $name $arguments $inner $line]
            } else {
                if {[lindex $tokens $index 0] eq ";"} {
                    incr index
                }
                lappend body [list complex $name $arguments $line]
            }
        } else {
            error "line $line: $name is followed by '$text', not ':' or '('"
        }
    }
    return $body
}

# Arguments between parentheses, the opening one already taken
proc liberty::arguments {tokens indexName name line} {
    upvar 1 $indexName index
    set arguments {}
    while 1 {
        lassign [lindex $tokens $index] kind text
        if {$kind eq ")" && ![llength $arguments]} {
            incr index
            return $arguments
        }
        if {$kind ni {word string}} {
            error "line $line: $name has a bad argument list"
        }
        lappend arguments $text
        incr index
        set kind [lindex $tokens $index 0]
        incr index
        if {$kind eq ")"} {
            return $arguments
        }
        if {$kind ne ","} {
            error "line $line: $name has a bad argument list"
        }
    }
}

# The library group of Liberty text
proc liberty::read_library {text} {
    set tokens [tokens $text]
    set index 0
    set body [statements $tokens index]
    if {$index < [llength $tokens]} {
        error "line [lindex $tokens $index 2]: '\}' without a group"
    }
    return [single [find $body group library] "top level" "library group"]
}

# Statements of a body of one type and name, and with the given arguments if any
proc liberty::find {body type name args} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq $type && [lindex $statement 1] eq $name
                && (![llength $args] || [lindex $statement 2] eq $args)} {
            lappend found $statement
        }
    }
    return $found
}

# The one statement found; none or more than one fails
proc liberty::single {found place thing} {
    if {![llength $found]} {
        error "$place: no $thing"
    }
    if {[llength $found] > 1} {
        error "$place: more than one $thing"
    }
    return [lindex $found 0]
}

# Value of a simple attribute, or empty if it is not there
proc liberty::attribute {body name} {
    set found [find $body attribute $name]
    if {![llength $found]} {
        return ""
    }
    return [lindex $found end 2]
}

# Entries of one quoted list of numbers, as they stand; an empty count takes any number
proc liberty::entries {text count what} {
    variable number
    regsub -all {\\[ \t\r]*\n} $text " " text
    set entries {}
    foreach entry [split $text ,] {
        set entry [string trim $entry]
        if {![regexp $number $entry]} {
            error "$what: '$entry' is not a number"
        }
        lappend entries $entry
    }
    if {$count ne "" && [llength $entries] != $count} {
        error "$what holds [llength $entries] values, not $count"
    }
    return $entries
}

# One index of a table: its own if it has one, else its template's
proc liberty::index {library table name what {count {}}} {
    set own [find [lindex $table 3] complex $name]
    if {[llength $own]} {
        set index [lindex $own end]
    } else {
        set type lu_table_template
        if {[lindex $table 1] in {rise_power fall_power power}} {
            set type power_lut_template
        }
        set template [lindex $table 2 0]
        set found [single [find [lindex $library 3] group $type $template] $what "$type ($template)"]
        set index [single [find [lindex $found 3] complex $name] "$what, $type ($template)" $name]
    }
    if {[llength [lindex $index 2]] != 1} {
        error "$what: $name is not one quoted list"
    }
    return [entries [lindex $index 2 0] $count "$what $name"]
}

# Rows of a table of kind in group, with its index_1 and index_2, every entry checked.
# An empty count takes indexes of any length.
proc liberty::table {library group kind what {count {}}} {
    set table [single [find [lindex $group 3] group $kind] $what "$kind table"]
    set what "$what, $kind"
    set first [index $library $table index_1 $what $count]
    set second [index $library $table index_2 $what $count]

    set rows [lindex [single [find [lindex $table 3] complex values] $what values] 2]
    if {[llength $rows] != [llength $first]} {
        error "$what holds [llength $rows] rows, not [llength $first]"
    }
    set grid {}
    foreach row $rows {
        lappend grid [entries $row [llength $second] "$what row [expr {[llength $grid] + 1}]"]
    }
    return [list $grid $first $second]
}

# Fail unless the units are the ones that every reader here assumes
proc liberty::check_units {library} {
    set body [lindex $library 3]
    foreach {name expected} {time_unit 1ns voltage_unit 1V leakage_power_unit 1nW} {
        set unit [liberty::attribute $body $name]
        if {$unit ne $expected} {
            error "$name is '$unit', not $expected"
        }
    }
    set load_unit [lindex [liberty::find $body complex capacitive_load_unit] end 2]
    if {[string tolower $load_unit] ne {1 pf}} {
        error "capacitive_load_unit is ([join $load_unit {, }]), not (1, pf)"
    }
}

# Read a Liberty file whole and check its units; errors name the file
proc liberty::load {path} {
    set text [flow::read_file $path]
    if {[catch {
        set library [read_library $text]
        check_units $library
    } message]} {
        error "[flow::shown $path]: $message"
    }
    return $library
}

# Fail on an empty cell list or a name that is not a plain word
proc liberty::check_cells {cells} {
    if {![llength $cells]} {
        error "no cells given"
    }
    foreach cell $cells {
        if {![regexp {^\w+$} $cell]} {
            error "bad cell name '$cell'"
        }
    }
}

# The one group of kind in an output pin's body with this related pin and when condition
proc liberty::related {body kind output pin when cell} {
    set found {}
    foreach group [find $body group $kind] {
        set inner [lindex $group 3]
        if {[attribute $inner related_pin] eq $pin && [attribute $inner when] eq $when} {
            lappend found $group
        }
    }
    return [single $found $cell "$kind group of $output from $pin when $when"]
}

# The timing group of an output pin from one related pin under one when condition
proc liberty::arc {library cell output pin when} {
    set group [single [find [lindex $library 3] group cell $cell] $cell "cell group in the Liberty"]
    set outputs [find [lindex $group 3] group pin $output]
    return [related [lindex [single $outputs $cell "pin ($output)"] 3] timing $output $pin $when $cell]
}

# Bilinear value of a table {grid first second} at one point of its two indexes.
# A point outside the indexes fails rather than being extrapolated.
proc liberty::interpolate {table first_value second_value what} {
    lassign $table grid first second
    set row [bracket $first $first_value "$what index_1"]
    set column [bracket $second $second_value "$what index_2"]
    lassign $row low high row_share
    lassign $column left right column_share
    set top [expr {[lindex $grid $low $left] * (1 - $column_share) + [lindex $grid $low $right] * $column_share}]
    set bottom [expr {[lindex $grid $high $left] * (1 - $column_share) + [lindex $grid $high $right] * $column_share}]
    return [expr {$top * (1 - $row_share) + $bottom * $row_share}]
}

# Entries on both sides of a value in a rising index, and the value's share of the way between
proc liberty::bracket {index value what} {
    if {[llength $index] < 2} {
        error "$what has fewer than two entries"
    }
    for {set entry 1} {$entry < [llength $index]} {incr entry} {
        if {[lindex $index $entry] <= [lindex $index $entry-1]} {
            error "$what does not rise at entry [expr {$entry + 1}]"
        }
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "$what: $value lies outside [lindex $index 0] to [lindex $index end]"
    }
    for {set entry 1} {$entry < [llength $index] - 1 && $value > [lindex $index $entry]} {incr entry} {}
    set low [lindex $index $entry-1]
    set high [lindex $index $entry]
    return [list [expr {$entry - 1}] $entry [expr {double($value - $low) / ($high - $low)}]]
}
