BUILD ?= build

PDK_ROOT ?= $(error PDK_ROOT is not set)
PDK = $(PDK_ROOT)/ihp-sg13g2
STDCELL = $(PDK)/libs.ref/sg13g2_stdcell
LIBERTY ?= $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SPICE ?= $(STDCELL)/spice/sg13g2_stdcell.spice

YOSYS ?= yosys
PYTHON ?= python3
SIGNOFF ?= signoff

LOGIC := $(BUILD)/logic

.PHONY: all logic schematic layout extracted codes sim test crossings slices mismatch plots clean

all: logic schematic layout extracted codes

# code logic

logic: $(LOGIC)/code_logic.json $(LOGIC)/code_logic.spice

# abc hangs in a dumb terminal when TMPDIR is a long path, so keep it short
$(LOGIC)/code_logic.json: rtl/code_logic.sv flow/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp RTL=$< NETLIST=$(LOGIC)/code_logic.v JSON=$@ LIBERTY=$(LIBERTY) \
		$(YOSYS) -q -l $(LOGIC)/synth.log -c flow/synth.tcl </dev/null

$(LOGIC)/code_logic.spice: $(LOGIC)/code_logic.json flow/json_to_spice.py
	$(PYTHON) flow/json_to_spice.py --source rtl/code_logic.sv --cells $(CELLS_SPICE) $< $@

clean:
	rm -rf $(BUILD)

# leaf cells

CELLS := psel drv crsw
SCHEMATIC := $(BUILD)/xschem

schematic: $(CELLS:%=$(SCHEMATIC)/%.spice)

$(SCHEMATIC)/%.spice: xschem/%.sch xschem/%.sym flow/netlist.sh
	bash flow/netlist.sh $* $(@D)

# drawn core
# each script draws one block in Magic and writes NAME.gds into the folder it runs in

LAYOUTS := carray swrow drvrow
LAYOUT := $(BUILD)/layout
MAGICRC = $(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUTS:%=$(LAYOUT)/%.gds)

# magic exits 0 when its script stops on an error, so the old GDS is removed first and a
# failed script leaves none behind
$(LAYOUT)/%.gds: layout/%.tcl layout/floorplan.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$<: no $@ written" >&2; exit 1; }

# the switch row's extraction, with each cell's parallel fingers and slices merged into one
# device with m, so the whole-circuit benches simulate about 100 devices in place of 1240.
# The floating nets that Magic reports there are the rsil bodies, whose substrate capacitance
# the kit's rsil model already carries; left in, they halve the transient's speed.

EXTRACTED := $(BUILD)/extracted

extracted: $(EXTRACTED)/swrow_merged.spice $(EXTRACTED)/drvrow_merged.spice

$(EXTRACTED)/swrow_merged.spice: $(LAYOUT)/swrow.gds $(SCHEMATIC)/crsw.spice spice/swrow.spice flow/merge_parallel.py
	$(SIGNOFF) extract signoff/swrow.toml swrow
	$(PYTHON) flow/merge_parallel.py $(EXTRACTED)/swrow.spice $@

# the driver row's fingers and slices merged the same way
$(EXTRACTED)/drvrow_merged.spice: $(LAYOUT)/drvrow.gds $(SCHEMATIC)/psel.spice $(SCHEMATIC)/drv.spice spice/drvrow.spice flow/merge_parallel.py
	$(SIGNOFF) extract signoff/drvrow.toml drvrow
	$(PYTHON) flow/merge_parallel.py $(EXTRACTED)/drvrow.spice $@

# testbench code sources

BENCHES := $(BUILD)/benches
CODES := $(foreach bench,fullcode ampm function,$(BENCHES)/$(bench)_codes.spice)

codes: $(CODES)

$(BENCHES)/%_codes.spice: dubscpa/stimulus.py dubscpa/measure.py
	$(PYTHON) -m dubscpa.stimulus $* $@

# simulation and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

sim: all
	$(SIGNOFF) sim signoff/dubscpa.toml fullcode --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# corners beyond the locked ones, run by hand and recorded in doc/design_notes.rst

crossings: all
	$(SIGNOFF) sim flow/crossings.toml switch_dc fullcode function --corner ss_bcs_cold,ff_wcs_cold,ff_low_hot

# mismatch of record, run by hand and recorded in doc/design_notes.rst. build/slices holds a
# configuration whose netlists give every slice of the m={S} cells and of swrow's merged
# extraction an instance of its own; nominal runs stay on signoff/dubscpa.toml. The model bench
# takes the variants from the netlist that signoff hands it and points pa_core at them.

SLICES := $(BUILD)/slices

slices: all
	rm -rf $(SLICES)
	$(PYTHON) -m dubscpa.slices signoff/dubscpa.toml $(SLICES)

# signoff runs a bench's samples side by side, one core each
MISMATCH_CORES ?= 2

mismatch: slices
	$(SIGNOFF) sim -j $(MISMATCH_CORES) $(SLICES)/dubscpa.toml ampm --corner ss_cold --samples 10
	$(SIGNOFF) sim -j $(MISMATCH_CORES) $(SLICES)/dubscpa.toml fullcode --corner ss_hot --samples 10
	$(SIGNOFF) sim -j $(MISMATCH_CORES) $(SLICES)/dubscpa.toml model --corner ss_hot --samples 10

# datasheet figures from the last sign-off run; name that run in RUN_LABEL

RUN_LABEL ?= signoff run
plots:
	$(PYTHON) -m dubscpa.plots $(BUILD)/signoff/dubscpa/spec "$(RUN_LABEL)"

# code logic through the kit's stock OpenROAD flow, into build/flow

.PHONY: flow
flow:
	bash flow/orfs/run.sh
