# ngspice in a script that runs later, outside the proc that wrote the start-up file
proc simulate {folder} {
    flow::spice_init $folder
    after 0 [list cd $folder]
    after 0 {exec ngspice -b deck.sp}
}
