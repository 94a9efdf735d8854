# Test helper that writes the start-up file ahead of ngspice
proc run_ngspice {folder deck} {
    flow::spice_init $folder
    catch {exec sh -c "cd '$folder' && exec ngspice -b '$deck'" < /dev/null 2>@1} output
    return $output
}
