# bacelle_pipeline on sky130hd
# BACELLE_ROOT is the project's root, given by its Makefile.

export DESIGN_NAME = bacelle_pipeline
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(BACELLE_ROOT)/block/bacelle_pipeline.v
export SDC_FILE = $(BACELLE_ROOT)/block/constraint.sdc

export BACELLE_CELLS = bacelle__c2_weak_1 bacelle__c2_conv_1 bacelle__c2_sym_1
export ADDITIONAL_LEFS = $(foreach cell,$(BACELLE_CELLS),$(BACELLE_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(BACELLE_CELLS),$(BACELLE_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(BACELLE_ROOT)/build/lib/bacelle__tt_027C_1v80.lib

# Delay buffers on the handshake ports would sit inside the loops
export DONT_BUFFER_PORTS = 1

# The platform's power grid stops with PDN-0185 below about 30 um of core
export DIE_AREA = 0 0 46 46
export CORE_AREA = 5.52 5.44 40.48 40.8
