# Tcl that cannot be read, with an unclosed brace
proc simulate {folder} {
    flow::spice_init $folder
    exec ngspice -b deck.sp
