# ngspice held in a variable and expanded into exec
set command {ngspice -b deck.sp}
exec {*}$command
