# Flow runs with HOME unset and empty

source [file join [file dirname [info script]] testlib.tcl]

set cell bacelle__c2_weak_1

# Copy the sources a cell build needs into a scratch project
proc scratch_project {name} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir [file join $dir cells]
    foreach part {flow template} {
        file copy [file join $::project_root $part] [file join $dir $part]
    }
    file copy [file join $::project_root cells $::cell] [file join $dir cells $::cell]
    return $dir
}

# Build the netlist and the layout with the given env prefix
proc build_under {dir env_words} {
    set log {}
    foreach step {netlist layout} {
        set status [catch {exec env {*}$env_words [info nameofexecutable] \
                               [file join $dir flow bacelle.tcl] $step $::cell < /dev/null 2>@1} output]
        append log "$step: status $status\n$output\n"
        if {$status != 0} {
            return "failed: $log"
        }
    }
    set made {}
    foreach path [list build/schematic/$::cell.spice build/mag/$::cell.mag build/home/.xschem] {
        lappend made [file exists [file join $dir $path]]
    }
    return $made
}

test home-unset {netlist and layout build with HOME unset} -body {
    puts "building under env -u HOME"
    build_under [scratch_project home_unset] {-u HOME}
} -cleanup {
    file delete -force [file join [temporaryDirectory] home_unset]
} -result {1 1 1}

test home-empty {netlist and layout build with HOME empty} -body {
    puts "building under HOME="
    build_under [scratch_project home_empty] {HOME=}
} -cleanup {
    file delete -force [file join [temporaryDirectory] home_empty]
} -result {1 1 1}

finish
