# ngspice as the second stage of a pipeline
exec cat deck.sp | ngspice -s >@ stdout
