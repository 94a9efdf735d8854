# Pipe open of ngspice in quotes, with no start-up file
set pipe [open "|ngspice -b deck.sp" r]
puts [read $pipe]
close $pipe
