# Start-up file named only in a comment
proc simulate {folder} {
    # flow::spice_init $folder has been called by the caller
    cd $folder
    exec ngspice -b deck.sp
}
