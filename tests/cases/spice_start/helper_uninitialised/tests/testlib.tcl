# Test helper that starts ngspice without the start-up file
proc run_ngspice {folder deck} {
    catch {exec sh -c "cd '$folder' && exec ngspice -b '$deck'" < /dev/null 2>@1} output
    return $output
}
