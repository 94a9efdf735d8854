# Test body that writes the start-up file and starts ngspice itself
package require tcltest 2
namespace import ::tcltest::*

test probe-run {a deck runs in a folder with the start-up file} -body {
    set folder [makeDirectory run]
    flow::spice_init $folder
    catch {exec ngspice -b [file join $folder deck.sp]} output
    string match *error* $output
} -result 0
