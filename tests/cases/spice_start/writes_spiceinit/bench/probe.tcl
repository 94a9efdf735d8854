# Program that writes its own start-up file after the flow's
proc simulate {folder} {
    flow::spice_init $folder
    flow::write_file [file join $folder .spiceinit] "set num_threads=4\n"
    exec sh -c "cd '$folder' && exec ngspice -b deck.sp"
}
