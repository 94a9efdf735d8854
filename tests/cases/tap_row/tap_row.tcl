# Every row cell, abutted, with kit taps at the sky130hd platform's distance

set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set distance 14.0

# Start a new tap before a cell that would end past the distance from the last one
set cells [list $tap]
set run 0.0
foreach cell [flow::cells] {
    set width [row::width [array::sites $cell]]
    if {$run + $width > $distance} {
        lappend cells $tap
        set run 0.0
    }
    lappend cells $cell
    set run [expr {$run + $width}]
}
array::row $cells
