#!/usr/bin/env tclsh
# bacelle cell flow

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] array.tcl]

set usage "usage: tclsh flow/bacelle.tcl netlist|layout|gds|lef|lvs|pex|extract CELL"
if {[llength $argv] != 2} {
    puts stderr $usage
    exit 2
}
lassign $argv step cell
set root $flow::root
cd $root

if {[catch {flow::pdk_root} pdk_root]} {
    puts stderr $pdk_root
    exit 1
}
set magicrc [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
set xschemrc [file join $pdk_root sky130A libs.tech xschem xschemrc]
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
    # A .mag that another Magic holds opens read-only without locking, and
    # lef write then drops the LEF header, so parallel steps run unlocked.
    puts $out "locking disable\nif {\[catch {\n$body\n} err\]} {\n    puts stderr \"MAGIC-ERROR: \$::errorInfo\"\n    exit 1\n}\nquit -noprompt"
    close $out
    set log [file join $rundir magic.log]
    set status [catch {exec sh -c "cd '$rundir' && exec magic -dnull -noconsole -rcfile '$magicrc' run.tcl" \
                           < /dev/null > $log 2>@1} result]
    set text [flow::read_file $log]
    if {$status != 0 || [string match *MAGIC-ERROR* $text]} {
        puts stderr $text
        fail "magic failed in $rundir"
    }
    return $text
}

# Refuse a netlist with an nfet that the kit does not model
proc refuse_models {out} {
    set problems [flow::check_nfet_models [flow::read_file $out]]
    if {[llength $problems] > 0} {
        file rename -force $out $out.refused
        fail "refused $out:\n  [join $problems "\n  "]"
    }
}

# Fresh output and run folder for an extraction step. Extraction files stay
# in the run folder, because next to a kit cell they would land in the PDK.
proc fresh_run {step cell} {
    global root
    set out [file join $root build $step $cell.spice]
    file mkdir [file dirname $out]
    file delete -force $out
    set rundir [file join $root build run $step $cell]
    file delete -force $rundir
    file mkdir $rundir
    return [list $out $rundir]
}

# Each step deletes its output first, so a tool that writes nothing fails
set mag [file join $root build mag $cell.mag]
set magdir [file join $root build mag]
set layout_script [file join $root cells $cell layout.tcl]

# A test array is described under tests/cases and has no cell folder
set array_description [file join $root tests cases $cell $cell.tcl]
set is_array [expr {![file isdirectory [file join $root cells $cell]] && [file exists $array_description]}]
set load "cd [list $magdir]\nload $cell\n"

switch -- $step {
    netlist {
        if {$is_array} {
            set outdir [file join $root build schematic]
            file mkdir $outdir
            set netlist [file join $outdir $cell.spice]
            file delete -force $netlist
            if {[catch {array::load $array_description; array::netlist $cell flow/array.tcl} text]} {
                fail "array $cell: $text"
            }
            flow::write_file $netlist $text
            puts "flow: wrote $netlist"
            exit 0
        }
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
            puts stderr [flow::read_file $log]
            fail "xschem wrote no netlist for $cell"
        }
        set text [flow::read_file $netlist]
        if {![regexp -line -nocase "^\\.subckt $cell\\s" $text]} {
            file rename -force $netlist $netlist.refused
            fail "the netlist of $cell is not a .subckt $cell"
        }
        refuse_models $netlist
        puts "flow: wrote $netlist"
    }
    layout {
        if {$is_array} {
            file mkdir $magdir
            file delete -force $mag
            if {[catch {array::load $array_description; array::mag_text $cell} text]} {
                fail "array $cell: $text"
            }
            flow::write_file $mag $text
            puts "flow: wrote $mag"
            exit 0
        }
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
        if {$step eq "lef" && [catch {flow::add_lef_header $out $cell} message]} {
            file rename -force $out $out.refused
            fail $message
        }
        puts "flow: wrote $out"
    }
    lvs {
        need $mag
        lassign [fresh_run lvs $cell] out rundir
        run_magic $rundir "${load}cd [list $rundir]\nextract path [list $rundir]\nextract all\next2spice lvs\next2spice -o [list $out]"
        need $out
        refuse_models $out
        puts "flow: wrote $out"
    }
    pex {
        # The kit's reference cell is extracted from its own layout, never copied
        if {[array::is_kit $cell]} {
            set library [array::kit_library]
            set source [file join $library mag $cell.mag]
            set load "load [list $source]\n"
        } else {
            set source $mag
        }
        need $source
        lassign [fresh_run pex $cell] out rundir

        run_magic $rundir [join [list "${load}cd [list $rundir]" \
            "extract path [list $rundir]" \
            "extract do resistance" \
            "extract all" \
            "ext2sim labels on" \
            "ext2sim" \
            "extresist tolerance 10" \
            "extresist all" \
            "ext2spice format ngspice" \
            "ext2spice subcircuit top on" \
            "ext2spice cthresh 0" \
            "ext2spice rthresh 0" \
            "ext2spice extresist on" \
            "ext2spice -o [list $out]"] \n]
        need $out
        refuse_models $out

        # Refuse a netlist without wire resistance
        set text [flow::read_file $out]
        if {[flow::count_resistors $text] == 0} {
            file rename -force $out $out.refused
            fail "$out holds no resistor"
        }
        puts "flow: wrote $out ([flow::count_resistors $text] resistors)"
    }
    extract {
        # signoff extracts a kit cell from the kit's own layout
        if {![array::is_kit $cell]} {
            need $mag
        }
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
