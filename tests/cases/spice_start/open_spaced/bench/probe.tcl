# Pipe open of ngspice with a blank after the bar
set pipe [open "| ngspice -b deck.sp" r]
close $pipe
