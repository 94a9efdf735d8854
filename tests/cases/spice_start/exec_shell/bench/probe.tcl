# ngspice inside a shell command line
set folder run
catch {exec sh -c "cd '$folder' && ngspice -b deck.sp" < /dev/null 2>@1} output
