# Plain exec of ngspice two folders down
exec ngspice -b deck.sp
