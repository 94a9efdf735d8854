# Pipe open of ngspice as a bare word
set pipe [open |ngspice r+]
close $pipe
