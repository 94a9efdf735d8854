#!/usr/bin/env tclsh
# bacelle cell flow

source [file join [file dirname [info script]] lib.tcl]

set usage "usage: tclsh flow/bacelle.tcl netlist|layout|gds|lef|lvs|pex|extract CELL"
if {[llength $argv] != 2} {
    puts stderr $usage
    exit 2
}
lassign $argv step cell
set root $flow::root
cd $root

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "PDK_ROOT is not set"
    exit 1
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set xschemrc [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
set env(HOME) [flow::setup_home]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path]} {
        fail "missing $path"
    }
}

# Run a Magic Tcl body in a run folder; Magic itself exits 0 on a script error
proc run_magic {rundir body} {
    global magicrc
    file mkdir $rundir
    set script [file join $rundir run.tcl]
    set out [open $script w]
    puts $out "if {\[catch {\n$body\n} err\]} {\n    puts stderr \"MAGIC-ERROR: \$::errorInfo\"\n    exit 1\n}\nquit -noprompt"
    close $out
    set log [file join $rundir magic.log]
    set status [catch {exec sh -c "cd '$rundir' && exec magic -dnull -noconsole -rcfile '$magicrc' run.tcl" \
                           < /dev/null > $log 2>@1} result]
    set text [read_file $log]
    if {$status != 0 || [string match *MAGIC-ERROR* $text]} {
        puts stderr $text
        fail "magic failed in $rundir"
    }
    return $text
}

proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Each step deletes its output first, so a tool that writes nothing fails
set mag [file join $root build mag $cell.mag]
set magdir [file join $root build mag]
set layout_script [file join $root cells $cell layout.tcl]
set load "cd [list $magdir]\nload $cell\n"

switch -- $step {
    netlist {
        set sch [file join $root cells $cell $cell.sch]
        need $sch
        set outdir [file join $root build schematic]
        file mkdir $outdir
        set netlist [file join $outdir $cell.spice]
        file delete -force $netlist
        set log [file join $outdir $cell.log]
        # xschem keeps only the last --tcl option, so both settings share one
        set status [catch {exec xschem -n -s -q -x --rcfile $xschemrc \
                               --tcl {set undo_type memory; set top_is_subckt 1} \
                               -o $outdir -N $cell.spice $sch \
                               < /dev/null > $log 2>@1} result]
        if {$status != 0 || ![file exists $netlist]} {
            puts stderr [read_file $log]
            fail "xschem wrote no netlist for $cell"
        }
        set text [read_file $netlist]
        if {![regexp -line -nocase "^\\.subckt $cell\\s" $text]} {
            file rename -force $netlist $netlist.refused
            fail "the netlist of $cell is not a .subckt $cell"
        }
        set problems [flow::check_special_nfets $text]
        if {[llength $problems] > 0} {
            file rename -force $netlist $netlist.refused
            fail "refused $cell netlist:\n  [join $problems "\n  "]"
        }
        puts "flow: wrote $netlist"
    }
    layout {
        need $layout_script
        file mkdir $magdir
        file delete -force $mag
        run_magic [file join $root build run layout $cell] \
            "source [list $layout_script]\ncd [list $magdir]\nsave $cell"
        need $mag
        puts "flow: wrote $mag"
    }
    gds - lef {
        need $mag
        set out [file join $root build $step $cell.$step]
        file mkdir [file dirname $out]
        file delete -force $out
        # Plain lef write: -pinonly shrinks pins to their labels and blocks the router
        run_magic [file join $root build run $step $cell] "${load}$step write [list $out]"
        need $out
        puts "flow: wrote $out"
    }
    lvs - pex {
        need $mag
        set out [file join $root build $step $cell.spice]
        file mkdir [file dirname $out]
        file delete -force $out
        set rundir [file join $root build run $step $cell]
        file delete -force $rundir
        if {$step eq "lvs"} {
            set options "ext2spice lvs"
        } else {
            set options "ext2spice format ngspice\next2spice subcircuit top on\next2spice cthresh 0\next2spice rthresh 0"
        }
        run_magic $rundir "${load}cd [list $rundir]\nextract all\n$options\next2spice -o [list $out]"
        need $out
        puts "flow: wrote $out"
    }
    extract {
        need $mag
        file delete -force [file join $root build extracted $cell.spice]
        set status [catch {exec signoff extract signoff/celements.toml $cell < /dev/null 2>@1} result]
        puts $result
        if {$status != 0} {
            fail "signoff extract failed for $cell"
        }
        need [file join $root build extracted $cell.spice]
    }
    default {
        puts stderr $usage
        exit 2
    }
}
