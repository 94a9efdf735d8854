# Recipe that starts ngspice

.PHONY: simulate
simulate:
	@mkdir -p build/run
	cd build/run && ngspice -b deck.sp > run.log
