# Shell function that runs ngspice

export SPICE_VERSION = $(shell ngspice -v | head -n 1)
