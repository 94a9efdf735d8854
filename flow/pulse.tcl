# Pulse width search

namespace eval pulse {
    # Vectors of one search, created in the constant plot before the first run
    variable vectors {mid st clr qa half edge flat floor p1 p2 p3}

    # Time before the pulse at which the check run reads Q (ns)
    variable before 0.05
}

# Lines that alter one search's source to a low pulse of the width in a vector or
# number (s), from the level in the vector level. Start and ramp are in ns. Below the
# ramp time the pulse is a triangle with the same slopes, whose tip stays above 0 V.
proc pulse::alter {name width source start ramp level} {
    set ramp_s [expr {$ramp * 1e-9}]
    set start_s [expr {$start * 1e-9}]

    # Keep a tenth of a picosecond of flat bottom, so that a triangle's two floor points
    # stay apart after echo rounds them to six digits. ngspice warns on a repeated time point.
    return [list \
        "let half_$name = ($width + $ramp_s) / 2" \
        "let edge_$name = ($ramp_s + half_$name - abs($ramp_s - half_$name)) / 2" \
        "let flat_$name = ($width - $ramp_s + abs($width - $ramp_s)) / 2 + 1e-13" \
        "let floor_$name = $level * (1 - edge_$name / $ramp_s)" \
        "let p1_$name = $start_s + edge_$name" \
        "let p2_$name = p1_$name + flat_$name" \
        "let p3_$name = p2_$name + edge_$name" \
        "alter @$source\[pwl\] = \[ 0 \$&$level $start_s \$&$level \$&p1_$name \$&floor_$name \$&p2_$name \$&floor_$name \$&p3_$name \$&$level \]"]
}

# Lines that set clr_<name> to 1 when Q stayed below the level in the vector low over the
# search's window
proc pulse::test {name search low} {
    lassign [dict get $search window] from to
    return [list \
        "meas tran qa_$name max v([dict get $search output]) from=[format %.6gn $from] to=[format %.6gn $to]" \
        "let clr_$name = qa_$name lt $low"]
}

# Lines that create the vectors of every search, with its bracket in s
proc pulse::declare {searches} {
    variable vectors
    set lines {}
    dict for {name search} $searches {
        foreach vector $vectors {
            lappend lines "let ${vector}_$name = 0"
        }
        lappend lines "let lo_$name = [dict get $search low]" "let hi_$name = [dict get $search high]"
        if {[dict exists $search guard]} {
            lappend lines "let ck_$name = 0"
        }
    }
    return $lines
}

# Control lines of a set of named searches, each a dict of its source and pulse node, its
# output, start and ramp (ns), bracket low and high (s), judging window (ns) and an
# optional guard (s). Run is the transient line, and levels holds the names of the
# vectors of the supply, the middle and the low level of Q. Every search is bracketed at
# both ends, into st_<name> (0 when bracketed, 2 when its longest pulse does not clear and
# 1 when its shortest already does), then bisected for steps, and run once more at its
# upper bound plus its guard. The lines end in the check run's plot, with its width in
# pw_<name> and Q before the pulse in qb_<name>.
proc pulse::search {searches steps run levels} {
    variable before
    lassign $levels level middle low
    set lines {}

    # Bracket every search at both ends
    foreach {end bound outcome wanted} {high high 2 0 low low 1 1} {
        lappend lines "" "* search bracket, $end end"
        dict for {name search} $searches {
            lappend lines {*}[alter_search $name $search [dict get $search $bound] $level]
        }
        lappend lines $run
        dict for {name search} $searches {
            lappend lines {*}[test $name $search $low] "if clr_$name eq $wanted" "  let st_$name = $outcome" "end"
        }
        lappend lines "destroy all"
    }

    # Bisect every search at once
    lappend lines "" "* bisection, $steps steps" "repeat $steps"
    dict for {name search} $searches {
        lappend lines "let mid_$name = (lo_$name + hi_$name) / 2" {*}[alter_search $name $search mid_$name $level]
    }
    lappend lines $run
    dict for {name search} $searches {
        lappend lines {*}[test $name $search $low] \
            "if clr_$name eq 1" "  let hi_$name = mid_$name" "else" "  let lo_$name = mid_$name" "end"
    }
    lappend lines "destroy all" "end"

    # Run the upper bounds once more, with the pulse width and Q before it
    lappend lines "" "* check at the upper bound"
    dict for {name search} $searches {
        set width hi_$name
        if {[dict exists $search guard]} {
            lappend lines "let ck_$name = hi_$name + [dict get $search guard]"
            set width ck_$name
        }
        lappend lines {*}[alter_search $name $search $width $level]
    }
    lappend lines $run
    dict for {name search} $searches {
        set node [dict get $search node]
        lappend lines {*}[test $name $search $low] \
            "meas tran qb_$name find v([dict get $search output]) at=[format %.6gn [expr {[dict get $search start] - $before}]]" \
            "meas tran pw_$name trig v($node) val=\$&$middle fall=1 targ v($node) val=\$&$middle rise=1"
    }
    return $lines
}

# Alter lines of one search at a width
proc pulse::alter_search {name search width level} {
    return [alter $name $width [dict get $search source] [dict get $search start] [dict get $search ramp] $level]
}

# Least width in ps of one search from its check line's fields (state, bracket low and
# high in s, check width in s, Q before and after in V): its upper bound plus its guard.
# Limits holds the search range, step, width tolerance and optional guard in ps, and Q's
# high and low levels as shares of the supply. A search without a bracket, one that did
# not finish, a check pulse of another width and a check run that did not clear all fail.
proc pulse::width_ps {what fields vdd limits} {
    if {[llength $fields] != 6} {
        error "$what: [llength $fields] search fields, not 6"
    }
    lassign $fields state low high width before after
    foreach key {range_low range_high step tolerance high_level low_level} {
        set $key [dict get $limits $key]
    }
    set guard [expr {[dict exists $limits guard] ? [dict get $limits guard] : 0}]
    if {![string is double -strict $state] || $state != int($state)} {
        error "$what: unknown search state '$state'"
    }
    switch -- [expr {int($state)}] {
        0 {}
        1 {
            error "$what: a $range_low ps pulse already clears Q, so the search has no bracket"
        }
        2 {
            error "$what: no pulse up to $range_high ps clears Q, so the search has no bracket"
        }
        default {
            error "$what: unknown search state '$state'"
        }
    }
    set low_ps [expr {$low * 1e12}]
    set high_ps [expr {$high * 1e12}]
    if {!($low_ps < $high_ps) || $high_ps - $low_ps > $step * 1.001} {
        error [format "%s: the search ends with %.3f to %.3f ps, not within %g ps" $what $low_ps $high_ps $step]
    }
    set checked [expr {$high_ps + $guard}]
    if {abs($width * 1e12 - $checked) > $tolerance} {
        error [format "%s: the check pulse is %.3f ps wide, not %.3f ps" $what [expr {$width * 1e12}] $checked]
    }
    if {!($before > $high_level * $vdd)} {
        error [format "%s: Q is at %.4g V before the check pulse, not high" $what $before]
    }
    if {!($after < $low_level * $vdd)} {
        error [format "%s: Q is at %.4g V after the found %.3f ps pulse, so it did not clear again" \
                   $what $after $checked]
    }
    return $checked
}
