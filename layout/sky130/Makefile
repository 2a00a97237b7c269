HERE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(HERE)../..)

SIZES ?= $(ROOT)/designs/sky130_2.4/stage1_sizes.tcl
SCHEMATIC ?= $(ROOT)/designs/sky130_2.4/lna_sky130_stage1.spice
OUT ?= $(ROOT)/build/layout/sky130

CELL := lna_sky130_stage1
GDS := $(OUT)/$(CELL).gds
EXTRACTED := $(OUT)/$(CELL).extracted.spice
SOURCES := $(HERE)stage1.tcl $(HERE)bias.tcl $(HERE)spiral.tcl $(HERE)rules.tcl $(ROOT)/kits/sky130.tcl $(ROOT)/lib/lnasize/spiral.tcl

.PHONY: stage1 stage1-layout stage1-drc stage1-lvs stage1-extract stage1-spirals

stage1: stage1-drc stage1-lvs stage1-spirals stage1-extract

stage1-layout: $(GDS)

$(GDS): $(SIZES) $(SCHEMATIC) $(SOURCES)
	tclsh $(HERE)stage1.tcl $(SIZES) $(SCHEMATIC) $(OUT)

stage1-drc: $(GDS)
	echo 'source $(HERE)stage1.tcl; set found [lnasize::layout::stage1::check $(GDS) $(OUT)/drc]; puts $$found; exit [expr {[llength [dict get $$found magic]] + [llength [dict get $$found klayout]] > 0}]' | tclsh

stage1-lvs: $(GDS)
	tclsh $(HERE)lvs.tcl $(OUT) $(SCHEMATIC) $(OUT)/lvs

stage1-extract: $(EXTRACTED)

$(EXTRACTED): $(GDS) $(HERE)extract.tcl $(SOURCES)
	tclsh $(HERE)extract.tcl $(OUT) $@

stage1-spirals: $(GDS)
	tclsh $(HERE)expect.tcl $(SCHEMATIC) > $(OUT)/spirals.expect
	$(PYTHON_EXE) $(HERE)spiral_check.py $(GDS) --expect $(OUT)/spirals.expect
