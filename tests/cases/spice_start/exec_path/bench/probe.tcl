# ngspice by its full path
exec /usr/bin/ngspice -b deck.sp
