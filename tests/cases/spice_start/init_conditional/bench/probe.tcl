# Start-up file written on one branch only
proc simulate {folder fresh} {
    if {$fresh} {
        flow::spice_init $folder
    }
    cd $folder
    exec ngspice -b deck.sp
}
