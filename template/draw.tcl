# Magic drawing helpers for bacelle cells

source [file join [file dirname [info script]] hd_row.tcl]

namespace eval shape {
    # slack for comparing lengths summed from um values
    variable slack 1e-6
}

namespace eval draw {
    variable width 0
    variable hints
    array set hints {}
}

# Rectangles are {layer x0 y0 x1 y1} and boxes {x0 y0 x1 y1}, in um. The
# shape procedures return them without drawing, so that they run in plain
# tclsh; the draw procedures paint what they return.

# Box of four numbers, checked to be neither empty nor inverted
proc shape::box {args} {
    if {[llength $args] == 1} {
        set args [lindex $args 0]
    }
    if {[llength $args] != 4} {
        error "a box needs x0 y0 x1 y1, got \"$args\""
    }
    foreach value $args {
        if {![string is double -strict $value]} {
            error "box corner \"$value\" is not a number"
        }
    }
    lassign $args x0 y0 x1 y1
    if {$x0 >= $x1 || $y0 >= $y1} {
        error "box $args is empty or inverted"
    }
    return $args
}

# Square cut with its lower left corner at x y, licon size unless given
proc shape::cut {x y {size ""}} {
    if {$size eq ""} {
        set size $rule::licon_size
    }
    return [box $x $y [expr {$x + $size}] [expr {$y + $size}]]
}

# Column of licon cuts upward from x y at the licon.2 spacing
proc shape::cut_column {x y count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "cut count \"$count\" is not a positive whole number"
    }
    set cuts {}
    for {set k 0} {$k < $count} {incr k} {
        lappend cuts [cut $x [expr {$y + $k * ($rule::licon_size + $rule::licon_space)}]]
    }
    return $cuts
}

# Square mcon cut with its lower left corner at x y
proc shape::via {x y} {
    return [cut $x $y $rule::mcon_size]
}

proc shape::grow {box dx dy} {
    lassign [box $box] x0 y0 x1 y1
    return [list [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Enclosure of a cut: side on every side, end on the two sides across the
# direction (h: left and right, v: bottom and top)
proc shape::around {cut direction side end} {
    switch -- $direction {
        h {return [grow $cut $end $side]}
        v {return [grow $cut $side $end]}
        default {error "direction \"$direction\" is neither h nor v"}
    }
}

# Smallest box that holds all the given boxes
proc shape::span {args} {
    if {[llength $args] == 0} {
        error "span needs at least one box"
    }
    lassign [box [lindex $args 0]] x0 y0 x1 y1
    foreach item [lrange $args 1 end] {
        lassign [box $item] bx0 by0 bx1 by1
        set x0 [expr {min($x0, $bx0)}]
        set y0 [expr {min($y0, $by0)}]
        set x1 [expr {max($x1, $bx1)}]
        set y1 [expr {max($y1, $by1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# One li1 or met1 box over the landings of several cuts in a direction
proc shape::li_span {direction args} {
    set landings {}
    foreach cut $args {
        lappend landings [around $cut $direction 0 $rule::li_licon]
    }
    return [span {*}$landings]
}

proc shape::met1_span {direction args} {
    set landings {}
    foreach cut $args {
        lappend landings [around $cut $direction $rule::met1_mcon $rule::met1_mcon_end]
    }
    return [span {*}$landings]
}

# Gate columns of a diffusion strip from its left edge: the gaps alternate
# with the named gates, whose left and right x go into the caller's arrays.
# Returns the strip's right edge.
proc shape::columns {left gaps names length left_array right_array} {
    upvar $left_array x0 $right_array x1
    if {[llength $gaps] != [llength $names] + 1} {
        error "[llength $names] gate columns need [expr {[llength $names] + 1}] gaps, got [llength $gaps]"
    }
    set x $left
    foreach gap [lrange $gaps 0 end-1] name $names {
        set x [expr {$x + $gap}]
        set x0($name) $x
        set x [expr {$x + $length}]
        set x1($name) $x
    }
    return [expr {$x + [lindex $gaps end]}]
}

# Move edges of a box out to -left, -bottom, -right or -top, never in
proc shape::stretch {box args} {
    lassign [box $box] x0 y0 x1 y1
    foreach {edge value} [options $args {-left -bottom -right -top}] {
        if {![string is double -strict $value]} {
            error "edge $edge \"$value\" is not a number"
        }
        switch -- $edge {
            -left {set inward [expr {$value > $x0}]; set x0 $value}
            -bottom {set inward [expr {$value > $y0}]; set y0 $value}
            -right {set inward [expr {$value < $x1}]; set x1 $value}
            -top {set inward [expr {$value < $y1}]; set y1 $value}
        }
        if {$inward} {
            error "edge $edge $value would move into the box $box"
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

# Refuse a cut that is not exactly size square (the rule is a minimum and a maximum)
proc shape::check_size {what cut size rule_name} {
    variable slack
    lassign [box $cut] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    if {abs($width - $size) > $slack || abs($height - $size) > $slack} {
        error [format "%s is %.3f x %.3f um, not %.3f um square (%s)" \
                   $what $width $height $size $rule_name]
    }
}

# Refuse an enclosure under side on any side, or under end on both pairs of
# opposite sides. Magic reads the "one of two adjacent sides" rules as a
# pair of opposite sides, so this does too.
proc shape::check_enclosure {what outer inner side end rule_names} {
    variable slack
    lassign [box $outer] ox0 oy0 ox1 oy1
    lassign [box $inner] ix0 iy0 ix1 iy1
    set left [expr {$ix0 - $ox0}]
    set bottom [expr {$iy0 - $oy0}]
    set right [expr {$ox1 - $ix1}]
    set top [expr {$oy1 - $iy1}]
    set least [expr {min($left, $bottom, $right, $top)}]
    if {$least < $side - $slack} {
        error [format "%s encloses by %.3f um, under %.3f um (%s)" \
                   $what $least $side [lindex $rule_names 0]]
    }
    if {min($left, $right) < $end - $slack && min($bottom, $top) < $end - $slack} {
        error [format "%s encloses by under %.3f um on both pairs of opposite sides (%s)" \
                   $what $end [lindex $rule_names end]]
    }
}

# Split trailing options into a dict, refusing names outside allowed
proc shape::options {words allowed} {
    if {[llength $words] % 2 != 0} {
        error "options must come in pairs, got \"$words\""
    }
    foreach {name value} $words {
        if {$name ni $allowed} {
            error "unknown option $name, expected one of [join $allowed {, }]"
        }
    }
    return $words
}

# Landing or pad given as h, v or a box, then stretched by any edge options
proc shape::landing {cut landing side end edges} {
    if {$landing in {h v}} {
        set box [around $cut $landing $side $end]
    } elseif {[llength $landing] == 4} {
        set box [box $landing]
    } else {
        error "landing \"$landing\" is neither h, v nor a box"
    }
    return [stretch $box {*}$edges]
}

# Licon with its li1 landing (h, v or a box). A diffusion licon names the
# diffusion box that holds it with -in; a poly licon gives its poly pad
# (h, v or a box) with -pad. -left, -bottom, -right and -top move landing
# edges out, for example to reach a rail.
proc shape::licon {type cut landing args} {
    set options [options $args {-in -pad -left -bottom -right -top}]
    set edges [dict remove $options -in -pad]
    check_size "$type cut" $cut $rule::licon_size licon.1
    set rects {}
    switch -- $type {
        ndiffc - pdiffc {
            if {![dict exists $options -in]} {
                error "$type cut needs -in and the diffusion box that holds it"
            }
            if {[dict exists $options -pad]} {
                error "$type cut takes no poly pad"
            }
            check_enclosure "diffusion around $type cut" [dict get $options -in] $cut \
                $rule::diff_licon $rule::diff_licon_end {licon.5a licon.5c}
        }
        polycont {
            if {![dict exists $options -pad]} {
                error "polycont cut needs -pad h, v or a poly box"
            }
            if {[dict exists $options -in]} {
                error "polycont cut takes no diffusion"
            }
            set pad [landing $cut [dict get $options -pad] \
                         $rule::poly_licon $rule::poly_licon_end {}]
            check_enclosure "poly pad around polycont cut" $pad $cut \
                $rule::poly_licon $rule::poly_licon_end {licon.8 licon.8a}
            lappend rects [list poly {*}$pad]
        }
        default {
            error "licon type \"$type\" is none of ndiffc, pdiffc, polycont"
        }
    }
    set land [landing $cut $landing 0 $rule::li_licon $edges]
    check_enclosure "li1 landing of $type cut" $land $cut 0 $rule::li_licon {licon.4 li.5}
    lappend rects [list $type {*}$cut] [list locali {*}$land]
    return $rects
}

# Mcon with its met1 landing (h, v or a box), edge options as for licon
proc shape::mcon {cut landing args} {
    set edges [options $args {-left -bottom -right -top}]
    check_size "mcon cut" $cut $rule::mcon_size ct.1
    set land [landing $cut $landing $rule::met1_mcon $rule::met1_mcon_end $edges]
    check_enclosure "met1 landing of mcon cut" $land $cut \
        $rule::met1_mcon $rule::met1_mcon_end {m1.4 m1.5}
    return [list [list viali {*}$cut] [list metal1 {*}$land]]
}

# Gate column from x across an nfet band, a pfet band or both ({y0 y1}
# each), with the gate extension past the outer band edges. -bottom and
# -top run the poly further, for example to a poly runner.
proc shape::gate {x length args} {
    set options [options $args {-nfet -pfet -bottom -top}]
    if {![string is double -strict $x]} {
        error "gate x \"$x\" is not a number"
    }
    if {![string is double -strict $length] || $length < $rule::poly_width - $shape::slack} {
        error "gate length \"$length\" is under $rule::poly_width um (poly.1a)"
    }
    set x1 [expr {$x + $length}]
    set rects {}
    set fets {}
    foreach {option device} {-nfet scnfet -pfet scpfet} {
        if {![dict exists $options $option]} {
            continue
        }
        set band [dict get $options $option]
        if {[llength $band] != 2} {
            error "$option needs y0 y1, got \"$band\""
        }
        lassign [box $x [lindex $band 0] $x1 [lindex $band 1]] - y0 - y1
        if {$y1 - $y0 < $rule::sc_channel_width - $shape::slack} {
            error [format "%s channel is %.3f um wide, under %.3f um (difftap.2b)" \
                       $option [expr {$y1 - $y0}] $rule::sc_channel_width]
        }
        lappend fets $y0 $y1
        lappend rects [list $device $x $y0 $x1 $y1]
    }
    if {[llength $fets] == 0} {
        error "a gate needs -nfet, -pfet or both"
    }
    if {[llength $fets] == 4 && [lindex $fets 1] >= [lindex $fets 2]} {
        error "the nfet band must lie below the pfet band"
    }
    set bottom [expr {[lindex $fets 0] - $rule::gate_past_diff}]
    set top [expr {[lindex $fets end] + $rule::gate_past_diff}]
    if {[dict exists $options -bottom]} {
        set value [dict get $options -bottom]
        if {![string is double -strict $value] || $value > $bottom + $shape::slack} {
            error "gate -bottom \"$value\" cuts the gate extension past the diffusion (poly.8)"
        }
        set bottom $value
    }
    if {[dict exists $options -top]} {
        set value [dict get $options -top]
        if {![string is double -strict $value] || $value < $top - $shape::slack} {
            error "gate -top \"$value\" cuts the gate extension past the diffusion (poly.8)"
        }
        set top $value
    }
    return [linsert $rects 0 [list poly $x $bottom $x1 $top]]
}

# Magic's internal grid follows the finest coordinate painted so far, so
# boxes are always given in um.
proc draw::um {value} {
    return [format %.3fum $value]
}

proc draw::setbox {x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
}

# Paint one rectangle, corners in um
proc draw::rect {layer x0 y0 x1 y1} {
    setbox {*}[shape::box $x0 $y0 $x1 $y1]
    paint $layer
}

# Paint rectangles in order
proc draw::shapes {rects} {
    foreach item $rects {
        rect {*}$item
    }
}

proc draw::licon {args} {
    shapes [shape::licon {*}$args]
}

proc draw::mcon {args} {
    shapes [shape::mcon {*}$args]
}

proc draw::gate {args} {
    shapes [shape::gate {*}$args]
}

# Label a rectangle and make it a port
proc draw::label_port {name layer x0 y0 x1 y1 index class use {shape ""}} {
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    port class $class
    port use $use
    if {$shape ne ""} {
        port shape $shape
    }
}

# Signal pin on li1 at a track point
proc draw::pin {name kx ky index class} {
    set x [row::pin_x $kx]
    set y [row::pin_y $ky]
    set half $row::pin_half
    label_port $name locali [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}] $index $class signal
}

# Start a cell of the given sites with rails, wells, implants and abstract properties
proc draw::frame {cell sites} {
    variable width
    set width [row::width $sites]
    set h $row::height

    cellname rename (UNNAMED) $cell

    # Unlock the kit's standard-cell device types, which Magic otherwise
    # paints as plain nfet and pfet. Magic's own extraction would then name
    # a 0.36 um nfet nfet_01v8, which the kit does not model at that width.
    tech unlock scnfet
    tech unlock scpfet

    # supply rails
    set half [expr {$row::met1_rail / 2.0}]
    rect metal1 0 [expr {-$half}] $width $half
    rect metal1 0 [expr {$h - $half}] $width [expr {$h + $half}]
    set half [expr {$row::li1_rail / 2.0}]
    rect locali 0 [expr {-$half}] $width $half
    rect locali 0 [expr {$h - $half}] $width [expr {$h + $half}]
    set half [expr {$rule::mcon_size / 2.0}]
    for {set k 0} {$k < $sites} {incr k} {
        set x [expr {$row::rail_mcon_x0 + $k * $row::rail_mcon_pitch - $half}]
        rect viali {*}[shape::cut $x [expr {-$half}] $rule::mcon_size]
        rect viali {*}[shape::cut $x [expr {$h - $half}] $rule::mcon_size]
    }

    # wells
    rect nwell [expr {-$row::nwell_overhang}] $row::nwell_y0 \
        [expr {$width + $row::nwell_overhang}] $row::nwell_y1
    rect pwell 0 $row::pwell_y0 $width $row::pwell_y1

    # implants and abstract
    foreach {name y0 y1} [list NSDM $row::nsdm_y0 $row::nsdm_y1 \
                              PSDM $row::psdm_y0 $row::psdm_y1 \
                              NPC $row::npc_y0 $row::npc_y1 \
                              HVTP $row::hvtp_y0 $row::hvtp_y1] {
        hint $name 0 $y0 $width $y1
    }
    # areaid.sc over the cell box, so that GDS reads back standard-cell devices
    hint STDCELL 0 0 $width $h
    property FIXED_BBOX [um 0] [um 0] [um $width] [um $h]
    property LEFclass CORE
    property LEFsite $row::site_name
    property LEFsymmetry "X Y R90"
}

# Add a rectangle to a mask-hint layer of the edit cell
proc draw::hint {layer x0 y0 x1 y1} {
    variable hints
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend hints($layer) [um $value]
    }
    property MASKHINTS_$layer {*}$hints($layer)
}

# Supply and body ports, numbered after the signal ports
proc draw::supplies {first_index} {
    variable width
    set h $row::height
    set half_cut [expr {$rule::mcon_size / 2.0}]
    set x0 [expr {$row::rail_mcon_x0 - $half_cut}]
    set x1 [expr {$row::rail_mcon_x0 + $half_cut}]
    set half [expr {$row::met1_rail / 2.0}]
    label_port VPWR metal1 0 [expr {$h - $half}] $width [expr {$h + $half}] $first_index inout power abutment
    label_port VGND metal1 0 [expr {-$half}] $width $half [expr {$first_index + 1}] inout ground abutment
    label_port VPB nwell $x0 [expr {$h - $half_cut}] $x1 [expr {$h + $half_cut}] [expr {$first_index + 2}] inout power
    label_port VNB pwell $x0 [expr {$row::pwell_y0}] $x1 [expr {$row::pwell_y0 + $rule::mcon_size}] [expr {$first_index + 3}] inout ground
}
