# TOOLS
MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# OUTPUTS
LAYOUT_BUILD  := build/layout
LAYOUT_BLOCKS := $(filter-out presla presla_top,$(basename $(notdir $(wildcard layout/presla*.tcl))))
LAYOUT_GDS    := $(LAYOUT_BLOCKS:%=$(LAYOUT_BUILD)/%.gds)
TOP_LAYOUT    := $(LAYOUT_BUILD)/presla_top.gds $(TOP_BUILD)/presla_top.lef

.PHONY: layout layout-plot layout-wiring

layout: $(LAYOUT_GDS) $(LAYOUT_BUILD)/presla.gds $(TOP_LAYOUT)

# The analog macro reads the drawn blocks' GDS.
$(LAYOUT_BUILD)/presla.gds: $(LAYOUT_GDS)

# After a script error Magic exits 0, or waits for commands if it has a
# terminal. It reads /dev/null, the GDS is removed first, and its presence
# is the test.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p $(@D)
	rm -f $@
	LAYOUT_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(LAYOUT_BUILD)/$*.log 2>&1
	@test -s $@ || { echo "layout.mk: Magic wrote no $@; see $(LAYOUT_BUILD)/$*.log" >&2; exit 1; }

# HARD MACRO
# The analog macro and the routed sequencer in one cell; Magic writes its LEF
# in the same run.
$(TOP_LAYOUT) &: layout/presla_top.tcl layout/paint.tcl $(LAYOUT_BUILD)/presla.gds $(TOP_BUILD)/presla_seq.gds
	@mkdir -p $(LAYOUT_BUILD) $(TOP_BUILD)
	rm -f $(TOP_LAYOUT)
	LAYOUT_GDS=$(LAYOUT_BUILD)/presla_top.gds LAYOUT_LEF=$(TOP_BUILD)/presla_top.lef $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(LAYOUT_BUILD)/presla_top.log 2>&1
	@for file in $(TOP_LAYOUT); do \
	   test -s $$file || { echo "layout.mk: Magic wrote no $$file; see $(LAYOUT_BUILD)/presla_top.log" >&2; exit 1; }; \
	 done

# PLOT
layout-plot: $(LAYOUT_BUILD)/presla_input.gds $(LAYOUT_BUILD)/presla.gds $(LAYOUT_BUILD)/presla_top.gds
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_BUILD)/presla_input.gds doc/presla_input_layout.png
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_BUILD)/presla.gds doc/presla_layout.png
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_BUILD)/presla_top.gds doc/presla_top_layout.png

# WIRING RESISTANCE
# Only capacitance is extracted in sign-off, so the drain paths' resistance
# comes from Magic's extresist on the flattened stage, in a folder of its own.
WIRING_BUILD := build/wiring

layout-wiring: $(LAYOUT_BUILD)/presla_input.gds
	rm -rf $(WIRING_BUILD)
	mkdir -p $(WIRING_BUILD)
	cd $(WIRING_BUILD) && LAYOUT_GDS=$(abspath $<) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/extresist.tcl) < /dev/null > extresist.log 2>&1
	@test -s $(WIRING_BUILD)/presla_input_flat.spice || { echo "layout.mk: Magic wrote no resistance netlist; see $(WIRING_BUILD)/extresist.log" >&2; exit 1; }
	$(PYTHON_EXE) layout/wiring.py resistance $(WIRING_BUILD)
