# Start-up file written in one proc and ngspice started in another
proc prepare {folder} {
    flow::spice_init $folder
}

proc simulate {folder} {
    cd $folder
    exec ngspice -b deck.sp
}
