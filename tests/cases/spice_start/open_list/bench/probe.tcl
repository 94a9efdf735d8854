# Pipe open of ngspice built as a list
set pipe [open [list | ngspice -b deck.sp 2>@1] r]
close $pipe
