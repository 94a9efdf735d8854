# Magic drawing helpers for bacelle cells

source [file join [file dirname [info script]] hd_row.tcl]

namespace eval draw {
    variable width 0
    variable hints
    array set hints {}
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
    setbox $x0 $y0 $x1 $y1
    paint $layer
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
    label_port $name locali [expr {$x - 0.05}] [expr {$y - 0.05}] \
        [expr {$x + 0.05}] [expr {$y + 0.05}] $index $class signal
}

# Start a cell of the given sites with rails, wells, implants and abstract properties
proc draw::frame {cell sites} {
    variable width
    set width [row::width $sites]
    set h $row::height

    cellname rename (UNNAMED) $cell

    # supply rails
    set half [expr {$row::met1_rail / 2.0}]
    rect metal1 0 [expr {-$half}] $width $half
    rect metal1 0 [expr {$h - $half}] $width [expr {$h + $half}]
    set half [expr {$row::li1_rail / 2.0}]
    rect locali 0 [expr {-$half}] $width $half
    rect locali 0 [expr {$h - $half}] $width [expr {$h + $half}]
    for {set k 0} {$k < $sites} {incr k} {
        set x [expr {$row::rail_mcon_x0 + $k * $row::rail_mcon_pitch}]
        rect viali [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        rect viali [expr {$x - 0.085}] [expr {$h - 0.085}] [expr {$x + 0.085}] [expr {$h + 0.085}]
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
    set x0 [expr {$row::rail_mcon_x0 - 0.085}]
    set x1 [expr {$row::rail_mcon_x0 + 0.085}]
    set half [expr {$row::met1_rail / 2.0}]
    label_port VPWR metal1 0 [expr {$h - $half}] $width [expr {$h + $half}] $first_index inout power abutment
    label_port VGND metal1 0 [expr {-$half}] $width $half [expr {$first_index + 1}] inout ground abutment
    label_port VPB nwell $x0 [expr {$h - 0.085}] $x1 [expr {$h + 0.085}] [expr {$first_index + 2}] inout power
    label_port VNB pwell $x0 [expr {$row::pwell_y0}] $x1 [expr {$row::pwell_y0 + 0.17}] [expr {$first_index + 3}] inout ground
}
