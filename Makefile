# bacelle build

CELLS := $(patsubst cells/%/layout.tcl,%,$(sort $(wildcard cells/*/layout.tcl)))
ARRAYS := tap_row open_edge_row checker stack
REFERENCE := $(shell echo 'source bench/studylib.tcl; puts $$study::reference' | tclsh)
RELEASE_REFERENCE := $(shell echo 'source bench/studylib.tcl; puts [dict get $$study::benches release reference]' | tclsh)
RESET_KIT := $(shell echo 'source bench/studylib.tcl; puts [study::kit reset]' | tclsh)
FLOW := tclsh flow/bacelle.tcl
TEMPLATE := template/hd_row.tcl template/rules.tcl template/draw.tcl
FLOW_SOURCES := flow/bacelle.tcl flow/lib.tcl flow/array.tcl
SIGNOFF_CONFIG := signoff/celements.toml signoff/celements.limits.toml

SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
LAYOUTS := $(CELLS:%=build/mag/%.mag)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
PEX_NETLISTS := $(CELLS:%=build/pex/%.spice)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
ARRAY_VIEWS := $(ARRAYS:%=build/schematic/%.spice) $(ARRAYS:%=build/mag/%.mag)
REFERENCE_PEX := build/pex/$(REFERENCE).spice
RELEASE_REFERENCE_PEX := build/pex/$(RELEASE_REFERENCE).spice
RESET_KIT_PEX := $(RESET_KIT:%=build/pex/%.spice)
REFERENCE_EXTRACTED := build/extracted/$(REFERENCE).spice
PIPELINE_KIT := $(shell echo 'source bench/pipeline.tcl; puts [pipeline::kit_cells]' | tclsh)
PIPELINE_KIT_EXTRACTED := $(PIPELINE_KIT:%=build/extracted/%.spice)
STUDY_DECK := build/study/study.sp
RELEASE_DECK := build/release/release.sp
RESET_DECK := build/reset/reset.sp
CLEAR_DECK := build/clear/clear.sp
STUDY_SOURCES := bench/study.tcl bench/studylib.tcl flow/corners.tcl flow/jobs.tcl
CLEAR_SOURCES := bench/clear.tcl bench/clearlib.tcl flow/pulse.tcl $(STUDY_SOURCES)
CORNERS := $(shell echo 'source flow/corners.tcl; puts $$flow::liberty_corners' | tclsh)
LIBS := $(CORNERS:%=build/lib/bacelle__%.lib)
CHAR_SOURCES := char/characterise.tcl char/charlib.tcl flow/lib.tcl flow/corners.tcl flow/jobs.tcl flow/pulse.tcl
TYPICAL_LIB := lib/bacelle__$(firstword $(CORNERS)).lib
VERILOGS := $(CELLS:%=build/verilog/%.v)
BLOCK_WORK := build/block/work
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/bacelle_pipeline/base
BLOCK := $(foreach view,odb gds v sdc,build/block/6_final.$(view))
JOBS ?= 2

.PHONY: all views schematic layout gds lef lvs pex extracted arrays study-deck release-deck reset-deck clear-deck lib verilog lib-cross fingers datasheets block test test-own signoff update-lef update-lib update-verilog fight drive study sweep release reset clear clear-pulse clean
.SECONDEXPANSION:

all: views

views: schematic layout gds lef lvs pex extracted arrays study-deck release-deck reset-deck clear-deck

schematic: $(SCHEMATICS)
layout: $(LAYOUTS)
gds: $(GDS)
lef: $(LEFS)
lvs: $(LVS_NETLISTS)
pex: $(PEX_NETLISTS) $(sort $(REFERENCE_PEX) $(RELEASE_REFERENCE_PEX) $(RESET_KIT_PEX))
extracted: $(EXTRACTED) $(REFERENCE_EXTRACTED) $(PIPELINE_KIT_EXTRACTED)
arrays: $(ARRAY_VIEWS)
study-deck: $(STUDY_DECK)
release-deck: $(RELEASE_DECK)
reset-deck: $(RESET_DECK)
clear-deck: $(CLEAR_DECK)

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

# the study's reference, extracted from the kit's own layout
$(REFERENCE_PEX): $(FLOW_SOURCES)
	$(FLOW) pex $(REFERENCE)

# the release bench's drive-2 reference, extracted the same way
$(RELEASE_REFERENCE_PEX): $(FLOW_SOURCES)
	$(FLOW) pex $(RELEASE_REFERENCE)

# the kit cells of the reset bench's construction, extracted the same way
$(filter-out $(REFERENCE_PEX),$(RESET_KIT_PEX)): build/pex/%.spice: $(FLOW_SOURCES)
	$(FLOW) pex $*

# the reference as signoff extracts it (C only), for the study's second reference column
$(REFERENCE_EXTRACTED): $(SIGNOFF_CONFIG)
	$(FLOW) extract $(REFERENCE)

# the pipeline's kit gates as signoff extracts them, for the pipeline bench
$(PIPELINE_KIT_EXTRACTED): build/extracted/%.spice: $(SIGNOFF_CONFIG)
	$(FLOW) extract $*

# the study deck that signoff runs at every corner, with the reference's RC netlist inside
$(STUDY_DECK): $(REFERENCE_PEX) $(STUDY_SOURCES)
	tclsh bench/study.tcl deck

# the release deck: c2_conv_2 at twice the base load against c2_conv_1 and maj3_2
$(RELEASE_DECK): $(RELEASE_REFERENCE_PEX) $(STUDY_SOURCES)
	tclsh bench/study.tcl deck --bench release

# the reset deck: c2_conv_reset_1 held out of reset against c2_conv_1 and maj3_1
# fed back through and2_1
$(RESET_DECK): $(RESET_KIT_PEX) $(STUDY_SOURCES)
	tclsh bench/study.tcl deck --bench reset

# the clear deck: c2_conv_reset_1 entering and leaving reset against the same
# kit construction on RESET_B
$(CLEAR_DECK): $(RESET_KIT_PEX) $(CLEAR_SOURCES)
	tclsh bench/clear.tcl deck

# Liberty at the typical and the slow corner, from the sign-off RC netlists
lib: $(LIBS)

$(LIBS) &: $(EXTRACTED) $(LEFS) $(CHAR_SOURCES)
	tclsh char/characterise.tcl --jobs $(JOBS)

# models with specify delays from the committed typical Liberty
verilog: $(VERILOGS)

$(VERILOGS) &: $(TYPICAL_LIB) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v) char/verilog.tcl char/liberty.tcl
	tclsh char/verilog.tcl --out build/verilog

# the committed typical Liberty's energy against a second simulation, and its pin
# capacitance against the drawn gates
lib-cross: $(EXTRACTED) $(LVS_NETLISTS)
	tclsh char/cross.tcl

# each schematic device's W and m against the fingers in Magic's LVS netlist
fingers: $(SCHEMATICS) $(LVS_NETLISTS)
	tclsh flow/fingers.tcl

# datasheet timing tables and delay plots from the committed typical Liberty
datasheets:
	tclsh char/datasheet.tcl

# the release 1 block, placed and routed by OpenROAD-flow-scripts, then its loop check
block: $(BLOCK)

$(BLOCK) &: block/bacelle_pipeline.v block/config.mk block/constraint.sdc block/loops.tcl $(LEFS) $(GDS) $(LIBS)
	rm -rf $(BLOCK_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) BACELLE_ROOT=$(CURDIR) \
	    BACELLE_LIBERTY=$(CURDIR)/$(firstword $(LIBS))
	cp $(foreach view,odb gds v sdc,$(BLOCK_RESULTS)/6_final.$(view)) build/block/
	tclsh block/loops.tcl

# test arrays of row cells and kit cells, described under tests/cases
build/schematic/%.spice: tests/cases/$$*/$$*.tcl $(LEFS) $(SCHEMATICS) $(FLOW_SOURCES)
	$(FLOW) netlist $*

build/mag/%.mag: tests/cases/$$*/$$*.tcl $(LEFS) $(LAYOUTS) $(FLOW_SOURCES)
	$(FLOW) layout $*

build/extracted/%.spice: build/mag/%.mag build/schematic/%.spice $(SIGNOFF_CONFIG)
	$(FLOW) extract $*

# keeper fight at sf and fs, 1.60 V, -40 and 125 C, on the sign-off netlist
# (signoff runs the same bench for its write_ns rows)
fight: $(EXTRACTED)
	tclsh bench/fight.tcl --netlist build/extracted/bacelle__c2_weak_1.spice

# one 0.675 um pfet finger against the kit's hvt 1.00 um pfet, 10 fF, 0.1 ns ramp
drive:
	tclsh bench/drive.tcl

# study at the configuration's conditions on the sign-off netlists, and at the typical and
# slow corner on Magic's own RC extraction of all four cells, its cross-checks, then
# doc/study.rst, which judges the winner at the sweep's conditions too
study: sweep
	tclsh bench/study.tcl run --set signoff --conditions study --jobs $(JOBS)
	tclsh bench/study.tcl run --set pex --conditions pex --jobs $(JOBS)
	tclsh bench/study_cross.tcl --jobs 2
	tclsh bench/study_report.tcl study --sweep build/sweep/signoff/figures.tcl --cross build/study/cross.tcl

# the fifteen conditions (five process corners at -40, 27 and 125 C), then doc/sweep.rst
sweep: views
	tclsh bench/study.tcl run --set signoff --conditions sweep --jobs $(JOBS) --build build/sweep
	tclsh bench/study_report.tcl sweep

# the release bench at the configuration's conditions on the sign-off netlists, into
# build/release/signoff/figures.tcl
release: views
	tclsh bench/study.tcl run --bench release --conditions study --jobs $(JOBS)

# the reset bench's arcs and hold at the configuration's conditions, into
# build/reset/signoff/figures.tcl
reset: views
	tclsh bench/study.tcl run --bench reset --conditions study --jobs $(JOBS)

# the clear bench at the configuration's conditions on the sign-off netlists, into
# build/clear/signoff/figures.tcl
clear: views
	tclsh bench/clear.tcl run --conditions study --jobs $(JOBS)

# the reset cell's RESET_B pulses of each committed Liberty's min_pulse_width, at
# every Q load up to max_capacitance, into build/clear_pulse/figures.tcl
clear-pulse: views
	tclsh bench/clear_pulse.tcl run --jobs $(JOBS)

# copy rebuilt views over the committed ones
update-lef: $(LEFS)
	cp $(LEFS) lef/

update-lib: $(LIBS)
	cp $(LIBS) lib/

update-verilog: $(VERILOGS)
	cp $(VERILOGS) verilog/

test: test-own lib-cross fingers signoff

test-own: views block
	tclsh tests/all.tcl

signoff: views lib verilog
	signoff run signoff/celements.toml

clean:
	rm -rf build
