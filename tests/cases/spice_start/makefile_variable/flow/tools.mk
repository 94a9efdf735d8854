# Variable that holds the ngspice command line

SPICE := ngspice -b

build/run/run.log: build/run/deck.sp
	cd build/run && $(SPICE) deck.sp > run.log
