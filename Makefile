PYTHON ?= python3
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_CELLS := buf_2 and2_1 and2b_1 dfrtn_1 dlclkp_1 a21o_1

.PHONY: all netlists kit rtl layout layout_picture cycle test rsm clean

all: netlists kit rtl layout

# GENERATED NETLISTS
# The pump and the divider are regular, so short scripts type them out.
netlists: cells/hv_pump.spice cells/hv_divider.spice

cells/%.spice: cells/%.py
	$(PYTHON) $<

# KIT CELLS
# A run-time copy of the few standard cells the decks simulate, so that no
# deck parses the whole library.
kit: build/kit/sc_hd_cells.spice

build/kit/sc_hd_cells.spice: $(KIT_SPICE) Makefile
	mkdir -p $(@D)
	awk -v cells="$(KIT_CELLS)" 'BEGIN { n = split(cells, list, " "); for (i = 1; i <= n; i++) want["sky130_fd_sc_hd__" list[i]] = 1 } \
	  /^\.subckt/ { keep = ($$2 in want); if (keep) found[$$2] = 1 } \
	  keep { print } \
	  /^\.ends/ { keep = 0 } \
	  END { for (c in want) if (!(c in found)) { print "missing kit cell " c > "/dev/stderr"; exit 1 } }' $< > $@.tmp
	mv $@.tmp $@

# SEQUENCER
rtl: build/rtl/hv_seq.vvp

build/rtl/hv_seq.vvp: rtl/hv_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# LAYOUT
# The pump core, the clock driver, the comparator and the discharge switch,
# each drawn by a Magic script from the kit's device generators, at the sizes
# that the script reads from the schematic. Magic goes on after an error in a
# script, so the log is checked and the GDS, written last, must exist.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/hv_pump.gds build/layout/hv_discharge.gds build/layout/hv_clkgen.gds build/layout/hv_comp.gds

build/layout/%.gds: layout/%.tcl layout/common.tcl cells/%.spice
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	@if grep -q '^Error' $(@D)/$*.log || [ ! -s $@ ]; then cat $(@D)/$*.log; rm -f $@; exit 1; fi

# The committed picture of the layout, doc/hv_pump_layout.png.
layout_picture: build/layout/hv_pump.gds
	klayout -zz -r layout/hv_pump_picture.py -rd gds=$< -rd png=doc/hv_pump_layout.png

# MAIN JOB
cycle: all
	signoff sim signoff/hvgen.toml cycle --corner tt --samples 0

# RESPONSE SURFACE
# Simulates 150 design runs, two cycle runs that calibrate the estimates and
# 6 confirmation runs on three ngspice processes, and rewrites runs/rsm.
rsm: kit
	$(PYTHON) -m sizing run --out runs/rsm --jobs 3

# TESTS
# The configurations run two at a time, the longest first, and each report is
# printed whole when its run ends. The others then run beside the sign-off
# configuration's single-thread tail.
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: signoff $(CONFIGURATIONS)

signoff: signoff/hvgen.toml $(filter-out signoff/hvgen.toml,$(CONFIGURATIONS))

$(CONFIGURATIONS):
	signoff run $@

test: all
	$(PYTHON) -m pytest -q tests
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending
	$(MAKE) --no-print-directory --output-sync=target -j 2 signoff

clean:
	rm -rf build

# CROSSINGS
# Each block's shortest bench at the crossings of the corner ranges, and the
# comparator with its bias resistor's temperature coefficient, on two ngspice
# processes. Rewrites runs/crossings/README.md. Not part of the tests.
.PHONY: crossings

crossings: all
	$(PYTHON) -m crossings --jobs 2

# DATASHEET
# The datasheet's curves from runs of the regulation, open-loop and
# comparator benches at the three corners, and the noise estimate. Rewrites
# runs/datasheet and the PNGs in doc/. Not part of the tests.
.PHONY: datasheet

datasheet: all
	$(PYTHON) -m datasheet

# MODEL RECORDS
# The model bench at tt over the supply, one run at a time on two ngspice
# processes, then the model alone over the load and through a train of writes.
# Rewrites runs/model. Not part of the tests.
.PHONY: model_records

model_records: all
	$(PYTHON) -m measure.model_records --out runs/model

# MINIMUM LOAD
# The transistor cycle deck at fast_hot with 8 pF and no load current, the
# datasheet's least load. Rewrites runs/model/minimum_load.md. Not part of the
# tests.
.PHONY: minimum_load

minimum_load: all
	$(PYTHON) -m measure.minimum_load --out runs/model
