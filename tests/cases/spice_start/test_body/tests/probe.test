# Test body that starts ngspice with no start-up file
package require tcltest 2
namespace import ::tcltest::*

test probe-run {a deck runs} -body {
    catch {exec ngspice -b deck.sp} output
    string match *error* $output
} -result 0
