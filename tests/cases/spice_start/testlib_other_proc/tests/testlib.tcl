# Second test helper that starts ngspice, beside the one allowed
proc run_ngspice {folder deck} {
    flow::spice_init $folder
    catch {exec sh -c "cd '$folder' && exec ngspice -b '$deck'" < /dev/null 2>@1} output
    return $output
}

proc run_piped {folder} {
    flow::spice_init $folder
    cd $folder
    return [open "|ngspice -s" r+]
}
