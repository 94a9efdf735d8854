# Helper of the test helper's name in another folder
proc run_ngspice {folder deck} {
    flow::spice_init $folder
    catch {exec sh -c "cd '$folder' && exec ngspice -b '$deck'" < /dev/null 2>@1} output
    return $output
}
