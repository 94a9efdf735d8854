# Start-up file written after the run
proc simulate {folder} {
    cd $folder
    set log [exec ngspice -b deck.sp]
    flow::spice_init $folder
    return $log
}
