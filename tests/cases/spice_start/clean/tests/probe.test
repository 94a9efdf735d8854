# Test that runs a deck through the test helper
package require tcltest 2
namespace import ::tcltest::*

test probe-run {a deck runs in a folder with the start-up file} -body {
    set folder [makeDirectory run]
    string match *error* [run_ngspice $folder deck.sp]
} -result 0
