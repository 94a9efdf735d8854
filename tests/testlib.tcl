# Shared set-up for bacelle tests

package require tcltest 2
namespace import ::tcltest::*

set ::tests_dir [file normalize [file dirname [info script]]]
set ::project_root [file dirname $::tests_dir]
source [file join $::project_root flow lib.tcl]

proc case_path {args} {
    return [file join $::tests_dir cases {*}$args]
}

proc fixture_path {args} {
    return [file join $::tests_dir fixtures {*}$args]
}

# Run ngspice on a deck in its folder, with the flow's start-up file there
proc run_ngspice {folder deck} {
    flow::spice_init $folder
    catch {exec sh -c "cd '$folder' && exec ngspice -b '$deck'" < /dev/null 2>@1} output
    return $output
}

# Copy the named project folders to a scratch folder and apply a test bug there
proc patched_copy {patch folders} {
    set copy [file join [::tcltest::temporaryDirectory] faulted_[file rootname $patch]]
    file delete -force $copy
    file mkdir $copy
    foreach folder $folders {
        file copy [file join $::project_root $folder] $copy
    }
    exec patch -p1 -s -d $copy < [file join $::project_root tests faults $patch]
    return $copy
}

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Report counts in the project's closing-line form and exit with the result
proc finish {} {
    set passed $::tcltest::numTests(Passed)
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    file delete -force $::scratch_root
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# Scratch files go to a fresh folder outside the project
set ::scratch_root [exec mktemp -d]
configure -verbose {pass error} -tmpdir $::scratch_root
