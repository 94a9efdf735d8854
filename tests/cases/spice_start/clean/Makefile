# Build that leaves ngspice to the benches

SPICE_BENCH := tclsh bench/decks.tcl

.PHONY: bench
bench:
	# ngspice runs inside bench/decks.tcl
	$(SPICE_BENCH)
