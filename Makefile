# bacelle build

CELLS := bacelle__c2_weak_1
FLOW := tclsh flow/bacelle.tcl
TEMPLATE := template/hd_row.tcl template/draw.tcl
FLOW_SOURCES := flow/bacelle.tcl flow/lib.tcl

SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
LAYOUTS := $(CELLS:%=build/mag/%.mag)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
PEX_NETLISTS := $(CELLS:%=build/pex/%.spice)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all views schematic layout gds lef lvs pex extracted test test-own signoff update-lef fight clean
.SECONDEXPANSION:

all: views

views: schematic layout gds lef lvs pex extracted

schematic: $(SCHEMATICS)
layout: $(LAYOUTS)
gds: $(GDS)
lef: $(LEFS)
lvs: $(LVS_NETLISTS)
pex: $(PEX_NETLISTS)
extracted: $(EXTRACTED)

build/schematic/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym $(FLOW_SOURCES)
	$(FLOW) netlist $*

build/mag/%.mag: cells/$$*/layout.tcl $(TEMPLATE) $(FLOW_SOURCES)
	$(FLOW) layout $*

build/gds/%.gds: build/mag/%.mag
	$(FLOW) gds $*

build/lef/%.lef: build/mag/%.mag
	$(FLOW) lef $*

build/lvs/%.spice: build/mag/%.mag
	$(FLOW) lvs $*

build/pex/%.spice: build/mag/%.mag
	$(FLOW) pex $*

build/extracted/%.spice: build/mag/%.mag build/schematic/%.spice signoff/celements.toml
	$(FLOW) extract $*

# keeper fight at sf and fs, 1.60 V, -40 and 125 C, on the sign-off netlist
# (signoff runs the same bench for its write_ns rows)
fight: $(EXTRACTED)
	tclsh bench/fight.tcl --netlist build/extracted/bacelle__c2_weak_1.spice

# copy rebuilt abstracts over the committed ones
update-lef: $(LEFS)
	cp $(LEFS) lef/

test: test-own signoff

test-own:
	tclsh tests/all.tcl

signoff: views
	signoff run signoff/celements.toml

clean:
	rm -rf build
