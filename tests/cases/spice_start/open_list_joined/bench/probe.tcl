# Pipe open of ngspice built as a list with the bar joined to the program
set pipe [open [list |ngspice -b deck.sp] r]
close $pipe
